# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan's target is 40. The figures below come
from one run of `.ci/run` on a fresh clone of commit `0a62189`, started as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine on
2026-12-20, so `nproc` gave 2 and `make` ran two ngspice processes at a time. Two helpers wrote and
tested pure-Python code on core 7 for part of that time; no ngspice batch ran beside it. The whole
run took 2,279 s (38.0 min) by the script's own stage clock. Both sign-offs ended with `SIGNOFF PASS`.

| stage | ngspice runs | core-seconds | wall (s) |
|---|---|---|---|
| install (`pip install -e '.[test]'`) | 0 | - | 11 |
| `make test` (863 tests passed, 3 expected failures; netlist extraction included) | about 110 | - | 139 |
| `make ci-sample`: sg13g2_dfrbp_1, sg13g2_buf_1, _2, _8 and _16 at typ_1p20V_25C and tt_0p60V_m40C, then `make reduce-check` on the 12 test files | 3,734 for the libraries (8,080 DUT-transients), about 800 for the checks | 3,513 for the libraries | 2,034 |
| `signoff run signoff/ci.toml` (two faults included) | signoff's own | - | 67 |
| `signoff run signoff/release.toml` (sg13g2_dfrbp_1 at tt_0p44V_m40C and tt_0p30V_125C, as committed) | signoff's own | - | 28 |
| total | | | 2,279 |

The core-seconds are the sum of the ngspice run times that `python -m belowrail char` printed. The
libraries are byte-identical to those of `efd9955`: the corner-owned transition scale gives the same
factor over the same five cells, and tt_0p60V_m40C keeps the edge rule (design review I9-5).

Runs that stand outside CI, with where their last report is:

| run | cost | last report |
|---|---|---|
| release batch 1, `make release` (sg13g2_dfrbp_1 at tt_0p44V_m40C and tt_0p30V_125C) | 4,726 DUT-transients, 23,376 core-seconds, 79 min on 6 cores | `reports/release.md`, `reports/char-tt_0p44V_m40C.md`, `reports/char-tt_0p30V_125C.md`; CI signs the committed libraries off |
| `python -m belowrail vth` (threshold sweeps and the supply scaling of sg13g2_dfrbp_1) | 12 sweeps and 12 operating points, then 51 decks and 151 core-seconds for the scaling | `reports/vth.md`; CI's tests re-derive the committed corner list and check the operating-point current at two committed thresholds |
| the setup pilot of the timing checks, `python -m belowrail.char.constraint --pilot` | 619 decks, 707 DUT-transients, 1,223 core-seconds | `reports/constraint-pilot.md` |

An earlier run of the step study at the CI corner is why tt_0p60V_m40C keeps the edge rule. That was a
clean clone of `ea04fa0` with a 0.05 ns cap at tt_0p60V_m40C, while the release batch used six other
cores. It took 3,207 s (53.5 min) and 5,283 core-seconds for the libraries. With the halving of the
study's shortest step, the cap there became 12.5 ps, about three times the cost of that corner's
sg13g2_dfrbp_1 decks.

Earlier runs: 17 min 57 s at `2003799` (sg13g2_dfrbp_1 alone), 21 min 27 s at `d4b033c` (with
sg13g2_buf_1 and the driver check), 26 min 24 s at `a70b9f2` (with the buffers at the template's
0.3 pF), 37.5 min at `d7dabb8` and 38.5 min at `efd9955` (the buffers over their own load ranges).

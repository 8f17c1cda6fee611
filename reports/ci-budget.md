# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan's target is 40. The figures below come
from one run of `.ci/run` on a fresh clone of commit `9531651`, started as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine on
2026-12-20, so `nproc` gave 2 and `make` ran two ngspice processes at a time. A reduction report ran on
the other cores for part of that time. The whole run took 2,038 s (34 min) by the script's own stage
clock and ended with `SIGNOFF PASS`.

| stage | ngspice runs | core-seconds | wall (s) |
|---|---|---|---|
| install (`pip install -e '.[test]'`) | 0 | - | 16 |
| `make test` (358 tests passed, 1 expected failure; netlist extraction included) | about 70 | - | 116 |
| `make ci-sample`: sg13g2_dfrbp_1, sg13g2_buf_1, _2, _8 and _16 at typ_1p20V_25C and tt_0p60V_m40C | 3,734 | 3,225 | about 1,650 |
| `make ci-sample`: `make reduce-check` on the 12 test files, ramp and driver cell at both corners, OpenSTA | about 800 | - | 202 (measured again alone on the same clone, cores 0 and 1) |
| `signoff run signoff/ci.toml` (two faults included) | signoff's own | - | 53 |
| total | | | 2,038 |

The core-seconds are the sum of the ngspice run times that `python -m belowrail char` printed. The
characterisation grew from 3,125 runs at `a70b9f2` to 3,734, because sg13g2_buf_2, _8 and _16 are now
characterised over their own load ranges (up to 0.6, 2.4 and 4.8 pF) and sg13g2_buf_2 needed a fourth
refinement pass at tt_0p60V_m40C. Most of the runs are still the RESET_B group of sg13g2_dfrbp_1, which
simulates every side state of CLK and D at every point.

The commits after `9531651` add one ngspice test to `make test` (about 40 s on one core) and change no
deck.

Earlier runs: 17 min 57 s at `2003799` (sg13g2_dfrbp_1 alone), 21 min 27 s at `d4b033c` (with
sg13g2_buf_1 and the driver check), 26 min 24 s at `a70b9f2` (with the buffers at the template's
0.3 pF).

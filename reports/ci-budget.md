# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan's target is 40. The figures below come
from one run of `.ci/run` on a fresh clone of commit `d7dabb8`, started as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine on
2026-12-20, so `nproc` gave 2 and `make` ran two ngspice processes at a time. Short probes ran on the
other cores for part of that time. The whole run took 2,250 s (37.5 min) by the script's own stage
clock and ended with `SIGNOFF PASS`.

| stage | ngspice runs | core-seconds | wall (s) |
|---|---|---|---|
| install (`pip install -e '.[test]'`) | 0 | - | 8 |
| `make test` (359 tests passed, 2 expected failures; netlist extraction included) | about 80 | - | 119 |
| `make ci-sample`: sg13g2_dfrbp_1, sg13g2_buf_1, _2, _8 and _16 at typ_1p20V_25C and tt_0p60V_m40C | 3,734 | 3,555 | about 1,860 |
| `make ci-sample`: `make reduce-check` on the 12 test files, ramp and driver cell at both corners, OpenSTA | about 800 | - | 202 (measured alone on a clone of `9531651`, cores 0 and 1) |
| `signoff run signoff/ci.toml` (two faults included) | signoff's own | - | 62 |
| total | | | 2,250 |

The core-seconds are the sum of the ngspice run times that `python -m belowrail char` printed. The
same decks took 3,225 core-seconds and the whole run 2,038 s on a clone of `9531651` an hour earlier,
which is the run whose build wrote `reports/char-*.md`. The characterisation grew from 3,125 runs at
`a70b9f2` to 3,734, because sg13g2_buf_2, _8 and _16 are now characterised over their own load ranges
(up to 0.6, 2.4 and 4.8 pF) and sg13g2_buf_2 needed a fourth refinement pass at tt_0p60V_m40C. Most of
the runs are still the RESET_B group of sg13g2_dfrbp_1, which simulates every side state of CLK and D
at every point.

Earlier runs: 17 min 57 s at `2003799` (sg13g2_dfrbp_1 alone), 21 min 27 s at `d4b033c` (with
sg13g2_buf_1 and the driver check), 26 min 24 s at `a70b9f2` (with the buffers at the template's
0.3 pF).

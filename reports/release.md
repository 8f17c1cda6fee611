# Release batches

Release libraries are built by `make release` outside the CI sample, committed under `lib/<corner>/`
and judged as committed by `signoff run signoff/release.toml`. Each batch's expected cost is written
here before it is started, and its measured cost and sign-off after it.

## Batch 1: sg13g2_dfrbp_1 at the threshold supplies, tt_0p44V_m40C and tt_0p30V_125C

Expected, written before the batch. The basis is sg13g2_dfrbp_1 at tt_0p60V_m40C (CI sample at
`9531651`, `reports/char-tt_0p60V_m40C.md`), whose grids ended at 7 x 10 points after three
refinement passes with all four RESET_B side states kept. The same shape at a threshold corner is
about 310 points per group, so about 310 CLK decks (4 DUTs each) and 1,240 RESET_B decks (2 DUTs each),
about 3,700 DUT-transients per corner and 7,400 for the batch. The per-deck cost comes from an
exploratory run of the same code on both corners (before the batch's commit, not kept). The step
study chose a 0.2 ns cap at both corners, and with that cap one deck took 5 to 60 s, longest at
the last transition index (842 ns at -40 C) where the ramp alone spans 1.4 us. Taking 20 s a deck,
the batch is about 31,000 core-seconds per corner, 17 core-hours in all, which is under the plan's
20 core-hour bound for a batch. That is about 3 hours on 6 cores (the two corners run side by side,
3 jobs each).

Measured. The batch ran as two commands side by side, each in a clean worktree of commit `807bc1e`
with 3 jobs, on cores 2 to 7 of this 8-core machine (a CI run, probes and a pilot shared the machine):
`make release RELEASE_CORNERS=tt_0p44V_m40C JOBS=3` and the same with `RELEASE_CORNERS=tt_0p30V_125C`.
The figures are the commands' own counts (`reports/char-<corner>.md`).

| corner | ngspice decks | DUT-transients | core-seconds | wall | step cap chosen | grids (clock, reset) |
|---|---|---|---|---|---|---|
| tt_0p44V_m40C | 826 | 1,985 | 12,526 | 79 min | 0.2 ns | 7 x 10, 7 x 10 |
| tt_0p30V_125C | 1,161 | 2,741 | 10,850 | 67 min | 0.2 ns | 8 x 11, 9 x 11 |
| batch | 1,987 | 4,726 | 23,376 (6.5 core-hours) | 79 min | | |

The step study of `807bc1e` had no halving of its shortest run (added at `2c78c69`); at both corners it
chose 0.2 ns, a cap longer than the shortest, so the later code runs the same decks.

Against the estimate: 4,726 DUT-transients where 7,400 were expected, since the grids needed fewer
points than the CI corner's shape suggested, and 11.8 core-seconds a deck where 20 were assumed. No
functional failure, and no arc was left out. Every midpoint of the final grids is within the 2% or
1 ps bound (worst 1.92%, Q_N preset rise_transition at tt_0p44V_m40C).

Sign-off: `signoff run signoff/release.toml` on the committed libraries, in the project checkout after they were
copied there (signoff 1.6c, cores 5 to 7, 22 s): `SIGNOFF PASS release: 4 passed; not applicable:
reference, spec, rebuilt, goals, faults`. The kit ships no cell at either corner, so there is no
reference median; signoff notes that the library leaves out setup and hold of D (the next issue). Its
arcs check passed 54 of 54 items. The largest difference from its ngspice, taken against the slowest
side state, was 2.65% (2,284 ps) at tt_0p44V_m40C, CLK->Q rise between grid points (19.35 ns input,
31.2 fF), and 1.60% (2,657 ps) at tt_0p30V_125C, RESET_B->Q fall (85.64 ns, 108 fF). The bound is 5%.

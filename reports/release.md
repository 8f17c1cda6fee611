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

Measured: see below once the batch ends.

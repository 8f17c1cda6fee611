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
reference median; signoff notes that the library leaves out setup and hold of D (not built at that corner then). Its
arcs check passed 54 of 54 items. The largest difference from its ngspice, taken against the slowest
side state, was 2.65% (2,284 ps) at tt_0p44V_m40C, CLK->Q rise between grid points (19.35 ns input,
31.2 fF), and 1.60% (2,657 ps) at tt_0p30V_125C, RESET_B->Q fall (85.64 ns, 108 fF). The bound is 5%.

## Batch 2: the CI corners, typ_1p20V_25C and tt_0p60V_m40C, with sg13g2_dfrbp_1's timing checks and the buffers

Expected, written before the batch in `reports/ci-budget.md` at `664cc61`: the checks' first pass at
about 2,200 DUT-transients per corner, and their refinement 2 to 5 times that; the delay arcs as the CI
sample's (4,066 DUT-transients for sg13g2_dfrbp_1 and 3,982 for the buffers, both corners).

Measured. Two commands side by side, each in a clean worktree of `664cc61`:
`make release RELEASE_CELLS=sg13g2_dfrbp_1,sg13g2_buf_1,sg13g2_buf_2,sg13g2_buf_8,sg13g2_buf_16
RELEASE_CORNERS=typ_1p20V_25C CHECKS=--checks JOBS=3` on cores 5 to 7, and the same with
`RELEASE_CORNERS=tt_0p60V_m40C JOBS=5` on cores 0 to 4. The figures are the commands' own counts
(`reports/char-<corner>.md`); the checks' share is sg13g2_dfrbp_1's total less its delay arcs as the CI
sample measures them.

| corner | ngspice decks | DUT-transients | core-seconds | wall | of which sg13g2_dfrbp_1's checks |
|---|---|---|---|---|---|
| typ_1p20V_25C | 6,642 | 9,851 | 7,880 | 49 min | about 5,560 DUT-transients, 9 tables written |
| tt_0p60V_m40C | 10,062 | 13,858 | 16,312 | 57 min | about 10,070 DUT-transients, 9 tables left out |

At typ_1p20V_25C every table met the error budget (worst 9.9 ps) with 4 to 9 points per axis; at
tt_0p60V_m40C every table reached 13 points on an axis with budgets of 46.5 to 292.1 ps, or, for
hold of D falling, lost its search. The noise floor was 0.032 ps at typ_1p20V_25C and 0.507 ps at
tt_0p60V_m40C. The delay arcs are the CI sample's, value for value (compared table by table).

tt_0p60V_m40C again, at `52c4b87`: a one-variable table may take 49 points, and the bracket's floor
follows the delay (design review I10-7). `make release ... RELEASE_CORNERS=tt_0p60V_m40C CHECKS=--checks
JOBS=7` in a clean worktree on cores 1 to 7: 14,757 decks, 19,604 DUT-transients, 29,227 core-seconds,
73 min. The three pulse-width tables are written (30 to 32 points, worst budget 9.3 ps); the six 2-D
tables are left out with budgets of 50.3 to 124.4 ps (signoff/pending), hold of D falling now with a
measured one (67.0 ps). The wider floor costs about 1.2 DUT-transients more per value there. This run's
library is the committed one.

## Batch 3: batch 1 built again with the written templates named by shape

The template names and `default_input_pin_cap` of the Liberty writer changed (design review R2-15), so
every committed library is built again. This batch is batch 1's cells and corners at commit `30fd101`.

Expected, written before the batch. No code that sets a value changed since batch 1 (the step study
chooses the cap at these corners), so the same decks run: about 4,726 DUT-transients and 23,400
core-seconds, and the libraries' values equal batch 1's. On five cores (tt_0p44V_m40C with 3 jobs,
tt_0p30V_125C with 2) that is about 90 minutes.

Measured. Two commands side by side, each in a clean worktree of `30fd101`, on cores 0 to 4 of this
8-core machine while batch 4 ran on cores 5 to 7: `python -m belowrail char --cells sg13g2_dfrbp_1
--corners tt_0p44V_m40C --jobs 3 --out lib --build build/release --report reports --release` on cores 0
to 2, and the same for tt_0p30V_125C with 2 jobs on cores 3 and 4 (the commands of `make release`,
run without its install step so that the project checkout's editable install stayed in place).

| corner | ngspice decks | DUT-transients | core-seconds | wall |
|---|---|---|---|---|
| tt_0p44V_m40C | 826 | 1,985 | 6,184 | 38 min |
| tt_0p30V_125C | 1,161 | 2,741 | 5,243 | 45 min |

The decks and DUT-transients are batch 1's to the count, and every value of both libraries equals
batch 1's (compared line by line with template names, the header's `default_input_pin_cap` and the
comments set aside). The core-seconds are about half of batch 1's, which shared its cores with a CI
run, probes and a pilot. These libraries replace batch 1's in `lib/`.

## Batch 4: batch 2 built again with the written templates named by shape

Batch 2's cells and corners with sg13g2_dfrbp_1's timing checks, at commit `8a859d3`, for the same reason
as batch 3. Expected, written before the batch: no code that sets a value changed, so the same decks run,
about 9,851 DUT-transients and 7,880 core-seconds at typ_1p20V_25C and 19,604 DUT-transients and
29,227 core-seconds at tt_0p60V_m40C, with values equal to batch 2's. typ_1p20V_25C runs first on three
cores (about 45 minutes), and tt_0p60V_m40C on the cores that batch 3 frees (about 80 minutes on six).

Measured. Each corner in a clean worktree of `8a859d3`, with the command of `make release` run without
its install step: `python -m belowrail char --cells
sg13g2_dfrbp_1,sg13g2_buf_1,sg13g2_buf_2,sg13g2_buf_8,sg13g2_buf_16 --corners CORNER --jobs N --out lib
--build build/release --report reports --release --checks`. typ_1p20V_25C ran with 3 jobs on cores 5
to 7 beside batch 3, and tt_0p60V_m40C with 5 jobs on cores 0 to 4, beside the CI sample, the reduction
report and a CI run on the other three cores.

| corner | ngspice decks | DUT-transients | core-seconds | wall |
|---|---|---|---|---|
| typ_1p20V_25C | 6,642 | 9,851 | 4,930 | 28 min |
| tt_0p60V_m40C | 14,757 | 19,604 | 19,794 | 67 min |

Both are batch 2's to the deck, and every value equals the committed libraries' (compared line by line
with template names, the header's `default_input_pin_cap` and the comments set aside). The same six 2-D
tables are left out at tt_0p60V_m40C with the same budgets (`signoff/pending`). These libraries
replace batch 2's in `lib/`.

## Batch 5: the CI corners with sg13g2_dfrbp_1's timing checks refined by pairs

The timing checks are now refined by pass/fail pairs at every centre and edge midpoint, capped by a
count of searched values and pairs (`checks.MAX_JUDGED`, 2,000), and pulse widths are never below one
full ramp (design review T1, T2, C1 and C3). Both CI corners are built again whole, with sg13g2_dfrbp_1
and the four buffers, at commit `c2cd269`.

Expected, written before the batch. The delay arcs and the buffers are batch 4's decks: about 4,300
DUT-transients at typ_1p20V_25C and 9,500 at tt_0p60V_m40C (batch 4's totals less its checks). The
checks, from probes of the pair refinement that were not kept:

- typ_1p20V_25C: setup of D rising ended at 5 x 6 points with 30 searched values and 91 pairs, 510
  DUT-transients, and the CLK high pulse at 8 points with 112, so about 500 a table and 4,500 for
  the nine. The corner is about 8,800 DUT-transients and 5,000 core-seconds, about 45 minutes on
  two cores.
- tt_0p60V_m40C: setup and hold of D rising had reached 11 x 13 and 13 x 13 points after two passes
  (1,964 and 2,071 DUT-transients) and the CLK low pulse was written at 16 points (340); with the cap
  raised, hold of D rising went on to 16 x 21 points after its third pass with 637 pairs and about
  2,400 search decks, and had not yet held. Each 2-D table may spend up to its cap, about 8,000
  DUT-transients, so the corner is at most about 60,000 DUT-transients and core-seconds (16.7
  core-hours), about 2.5 hours on six cores, and less where tables hold earlier.

The goal is all nine tables written at tt_0p60V_m40C; a table that reaches the cap is left out and
listed with its worst failed verdict, grid and cost.

Measured. Each corner in a clean worktree of `c2cd269`, with the command of `make release` run without
its install step: `python -m belowrail char --cells
sg13g2_dfrbp_1,sg13g2_buf_1,sg13g2_buf_2,sg13g2_buf_8,sg13g2_buf_16 --corners CORNER --jobs N --out lib
--build build/release --report reports --release --checks`, typ_1p20V_25C with 2 jobs on cores 0 and 1
and tt_0p60V_m40C with 6 jobs on cores 2 to 7, side by side; a CI run shared cores 0 and 1 for part of
the second corner's run.

| corner | ngspice decks | DUT-transients | core-seconds | wall | check tables written |
|---|---|---|---|---|---|
| typ_1p20V_25C | 4,096 | 8,018 | 5,137 | 45 min | all nine, 4 x 5 to 7 x 6 points, 6.0 to 17.6 DUT-transients a written value |
| tt_0p60V_m40C | 24,142 | 42,198 | 50,644 | 144 min | recovery (15 x 23, 17.3 a value) and the three pulse widths (5 to 17 points, 6.8 to 20.9) |

At tt_0p60V_m40C setup of D (rising and falling), hold of D (rising and falling) and removal reached
the cap with 15 x 27 to 25 x 25 points, 405 to 625 searched values and 609 to 1,509 pairs, 3,984 to
7,260 DUT-transients each; they are left out and stand in `signoff/pending`. Their surfaces keep
failing pairs at intervals of 0.9 to 4.4 ns along both axes: 10 ps is 0.03 to 0.2% of values of 5 to
30 ns there. The delay arcs of both corners equal batch 4's, value for value (compared table by table
with the check groups set aside), and so do the pin capacitances. The check tables against the kit's
at typ_1p20V_25C are in its report: setup, hold, recovery and removal as before, the three pulse widths
now 1.010 of the kit's (0.245 to 0.296 before), since no pulse is below one full ramp.

Against the estimate: typ_1p20V_25C as expected. tt_0p60V_m40C took 42,198 DUT-transients and
50,644 core-seconds (14.1 core-hours, within the plan's 20 for a batch) where at most about 60,000 were
expected, since three tables stopped at the cap before spending all of it.

From the runs made then, 10 ps held for every check type at 1.2 V, and at 0.60 V for recovery and the
pulse widths only; the RESET_B pulse was then searched and checked with CLK low and D high alone, and
batch 6 measures it in all four CLK and D states.

Sign-off and the release check: `signoff run signoff/release-ci.toml` on the committed libraries (the
CI run below), and `make check-constraints-release` at both corners: at typ_1p20V_25C all 27 points
hold, edge minus table -8 to +4 ps (`reports/constraint-check-typ_1p20V_25C.md`, at `7999ec0`); at
tt_0p60V_m40C all 12 points of the four written tables hold, -2 to +9 ps
(`reports/constraint-check-tt_0p60V_m40C.md`, at `b0c79ca`).

## Batch 6: the CI corners with the RESET_B pulse width in every CLK and D state

The RESET_B low pulse (`min_pulse_width` of RESET_B, fall_constraint) is now searched, refined and
checked with Q stored at 1 in each of the four CLK and D states, and the widest is written; before, it
ran CLK low and D high only. Both CI corners are built again whole, with sg13g2_dfrbp_1 and the four
buffers, by the command of batch 5.

Expected, written before the batch. The RESET_B pulse has four DUTs a deck where it had one: its 42
DUT-transients at typ_1p20V_25C and 34 at tt_0p60V_m40C become about 170 and 140, more where the
CLK-high widths lie above one full ramp and need searches and pairs of their own, so a few hundred at
most. typ_1p20V_25C: about 8,300 DUT-transients and 5,300 core-seconds, 45 minutes on two cores.
tt_0p60V_m40C: about 42,600 DUT-transients and 51,000 core-seconds, 2.4 hours on six cores, where the
five tables that reached the cap in batch 5 spend it again. Every other table is expected to equal
batch 5's value for value. The history run gains one DUT (Q and the master at 1, CLK and D high), and
ngspice's step control over the whole deck may then move the other states' stored voltages in their
sixth digit; a table that differs is named below.

Measured. Each corner in a clean worktree of `5ec5180`, with the command of batch 5, typ_1p20V_25C
with 2 jobs on cores 0 and 1 and tt_0p60V_m40C with 6 jobs on cores 2 to 7, side by side. Cores 0 and
1 also ran unit tests and short probes for part of the second corner's run, and core 7 a helper's
short preset decks for some minutes.

| corner | ngspice decks | DUT-transients | core-seconds | wall | RESET_B pulse width |
|---|---|---|---|---|---|
| typ_1p20V_25C | 4,091 | 8,143 | 5,026 | 43 min | 6 points, 136 DUT-transients; 0.12285 ns at 0.0186 ns (0.09365 before), the full ramp from 0.14304 ns |
| tt_0p60V_m40C | 24,296 | 42,844 | 56,495 | 159 min | 13 points, 496 DUT-transients; 2.2914 ns at 0.26226 ns (1.7026 before), above one full ramp up to 5.52607 ns |

Every other table is still written where it was, and the five tables of tt_0p60V_m40C that reached the
cap in batch 5 reach it again. The delay arcs, pin capacitances, recovery and the buffers equal batch
5's value for value at both corners (compared table by table), removal at typ_1p20V_25C as well. The
history's new state moved the check tables that start from the history: at typ_1p20V_25C hold of D
rising by up to 1.05 ps, hold of D falling 0.14 ps, the CLK pulses 0.06 ps and setup 0.006 ps; at
tt_0p60V_m40C the CLK high pulse by up to 2.08 ps and the CLK low pulse 0.44 ps. The kit medians at
typ_1p20V_25C: hold of D rising 0.845 (0.843), hold of D falling 1.005 with -11.5 ps (-11.4), the
RESET_B pulse 1.010 with +15.5 ps (+14.3); the others as in batch 5.

Against the estimate: typ_1p20V_25C as expected (8,143 DUT-transients against about 8,300).
tt_0p60V_m40C took 42,844 against about 42,600, and 56,495 core-seconds against about 51,000, 159
minutes against 2.4 hours: the RESET_B pulse took 496 DUT-transients, more than the few hundred
expected, as its CLK-high widths lie above one full ramp up to 5.5 ns and were refined to 13 points,
and the decks ran about 10% slower per DUT-transient than in batch 5.

The release check, `python -m belowrail char --check-constraints --edge` on the committed libraries:
at typ_1p20V_25C all 27 points hold, edge minus table -6 to +4 ps, the RESET_B pulse -2 ps at
0.08082 ns where CLK high with D low sets it (`reports/constraint-check-typ_1p20V_25C.md`, at
`9811250`, 328 DUT-transients); at tt_0p60V_m40C all 12 points of the four written tables hold,
-2 to +8 ps, the RESET_B pulse +0 and +8 ps where CLK high with D low sets it
(`reports/constraint-check-tt_0p60V_m40C.md`, at `26b1f23`, 228 DUT-transients). From these runs, 10
ps holds for every check type at 1.2 V, and at 0.60 V for recovery and the pulse widths only: 0.60 V
is the lowest supply run, and its setup, hold and removal tables are left out.

# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan's target is 40.

## Last measured

`.ci/run` on a fresh clone of `ba56726`, started as `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run` on 2026-12-21 with nothing else running on the machine, passed in 1,285 s (21.4 min): install
7 s, `make test` 110 s (1,651 passed, 3 expected failures), `make ci-sample` 1,088 s, the three
sign-offs 35, 16 and 29 s, each `SIGNOFF PASS`. Its library took 1,739 runs, 4,098 DUT-transients and
1,483 core-seconds, against 1,145 for the same decks at `c9e0cf5`; the release batches of the day also
ran about 10% slower per DUT-transient than the day before, so part of the difference is the machine.

Before it, `.ci/run` on fresh clones of `6cdbe31` and `5bf2974`, started side by side on 2026-12-21 as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` and `... taskset -c 2,3 ...`, with a helper's
short ngspice runs on cores 4 and 5 and nothing else on the machine. Both passed, each sign-off
`SIGNOFF PASS`:

| commit | total | `make test` | `make ci-sample` | sign-offs (ci, release, release-ci) |
|---|---|---|---|---|
| `6cdbe31` | 1,200 s (20.0 min) | 78 s, 1,542 passed, 3 expected failures | 1,037 s | 35, 14, 27 s |
| `5bf2974` | 1,249 s (20.8 min) | 106 s, 1,619 passed, 3 expected failures | 1,042 s | 42, 19, 34 s |

The library took 1,739 runs, 4,098 DUT-transients and about 1,430 core-seconds in each, against 1,145
core-seconds alone on cores 0 and 1 at `c9e0cf5` (856 s in all): the two runs side by side shared the
machine's memory and caches. The independent check by pairs, with the RESET_B pulse's four cases, took
44 decks and 143 DUT-transients at typ_1p20V_25C and 21 decks and 98 at tt_0p60V_m40C (92 to 180
core-seconds a corner). `5bf2974`'s tests extract two more netlists and hold the storage presets of
three flip-flops in six ngspice runs.

## Budget of the independent check of sg13g2_dfrbpq_2 and sg13g2_sdfbbp_1, set before their build

The shipped typ_1p20V_25C Liberty gives sg13g2_dfrbpq_2 9 timing-check tables and sg13g2_sdfbbp_1 22
(setup and hold of D, SCD and SCE rising and falling, recovery and removal of RESET_B and SET_B, the CLK
high and low pulses, the RESET_B and SET_B low pulses, `non_seq_setup_rising` and `non_seq_hold_rising`
of SET_B to RESET_B): 31 tables a corner, 93 pair decks a corner at three points a table (design review
T4). Per table, the check by pairs of sg13g2_dfrbp_1 costs about 28 core-seconds at typ_1p20V_25C (251
core-seconds for its nine tables, the RESET_B pulse with four cases, run on the committed libraries
before batch 6) and about 37 at tt_0p60V_m40C (150 for its four written tables). sg13g2_dfrbpq_2 has
sg13g2_dfrbp_1's 34 devices and cases; sg13g2_sdfbbp_1 has 48 devices and 138 capacitors against 34
and 85, so its decks are taken at 1.5 times the cost.

| corner | sg13g2_dfrbpq_2 | sg13g2_sdfbbp_1 | both |
|---|---|---|---|
| typ_1p20V_25C, every table written | 9 x 28 = 250 core-s | 22 x 28 x 1.5 = 920 core-s | about 1,200 core-s |
| tt_0p60V_m40C, every table written | 9 x 37 = 330 core-s | 22 x 37 x 1.5 = 1,220 core-s | about 1,550 core-s |

At most about 2,750 core-seconds, some 23 minutes of wall time on two cores, less where tables are
left out at tt_0p60V_m40C as five of sg13g2_dfrbp_1's are. CI alone on two cores took 11 to 14
minutes (`904d754` and `c9e0cf5`; 20 minutes side by side with a second CI, above), so the run would
take about 35 to 40 minutes alone: within the 60-minute bound and near the plan's 40, so the check
keeps three points a table at both corners and the CI sample does not shrink. The sign-off of the two
cells at both corners (`signoff run signoff/release-ci.toml`) adds its own simulations, about a minute
by the 19 to 34 s it takes for five cells. The measured run replaces this estimate once the
two cells' tables are written.

## The independent check by pairs, budgeted before its first CI run

From the refinement of check tables by pairs on, CI's independent check judges one pair at each of three
points a table and finds no edge (design review T4; the edge search runs with the release check,
`make check-constraints-release`, whose reports are committed). With all nine tables of sg13g2_dfrbp_1
written at both CI corners that is 27 pair decks a corner, each three DUT-transients a case (six for a
CLK pulse width): about 90 DUT-transients a corner and 180 in all. The pair decks of the probes at
tt_0p60V_m40C took 1.2 to 8 s each, and at typ_1p20V_25C 1 to 4 s, so the check costs about 250
core-seconds, about two minutes on two cores, against 297 DUT-transients with the edge search before.

Measured: `.ci/run` on a fresh clone of commit `c9e0cf5`, started as `HOME=$(mktemp -d) CI=true taskset
-c 0,1 bash .ci/run` on 2026-12-21 with nothing else running on the machine. It took 856 s (14.3 min) by
the script's stage clock: install 6 s, `make test` 51 s (1,511 passed, 3 expected failures), `make
ci-sample` 748 s (the library: 1,739 runs, 4,098 DUT-transients, 1,145 core-seconds; the reduction
checks; the independent check by pairs: 44 decks, 115 DUT-transients and 86 core-seconds at
typ_1p20V_25C, 21 decks, 66 DUT-transients and 45 core-seconds at tt_0p60V_m40C, where four tables are
written), the three sign-offs 21, 11 and 19 s, each `SIGNOFF PASS`. The check by pairs took under a
minute of wall time, against about three with the edge search.

## With the timing checks

The last run: `.ci/run` on a fresh clone of commit `2ba1299`, started as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on 2026-12-21 with nothing else running on the
machine. It took 1,041 s (17.4 min) by the script's stage clock: install 7 s, `make test` 69 s (1,365
passed, 3 expected failures), `make ci-sample` 898 s (the library: 1,739 runs, 4,098 DUT-transients,
1,268 core-seconds; then the reduction checks and the independent check at both CI corners), the three
sign-offs 27, 14 and 26 s, each `SIGNOFF PASS`.

The run before, of commit `7f3245a` on 2026-12-20, also alone on cores 0 and 1, took 1,404 s (23.4
min): install 10 s, `make test` 124 s (1,300 passed, 3 expected failures), `make ci-sample` 1,174 s (the
library: 1,739 runs, 4,098 DUT-transients, 1,599 core-seconds; the independent check: 201
DUT-transients at typ_1p20V_25C and 96 at tt_0p60V_m40C, edge bisection included), the three sign-offs
39, 21 and 36 s. The library's decks are the same in both runs and took 1,268 against 1,599
core-seconds, so part of the difference is the machine on the day. The tests no longer run the setup
pilot's decks, and the reduction checks time at most seven tree sections a chain where they timed eight.

An earlier run, of commit `37ff054`, started as
`HOME=$(mktemp -d) CI=true taskset -c 6,7 bash .ci/run` on this project's 8-core machine on
2026-12-20, so `nproc` gave 2. A probe of one check table ran on cores 0 and 1 and an independent
check on cores 2 to 5 for part of the time. The whole run took 1,646 s (27.4 min) by the script's
stage clock; all three sign-offs ended with `SIGNOFF PASS`.

| stage | ngspice runs | core-seconds | wall (s) |
|---|---|---|---|
| install | 0 | - | 10 |
| `make test` (1,291 passed, 3 expected failures) | about 110 | - | 129 |
| `make ci-sample`: sg13g2_dfrbp_1's delay arcs at both CI corners (4,098 DUT-transients), the reduction checks on the 12 test files, the independent check at typ_1p20V_25C (91 DUT-transients at that commit, before the edge bisection) | 1,739 for the library, about 800 for the reduction checks, 52 for the independent check | 2,107 for the library | 1,394 |
| `signoff run signoff/ci.toml` (two faults included) | signoff's own | - | 49 |
| `signoff run signoff/release.toml` | signoff's own | - | 28 |
| `signoff run signoff/release-ci.toml` | signoff's own | - | 36 |
| total | | | 1,646 |

## Before the timing checks

The figures below come from one run of `.ci/run` on a fresh clone of commit `0a62189`, started as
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

## Budget of the timing checks, set before their first full run

Figures in DUT-transients, from the committed reports: the CI sample's libraries at `a562bcc`
(`reports/ci/char-*.md`), the setup pilot (`reports/constraint-pilot.md`) and a smoke run of one search
of each check kind at typ_1p20V_25C (117 DUT-transients, 145 core-seconds: 1.24 core-seconds each;
the pilot's searches at tt_0p60V_m40C took 1.7).

| part | DUT-transients | core-seconds |
|---|---|---|
| sg13g2_dfrbp_1 delay arcs, both CI corners (as today) | 4,066 | 2,067 |
| the four buffers, both CI corners (as today) | 3,982 | 1,482 |
| timing checks, first pass, per corner: 6 tables of 16 points and 9 centres, 3 pulse-width tables of 4 points and 3 centres (two cases each for CLK), about 10 per value | about 2,200 | 2,700 at typ_1p20V_25C, 3,700 at tt_0p60V_m40C |
| their refinement: a halving of every interval adds 33 points and 36 centres to a 4 x 4 table | 2 to 5 times the first pass | |
| the independent check, per corner: 9 tables, 2 points, a reference and two offsets each | about 100 | about 150 |

CI has 60 minutes on 2 cores, 7,200 core-seconds, of which installation, the unit tests, the
reduction checks and both sign-offs took about 700 s of wall time in the run above. Rebuilding the
timing checks in CI would take at least 6,400 core-seconds for their first pass at the two corners,
before any refinement, on top of today's 3,549 for the libraries. It does not fit, so the CI sample
shrinks by this rule:

- CI rebuilds sg13g2_dfrbp_1's delay arcs and pin capacitances at both CI corners, as today, and
  compares them whole with `lib/ci/` (`[[rebuilt]]`).
- The timing checks and the four buffers are built by `make release` into `lib/<corner>/` at the CI
  corners, committed, and judged in every CI run by signoff (`signoff/release-ci.toml`) and by the
  independent check (`python -m belowrail char --check-constraints`), which runs ngspice on every
  table at points off its grid. The reduction checks take their driver buffers from that library.
- A change to the check code that moves a written value is caught by the independent check only where
  it moves the value by more than 10 ps; the release run that wrote the library is named in its first
  line, and its report gives the cost.

An exploratory run of the whole check characterisation at typ_1p20V_25C on coarser axes (the
template's first, third and fourth points; not kept) refined every table to within the budget at 6 to
10 points per axis and took 6,997 DUT-transients and 7,576 core-seconds (6.6 per value on setup),
more than the whole of CI's characterisation today.

The rule removes 3,982 DUT-transients (1,482 core-seconds) of buffers from CI and adds about 200 of
the independent check (about 300 core-seconds).

Runs that stand outside CI, with where their last report is:

| run | cost | last report |
|---|---|---|
| release batch 1, `make release` (sg13g2_dfrbp_1 at tt_0p44V_m40C and tt_0p30V_125C) | 4,726 DUT-transients, 23,376 core-seconds, 79 min on 6 cores | `reports/release.md`, `reports/char-tt_0p44V_m40C.md`, `reports/char-tt_0p30V_125C.md`; CI signs the committed libraries off |
| `python -m belowrail vth` (threshold sweeps and the supply scaling of sg13g2_dfrbp_1) | 12 sweeps and 12 operating points, then 51 decks and 151 core-seconds for the scaling | `reports/vth.md`; CI's tests re-derive the committed corner list and check the operating-point current at two committed thresholds |
| the setup pilot of the timing checks, `python -m belowrail.char.constraint --pilot` (removed from the package; commit 04f35b9 holds it) | 619 decks, 707 DUT-transients, 1,223 core-seconds | `reports/constraint-pilot.md` |

An earlier run of the step study at the CI corner is why tt_0p60V_m40C keeps the edge rule. That was a
clean clone of `ea04fa0` with a 0.05 ns cap at tt_0p60V_m40C, while the release batch used six other
cores. It took 3,207 s (53.5 min) and 5,283 core-seconds for the libraries. With the halving of the
study's shortest step, the cap there became 12.5 ps, about three times the cost of that corner's
sg13g2_dfrbp_1 decks.

Earlier runs: 17 min 57 s at `2003799` (sg13g2_dfrbp_1 alone), 21 min 27 s at `d4b033c` (with
sg13g2_buf_1 and the driver check), 26 min 24 s at `a70b9f2` (with the buffers at the template's
0.3 pF), 37.5 min at `d7dabb8` and 38.5 min at `efd9955` (the buffers over their own load ranges).

## The step study at tt_0p60V_m40C, measured (design review R2-12)

We ran the tt_0p60V_m40C part of the CI sample alone, `python -m belowrail char --cells sg13g2_dfrbp_1
--corners tt_0p60V_m40C --jobs 2` under `taskset -c 5,6`, in the project checkout at `04f35b9` with
other uncommitted edits of the time (none in the delay code), while other work ran on cores 0 to 4 and 7. The study
run makes the study run at that corner too, and the 25 ps run fixes that cap without a study (both by a
wrapper script around the command, not kept). The rule run's tables equal `lib/ci/` value for value.

| run | cap of the delay decks | ngspice runs | core-seconds | wall (s) |
|---|---|---|---|---|
| the edge rule, as CI runs it | none (55.6 ps at the fastest point) | 798 | 804 | 419 |
| the step study | 12.5 ps, chosen by the study | 804 | 4,756 | 2,455 |
| a fixed cap | 25 ps | 798 | 2,319 | 1,191 |

The study costs 5.9 times the rule there, not three times, since a fixed cap takes the same step over
the long windows of the slow transitions. Added to the CI run of `7f3245a` above (1,404 s), the study gives
1,404 + 2,455 - 419 = 3,440 s (57.3 min) on 2 cores, over the 40-minute target, so the corner keeps the
edge rule. The 25 ps cap would give 2,176 s (36.3 min).

Largest change per table against the study's library (same grid in all three):

| table | edge rule | 25 ps cap |
|---|---|---|
| Q rising_edge CLK rise_transition | 3.01% (14.7 ps) at 9.035 ns, 1 fF | 0.21% (0.45 ps) |
| Q rising_edge CLK fall_transition | 1.59% (8.3 ps) | 0.12% |
| Q clear RESET_B fall_transition | 1.36% (11.1 ps) | 0.14% |
| Q_N preset RESET_B rise_transition | 1.05% (24.0 ps) | 0.03% |
| Q_N rising_edge CLK rise_transition | 1.03% (20.2 ps) | 0.05% |
| Q rising_edge CLK cell_fall | 0.55% (160.8 ps) | 0.01% |
| Q_N rising_edge CLK fall_transition | 0.50% (9.6 ps) | 0.03% |
| the five other delay tables | at most 0.36% (70.8 ps) | at most 0.03% |

# below-rail

below-rail times IHP sg13g2 flip-flops, a latch and a clock gate well below nominal supply, near the
threshold of the kit's lv devices. It has two engines. The characteriser runs our own ngspice decks on
the kit's extracted cell layouts and writes Liberty with the kit's conventions. The reduction engine
reduces extracted RC(L) nets by Moments Preserving Reduction and checks its moments against an
AWE-style reference, and writes the reduced nets as passive SPEF and as ngspice subcircuits. The plan is in the
project's architecture notes, and what is not built yet stands in `signoff/pending`.

## Set-up and use

On a fresh machine two commands do all the set-up and the main job:

```
make        # the CI sample: extract, characterise and write build/lib/ci/<corner>/*.lib
make test   # the unit tests
```

Both install the package and its Python dependencies first (`pip install -e '.[test]'`). `.ci/run`
runs `make test`, `make ci-sample`, `signoff run signoff/ci.toml`, `signoff run signoff/release.toml` and
`signoff run signoff/release-ci.toml` (the committed release libraries, as committed), and prints
`signoff/pending`. The CI sample is sg13g2_dfrbp_1's delay arcs and pin capacitances at typ_1p20V_25C and
tt_0p60V_m40C, rebuilt and compared whole with `lib/ci/`; then the reduction checks on every test net,
whose driver buffers come from the release libraries at those corners; then the independent check of the
committed timing checks (`make check-constraints`). The timing checks and the buffers are not rebuilt in
CI, because their cost does not fit its hour on two cores (`reports/ci-budget.md` gives the budget and
the rule). `make JOBS=2` limits the ngspice runs in parallel, one thread each. `make publish` copies the
fresh CI sample and its reports over the committed ones in `lib/ci/` and `reports/ci/`.

Release libraries are built outside the CI sample, in batches, by one command whose cells and corners
are variables, for example

```
make release RELEASE_CELLS=sg13g2_dfrbp_1 RELEASE_CORNERS=tt_0p44V_m40C,tt_0p30V_125C
signoff run signoff/release.toml
```

`CHECKS=--checks` adds sg13g2_dfrbp_1's timing checks to a batch; the libraries at the CI corners were
built that way with the four buffers and are judged by `signoff/release-ci.toml`.

A batch writes `lib/<corner>/sg13g2_belowrail_<corner>.lib` and `reports/char-<corner>.md`, which are
committed, and `signoff/release.toml` judges them as committed. A corner's library is rebuilt whole, so a
batch names every cell of its corners. signoff judges every cell of a configuration at every corner of
it, so corners that hold other cells take a configuration of their own. `reports/release.md` holds each
batch's expected and measured cost and its last sign-off; `reports/ci-budget.md` says which runs stand
outside CI.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice (45) with the kit's OSDI models | every number in the written libraries |
| `signoff` | the project's sign-off: netlist extraction, Liberty reading, re-simulation of arcs, the kit median, rebuilt and fault checks |
| OpenSTA (`sta`) and Yosys | reading the written Liberty (tests); OpenSTA times the full and reduced SPEF in `make reduce-check` |
| Python 3.11 with numpy, scipy, matplotlib, liberty-parser, pytest | the characteriser and the tests |
| the ihp-sg13g2 kit in `$PDK_ROOT` | device models, cell layouts, the shipped Liberty header |

`signoff run signoff/ci.toml` is the sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and CI accepts it
while rows remain. No release is made while `signoff/pending` holds a row.

## How a library is made

The netlist is the one signoff simulates: `signoff extract` writes the kit layout's C-only extraction to
`build/extracted/CELL.spice`. Units, thresholds (delay at 50%, slew 20-80%) and the slew derate come from
the shipped Liberty of the nearest kit corner, and so do the cells' pins, functions and timing groups.
The numbers are all ours, area aside.

Before any deck runs, every table of the shipped cell is named by the deck that measures it
(`belowrail/char/inventory.py`), from its pins' roles in the cell's `ff` group: clock, data, scan data
and scan enable, clear and preset. A timing type, `when` condition or pin role that no deck of the
project measures fails the run with the cell and the arc named; timing checks are asked for only with
`--checks`. Decks wire each DUT in the port order of the cell's netlist, and a flip-flop without Q_N
(sg13g2_dfrbpq_2) is measured by its Q DUTs alone. The scan flip-flop sg13g2_sdfbbp_1 takes each
group's scan form: its unconditioned CLK arcs are the slower of SCE low (data on D) and SCE high (data
on SCD), its `when "SCE"` arcs hold SCE high with the data on SCD and D at the level that gives the
slower output, and SET_B has a preset deck of its own; the report names the side state that set each
table. Its timing checks have no deck yet.

Each table point is one deck (`belowrail/char/decks/*.sp`). The input is a straight ramp, and every DUT
has its own `.meas` and a final-state check. The output that a deck does not measure is left open, the case of an
unused output: a load on it shortens the measured delay but can lengthen its edge (design review R2-11
and R2-13). The DUTs start from `.ic` values of every internal node,
taken from one history run per arc group and corner in which each state is reached through real clock
and data edges. Presetting only the storage nodes leaves the nodes between two off transistors at their
DC values, and at 0.6 V, -40 C that made CLK->Q_N 5% fast against a clocked-in state. A DUT that ends in
the wrong state is a functional failure of that point, and the arc is left out of the library and listed.
Load indices are each cell's own, read from the delay tables of the shipped cell, so a stronger buffer is
characterised up to its larger load (sg13g2_buf_1 and sg13g2_dfrbp_1 to 0.3 pF, sg13g2_buf_16 to 4.8 pF).
Transition indices are the kit template's times one factor of the corner: the largest output transition at
the template's last load at this corner over the same at typ_1p20V_25C, taken over the cells that the
corner file names (the CI sample's cells), whichever cells a run builds. After the grid, every
midpoint is simulated, and where bilinear interpolation misses by more than 2% or 1 ps the interval is
split (up to four times). The time step is capped at a sixth of the fastest expected output
transition, because ngspice's own step control lets a 20 ps edge pass in one or two steps. In the
pin-capacitance deck it is capped at a hundredth of the input ramp, over which the charge is integrated.
Near threshold the edge rule allows steps of a nanosecond, and the crossings then move: at tt_0p30V_125C a
0.77 ns step put a rise transition of sg13g2_dfrbp_1 1.8% off a 0.05 ns one. So at the threshold corners
one point is run with the step capped at 1, 0.2 and 0.05 ns, and the longest cap whose every measure is
within 0.2% or 0.1 ps of the shortest run caps every delay deck of that cell there. The shortest run is the
reference and shows nothing of itself, so where no longer cap agrees with it the step is halved and run
again (at most three times, then the run fails). The report gives the study and the cost per transient.
Other corners keep the edge rule, which leaves a measured step error on the transitions. At
tt_0p60V_m40C the CI sample differs from the study's 12.5 ps library by up to 3.0% (14.7 ps, Q
rise_transition at 9.035 ns and 1 fF), and delays by at most 0.55%; the study costs 5.9 times the rule
there, about 57 minutes of CI on two cores. At typ_1p20V_25C Q's transitions read up to 7.9% (1.63 ps)
above a 0.25 ps step. Both are inside signoff's 5% or 2 ps and past the refinement's 2% or 1 ps, and they
stand in `signoff/pending` (design review R2-12). Asynchronous arcs are measured in every side state of CLK and D, and the slowest
wins, as signoff judges them.

## Timing checks

`python -m belowrail char --checks` (`belowrail/char/checks.py`, deck `decks/check.sp`) measures every
timing check that the shipped Liberty lists for sg13g2_dfrbp_1: D `setup_rising` and `hold_rising` CLK
(D rising and falling), RESET_B `recovery_rising` and `removal_rising` CLK, and `min_pulse_width` of CLK
(high and low) and of RESET_B (low), on the shipped templates' axes (constrained and related pin
transition) times the corner's transition scale. Each value is the least offset at which the cell
passes one criterion (`criterion.judge`): Q ends at its value and its delay from the clock (or from
RESET_B) is at most 10% above the same DUT's delay at a long offset; where Q must not move (removal),
its excursion over the whole window stays under a tenth of the supply, so a runt that settles back is a
failure. A CLK pulse width passes only where both Q edges pass, and the RESET_B pulse only where it
clears a stored 1 in each of the four CLK and D states (with CLK high the master holds the 1 and must
clear too). Only pulses that reach both rails are run, so no pulse width is below one full ramp of its
transition. The search brackets a prediction from
the table's neighbours, checks both ends, and runs regula falsi (Illinois) to 1 ps. Before a corner's
checks, one setup point is searched again with reltol 1e-4 and 1e-5, the step halved and the time origin
shifted; the spread must stay under 2 ps. After the grid's first pass every cell's centre and every edge
midpoint is judged by a pair in one deck: the reference at a long offset, the bilinear value moved d =
10 ps - 2 x the floor to the safe side (must pass) and d to the unsafe side (must fail). An axis gains a
point where an edge fails, or where a centre fails and its edges fail again at d / 2 (both axes where
none does), and the pass repeats; a table that would pass `checks.MAX_JUDGED` searched values and pairs
is left out with its worst verdict. `python -m belowrail char --definition-study` compares our check
values with the kit's under other pass rules (`reports/check-definition-typ_1p20V_25C.md`,
`doc/check_definition.rst`).

`python -m belowrail char --check-constraints --libraries lib` reads the written tables and judges a
pair at three points a table (off the grid in both axes, in the last interval of both, and on a grid
line of one axis mid-interval in the other): the interpolated value 10 ps to the safe side must pass and
10 ps to the unsafe side must fail. CI runs the pair only (`make check-constraints`); with `--edge`
(`make check-constraints-release`) each point's edge is then found to 1 ps, and that run writes the
committed `reports/constraint-check-<corner>.md`. A point that does not hold fails the command.
At typ_1p20V_25C all nine tables are written and 10 ps holds at every checked point; at tt_0p60V_m40C
recovery and the three pulse widths are written, and setup, hold and removal are left out at the cap
with their figures in `signoff/pending` (release batch 6, `reports/release.md`); the threshold corners
have no timing checks yet.

The corner's own attributes (library name, `nom_*`, operating conditions, `max_transition`,
`max_capacitance`) are written from the corner and its grid, never copied from the kit's header. Each
output pin's `max_capacitance` is the last load that all of its tables reach, and each input pin's
`max_transition` the last transition that all the tables indexed by its own transition reach. An input
with no table of its own takes the range of its whole cell.
The library's `default_max_capacitance` and `default_max_transition` are the least of the pins' values,
so a default never allows more than a written cell does.

## Threshold and corners

`python -m belowrail vth` sweeps V_GS of sg13_lv_nmos and sg13_lv_pmos (W = 1 um, L = 0.13 um, mos_tt) at
-40, 25 and 125 C, at |V_DS| = 1.2 V and 50 mV, and takes V_th where |I_D| = 100 nA x W/L. An
operating-point run at each extracted V_GS must give that current within 1%, with the device's own
sign. The thresholds at 1.2 V set the corners. Per temperature (-40 C, 125 C) the supplies run from 0.90 V
down to the larger threshold of the two devices, rounded up to 10 mV, in equal steps of at most 0.15 V,
with 0.60 V on the list. The command writes `belowrail/char/corners.toml` (generated; corners.py reads it,
and no other file sets a supply) and `reports/vth.md`. The report also holds sg13g2_dfrbp_1's CLK->Q at one
input transition and load at every corner, and it plots that to `build/vth/`.

## Reducing a net

`python -m belowrail reduce FILE.spef --awe` reduces every net of a SPEF file by Moments Preserving
Reduction and compares moments 0 to 3 and the Elmore delay at every pin with the AWE reference, a full
sparse MNA solve of the same net. It exits non-zero past 1e-9 relative. Nets named together with
`--couple line_a,line_b` are reduced as one cluster, and their sections are read in step so that the
live frontier stays a few nodes wide whatever the length. At a pin with no DC path from the driver
(the victim's far end of coupled lines) m1 is compared to the largest |m1| instead. The test nets
are written by `tests/cases/make_nets.py`, and `benchmarks/bench_mpr.py` measures time and memory
against AWE, and the reduce command's time with and without `--awe` on 500 routed-like nets
(`--cases routed`), in `reports/bench-mpr.md`.

The reduced net is written in three forms. `belowrail/mpr/realise.py` gives the exact ngspice
subcircuit, passive by its positive semidefinite G, C and L, with series R-L branches where series
inductance makes the capacitive part indefinite. `belowrail/mpr/spef_write.py` writes a tree `*D_NET`
for OpenSTA (branch nodes kept, each chain a few pi sections with Elmore delay and total capacitance
exact) and the standard's `*R_NET`. The design document Net reduction derives the three forms. `--check driver` simulates the full and the realised network in ngspice,
both driven by the net's own extracted driver cell at each corner (sg13g2_buf_1 where a port drives)
and loaded by the pin capacitances of our library there, and holds 50% delay and 20-80% slew at
every pin to 5% or 2 ps. For a net that a cell drives it also times the full, tree and `*R_NET` SPEF
in OpenSTA (`belowrail/sta/dcalc.tcl`) with our library; the tree must agree with the full SPEF to
the same bound, and OpenSTA's own error against ngspice is printed beside it. `--check ramp` drives through 1 kohm instead, and `--check both` runs
the two. `make reduce-check` runs both on every test net and is part of the CI sample.

A long chain reaches the exact subcircuit as several short segments: the branch nodes and the chain
points that cut every chain into eight segments of equal resistance are kept as internal terminals, so each
segment is exact to four moments. With the pins alone kept, four moments missed the driver node of
net_chain (5 kohm, 2 pF) by 10% behind 1 kohm and by 6% behind sg13g2_buf_16.
`python -m belowrail.mpr.report` writes `reports/reduction.md`, a row per test net and corner.

`-o OUT.spef` writes the reduced SPEF of every net of the file. The default `--form tree` writes tree
`*D_NET`. Each chain becomes the fewest pi sections whose own R C is at most 1 ps, and at most
`--sections` of them (7 by default, the fewest with which OpenSTA's tree of net_chain holds 5% or 2 ps
of its full SPEF, where 6 missed by 5.94%), so a routed net's short chains become one section each.
`--form rnet` writes `*R_NET`, and the command then prints one warning line with OpenSTA's measured
error on that form (`belowrail:miss:rnet-opensta`).
An `*R_NET` names its driving cell, so in that form a net driven by a port is written as a tree
`*D_NET` after a comment line saying why, and the summary counts such nets. OpenSTA 3.1.0 keeps an
`*R_NET` for the rising edge at max only, and it drops one whose pi holds less capacitance than the
load pins. `--pin-caps LIBERTY` folds the load pins' rising capacitance into each pi, its Elmore delay and
the `*R_NET` line's total capacitance, as OpenSTA's own reduction does (the design document Net reduction gives the case). `--subckt OUT.sp` writes
one ngspice subcircuit per net or `--couple` group, with a port per pin in `*CONN` order. Each is the
exact realisation, or the net itself where the realisation has no fewer elements, and the summary
counts those. OpenSTA reads both SPEF forms of `tests/cases/net_three_nets.spef` (a net driven by a
port and two driven by cells) without a warning. A net with an error in the file is left out, and the
others are reduced and written. The command prints `refused: NET: FILE:LINE: message` for each such
net, one `failed:` line for a net that a form cannot hold (a loop of resistors has no tree) naming
every step that it misses, and exits non-zero. The `wrote` line counts the nets written, those kept
as they are (no node dropped) and those refused, and gives the tree nets' resistors, capacitors and
nodes before and after. A coupling capacitor whose far node is an index that `*NAME_MAP` lacks is
read grounded at the net's own node, as OpenSTA 3.1.0 reads it after its Warning 1645, and the
command prints a `warning: FILE:LINE:` line for it.

## Layout

| path | contents |
|---|---|
| `belowrail/char/` | decks, ngspice runner, pool, tables, arc inventory, Liberty writer, flow |
| `belowrail/mpr/` | truncated series, streaming SPEF reader, elimination, AWE reference, transfer moments, realisation, SPEF writer, the reduction's checks |
| `belowrail/sta/` | `dcalc.tcl`, OpenSTA's delay and slew of one net |
| `belowrail/units.py` | the one place where file units meet SI |
| `signoff/` | `belowrail.limits.toml` (locked copy), `ci.toml` (the CI sample), `release.toml` (the release libraries at the threshold corners), `release-ci.toml` (the release libraries at the CI corners), `pending` |
| `lib/ci/<corner>/` | the CI sample's Liberty, equal to what `make` builds (signoff's rebuilt check) |
| `lib/<corner>/` | release Liberty, built by `make release` and judged as committed |
| `reports/` | characterisation reports of the release libraries, `ci/` those of the CI sample, reduction reports, the MPR benchmark, the CI budget |
| `doc/` | `design_review.rst` (every review case, its fix and its test), `reduction.rst` (the reduced forms and their derivation), `characterisation.rst` (decks, step, criterion, search, refinement and the independent check) |
| `tests/` | pytest; `cases/` holds inputs we write, `fixtures/` files from elsewhere (`fixtures/routed/`: a routed OpenRCX excerpt with its origin) |

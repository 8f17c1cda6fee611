Characterisation
================

``python -m belowrail char`` times each cell at each corner with our own ngspice decks and writes
one Liberty file per corner. The delay and transition tables of the clock and reset arcs, and the
input pin capacitances, are measured for every cell. With ``--checks`` we also measure the timing
checks of sg13g2_dfrbp_1: setup and hold of D, recovery and removal of RESET_B, all to CLK, and
the minimum pulse widths of CLK (high and low) and RESET_B (low). A check value is the least offset
at which one DUT passes one criterion, found by a search, and each check table is refined until
bilinear interpolation between its points holds a 10 ps budget. A separate command checks a written
library against the same criterion at points off the grid.

The work is split over these modules.

==================  ==============================================================================
module              what it computes
==================  ==============================================================================
``delay.py``        delay and transition tables of a group of arcs, the history presets, the step
                    study, pin capacitance
``checks.py``       check decks, long-offset references, pairs, check tables and their refinement, the
                    noise floor
``independent.py``  the independent check of a written library
``definition.py``   our check tables against the kit's, and the least passing offset under other pass
                    rules
``criterion.py``    pass or fail of one DUT, the error budget, the verdicts of the independent check
``search.py``       the least passing offset of one point, and its prediction from neighbours
``tables.py``       bilinear interpolation and the midpoint test of the delay tables
``flow.py``         one cell at one corner, the corner's transition scale, the Liberty models
==================  ==============================================================================

The setup pilot that came before ``checks.py`` is no longer in the package, and
``reports/constraint-pilot.md`` names the commit that holds it. Its report is still the source of
several figures below, because its searches and references follow the rules that ``checks.py``
kept.

Decks and side states
---------------------

Every table point is one deck per side state, filled from a template in ``belowrail/char/decks/``. The
input is a straight ramp whose 20-80% time is the table's transition index, so its full swing is the
index times the slew derate over 0.6. Each DUT in a deck has its own ``.meas`` lines and a final-state
check, and a DUT that ends short of 90% of the swing on its expected side is a functional failure of
that point. A table with such a point is left out of the library and listed, and no value stands in for
it. The clock deck holds four DUTs (Q rising and falling, Q_N rising and falling), and the reset deck
two, one for the clear of Q and one for the preset of Q_N; a flip-flop without Q_N (sg13g2_dfrbpq_2)
keeps Q's DUTs alone. Each DUT is wired in the port order of the cell's netlist, and a port that a deck
does not wire, or one it wires that the netlist lacks, fails the deck by name. The scan flip-flop
(sg13g2_sdfbbp_1) holds RESET_B and SET_B high in its clock decks, which run in two side states, SCE
low with the data on D and SCD opposite, and SCE high with the data on SCD and D opposite; the slower
sets the unconditioned arcs. Its ``when "SCE"`` arcs (group ``clock_scan``) hold SCE high with the data
on SCD and D low or high, the slower kept. Its RESET_B and SET_B decks run the four CLK and D states
with SCE low, SCD at D and the other asynchronous pin high, SET_B presetting Q from a stored 0. The
history run moves SCD with D and holds SCE and SET_B.

Before any edge, every node of a flip-flop DUT starts from an ``.ic`` value. Presetting only the storage
nodes leaves the nodes between two off transistors at their DC values, and at low supply that
charge moves a delay. So ``delay.run_history`` runs one deck per arc group and corner in which each
state is reached through real clock and data edges, and every internal node it ends with seeds the
point decks. A state that ends with CLK low starts with CLK high and sees CLK fall and then D move.
One that ends with CLK high sees CLK rise with D at the stored value, and then D move.

Example. At tt_0p60V_m40C CLK->Q_N reads 2.83 ns from a bare preset of the storage nodes and 2.98 ns
after a real clock-in, 5% apart (``delay.run_history``). That is half of the 10% push-out that
decides a timing check.

A side input that the arc does not name is swept over its states. The reset group is simulated with
CLK and D at each of their four combinations (c0d0 to c1d1). A first run at the four corners of the
grid (``delay.pilot``) keeps a side state where it comes within 3% of the slowest in some measure at
some point, and each table point takes the slowest of the kept states. At every corner built so far all
four states were kept (``reports/char-*.md``, column "side states kept").

A timing-check deck gives each DUT its own CLK, D and RESET_B sources, loads Q with the cell's first
load index (1 fF, since the kit does not say what load its checks were measured with) and leaves
Q_N open. The table below gives each check's offset x, with a larger x always safer.

===================  ==========================================  ==============================
timing_type          offset x                                    Q at the end
===================  ==========================================  ==============================
setup_rising         t(CLK rises) - t(D moves)                   D's new value
hold_rising          t(D moves back) - t(CLK rises)              D's value before the move
recovery_rising      t(CLK rises) - t(RESET_B rises)             1, clocked in
removal_rising       t(RESET_B rises) - t(CLK rises)             held at 0
min_pulse_width      width of a CLK high or low pulse            the new value, Q rising and
                                                                 Q falling alike
min_pulse_width      width of a RESET_B low pulse                cleared from 1 to 0, in each
                                                                 of the four CLK and D states
===================  ==========================================  ==============================

Each time is a threshold crossing (50% at every corner built). The states with RESET_B high come from one
history run per corner. Its CLK edge and then its D edge have the corner's fastest check transition (the
least first index of the check axes) and come two delay estimates apart (``checks.LONG_DELAYS`` times the
largest estimate at the grid's two ends), and the nodes are read as long again after the D edge; each
DUT's first edge follows its lead. Setup, hold and the pulse widths are measured from that state. Slower
or older edges leave other charge on the flop's floating nodes, and at slow transitions a check can then
lie more than 10 ps from the table: at typ_1p20V_25C hold of D rising at (2.5074 ns, 2.5074 ns) searched
-0.2527 ns from this history and -0.2659 ns from the same history run with 2.5074 ns edges, 13.2 ps apart
(a probe of the search, not kept). The states with RESET_B low (recovery and removal) start from a bare
preset of the cleared storage nodes, which the clear holds, and the rest of the cell settles during the
deck's lead, a fifth of the estimated delay or at least 10 ps.

Each point first gets a long-offset reference. The delay is estimated at the grid's two ends, and
the estimate at a point is 1.5 times that delay interpolated in the related pin's transition (the
constrained pin's for a pulse width). The long offset is

.. math::

   L = \frac{r_c + r_r}{2} + 2\, t_{est},

with r_c and r_r the full ramps of the constrained and the related pin. One deck of every case at L
gives tcq_long, the delay against which the point's searches are judged. At the four corners of the
first grid a second DUT at 2 L must agree with it within 0.1%, or L was not long. A held output
(removal) has no delay of its own, so its window follows recovery's reference at the same point.

Example. In the pilot at tt_0p60V_m40C the delay estimated at the grid's first end was 3.47 ns, so
t_est at d0c0 (D and CLK 0.26226 ns) was 5.2049 ns and L about 10.85 ns. The reference gave
tcq_long 2.9185 ns for D rising, and the DUT at 2 L agreed within 0.1%
(``reports/constraint-pilot.md``, table of long-offset references).

Step choice
-----------

ngspice's own step control lets a 20 ps output edge pass in one or two steps, and the crossings then
move. Every delay deck therefore caps its ``.tran`` step at the least of a fiftieth of the delay
estimate, a 250th of the run and a sixth of the fastest expected output transition. We call this
the edge rule. Near threshold the rule allows steps of close to a nanosecond, and the crossings move
with the absolute step. So at the threshold corners ``delay.choose_step`` runs one point at caps of
1, 0.2 and 0.05 ns, and the longest cap whose every measure is within 0.2% or 0.1 ps of the shortest
run's caps every delay deck of that cell there. The shortest run is the reference and shows nothing
of itself, so where no longer cap agrees with it the step is halved and run again, at most three
times, and then the run fails.

Example. At tt_0p44V_m40C the edge rule gave 756 ps at transition 6.2496 ns and load 1 fF
(``reports/char-tt_0p44V_m40C.md``, ``python -m belowrail char --cells sg13g2_dfrbp_1 --corners
tt_0p44V_m40C`` at ``30fd101``, release batch 3).

=========  ================================  ======  ============================
cap (ns)   worst difference from 0.05 ns     agrees  core-seconds per transient
=========  ================================  ======  ============================
1          47.230 ps                         no      1.2
0.2        4.110 ps                          yes     2.9
0.05       0                                 yes     9.5
=========  ================================  ======  ============================

The study chose 0.2 ns. The other corners keep the edge rule. At tt_0p60V_m40C that leaves an
error of up to 3.0% on a transition against the study's 12.5 ps library, and at typ_1p20V_25C up to
7.9% (1.63 ps) against a 0.25 ps step, which stand open in the design review (R2-12).

The check decks take their step from the edge rule at each point, a sixth of the fastest of the
two input transitions and Q's slew, or a fiftieth of tcq_long where that is less, with no cap from
the study. The point's reference first runs at a sixth of the fastest input transition or of Q's
slew in the estimate, and it runs once more only where its own edges ask for a step more than 5%
finer. Every deck of a point then uses that one step, so that tcq_long and the searched delays are
timed alike. In the pilot at d0c0
the reference ran at 35.33 ps, and its own fastest edge, 0.2108 ns, asked for 35.13 ps, within the
5%, so it did not run again. The threshold corners have no timing checks yet.

Pass criterion
--------------

One DUT at one offset passes (``criterion.judge``) where

.. math::

   \text{final beyond 90\% of the swing on the expected side, and}
   \begin{cases}
   t_{cq} \le 1.1\, t_{cq,long} & \text{where Q moves,}\\
   \max |v_Q - \text{rail}| < 0.1\, V_{DD} \text{ over the window} & \text{where Q must hold.}
   \end{cases}

tcq is measured to Q's last threshold crossing, so an output that crosses, falls back and settles late is
timed at its settling edge. A held output is watched by its maximum and minimum from half the lead to the
end of the run, so a runt that settles back is a failure. An output that ended right without a crossing
after the clock either started there or crossed before the window opened, and both are deck errors, never
passes. A CLK pulse width passes only where both of its cases pass, Q rising and Q falling
(``criterion.worst``). The RESET_B pulse passes only where all four of its cases pass: Q stored at 1 with
CLK low and D high or low, where the master follows D and only the slave must clear, and with CLK high
and D low or high, where the master holds the 1 and must clear as well. STA applies the one written width
whatever the clock does. The search and the independent check both call ``judge``, so the two judge
alike.

Example. At typ_1p20V_25C the written setup of D rising at (D 0.77208 ns, CLK 0.35957 ns) reads
0.31500 ns. Ten picoseconds to the unsafe side Q came 302.2 ps after CLK against tcq_long 266.9 ps,
13.2% late, above the limit of 293.6 ps, and the DUT failed. Ten picoseconds to the safe side it
passed. For removal, 10 ps to the unsafe side Q flipped to 1.2 V where it had to hold 0 V
(``reports/constraint-check-typ_1p20V_25C.md``).

Search
------

``search.find_constraint`` finds the least passing offset of one point to 1 ps. At offset x a DUT
either fails to take the right value, or takes it with push-out p(x) = tcq(x) / tcq_long - 1. The
residual is

.. math::

   g(x) = p(x) - 0.1 \text{ where the DUT took the right value}, \qquad g(x) = +\infty \text{ where not},

and x passes where g(x) <= 0. A held output takes as its push-out 0.1 times the ratio of its
excursion to the runt limit, so that its residual changes sign where ``judge`` changes its verdict.

The bracket is the prediction plus and minus h, the larger of a quarter of the prediction's size and a
floor, both ends in one deck. The floor is 25 ps or a fortieth of the point's tcq_long, whichever is
larger. The bracket is verified when its unsafe end fails and its safe end passes. Where the safe end
fails it becomes the unsafe end and a new safe end is tried h 4^k above the prediction (and the mirror
image where the unsafe end passes), at most three times. Then Illinois regula falsi takes the zero of
the chord between the two ends, and halves the residual kept at one end where the other end is replaced
twice in a row. While the unsafe end has no residual, the step bisects. The search returns the safe end,
which is the one offset known to pass, so a value is never below a simulated pass and is at most 1 ps
pessimistic.

The first grid point of a table is predicted at half its tcq_long. The others are visited in
serpentine order, so each has a searched neighbour, and are predicted from their neighbours in the
table (``search.predict_grid``). Two known neighbours along an axis give the line through them at
the point's transition, one gives its own value, the axis with two beats the axis with one, and
where both axes have as many the prediction is their mean.

Example. In the pilot at tt_0p60V_m40C, D rising at d2c1 (D 17.8083 ns, CLK 7.28068 ns) had the
searched neighbours 0.8176 ns at d0c1 and 5.0869 ns at d1c1 along D, which extrapolate to
11.4909 ns. The bracket was 11.4909 ns plus and minus 2.873 ns. The search ended at 11.3301 ns after
11 decks and 12 DUT-transients, the bracket's deck and ten steps of regula falsi, where plain
bisection of that bracket to 1 ps takes 13 steps (``reports/constraint-pilot.md``, cost per
constraint value). In the product, setup of
D rising at typ_1p20V_25C took 6.48 DUT-transients per value over 126 values, and 8.91 over 197 at
tt_0p60V_m40C (``reports/char-typ_1p20V_25C.md`` and ``reports/char-tt_0p60V_m40C.md``, release batch 4 at
``8a859d3``). A CLK pulse-width value counts both of its cases, Q rising and Q falling, so it
costs about twice as much.

Refinement and noise floor
--------------------------

OpenSTA interpolates a check table bilinearly, so the bound must hold between the points too, and the
only measured test of that is a pass/fail run. The first pass searches the shipped template's points
(times the corner's transition scale). Then every cell's centre and every edge midpoint, each edge
shared by two cells, is judged by a pair in one deck (``Checker.pair``): the moving kind's cases at a
long offset as the reference, the bilinear value v moved d to the safe side, which must pass, and d to
the unsafe side, which must fail, each judged by ``criterion.judge`` against the reference in the same
deck, with

.. math::

   d = 10\,\text{ps} - 2 f,

f the corner's noise floor. A pair that holds shows that the edge lies within d of the table's value,
so the search's resolution is no part of the budget. A pair has four outcomes: it holds, its safe side
fails (the edge is more than d later than the table), its unsafe side passes (more than d earlier),
or both are wrong, which is not monotone in the offset and leaves the table out at once.

Edges are judged as well as centres. To second order a cell's bilinear error is
A 4u(1-u) + B 4v(1-v), A and B the misses at the midpoints of its edges along the two axes, so the
centre sees A + B, which cancel where the axes curve in opposite senses (design review T1). Where an
edge fails, its axis gets a point in that interval. Where a centre fails while its four edges hold at
d, its edges are judged again at d / 2, and each axis with an edge failing there gets a point, both
axes where none fails (T2). New points go only where a verdict failed, pass by pass. Every new point
was itself judged as an edge midpoint or a centre, so where its pair held, its search starts from the
bracket v +- d; elsewhere from the search's own share of v. A table stops at ``checks.MAX_JUDGED``
searched values and pairs together, and one that would pass it is left out with its worst failed
verdict, its grid and its cost. A timing group with one table left out is left out whole, since the
shipped group lists both.

A pulse width is only run on pulses that reach both rails. A pulse whose 50% width is below its own
full ramp is a triangle that never reaches the supply, not a pulse of that transition, so ``pwl`` and
``render`` refuse it, the search never runs below one full ramp (``checks.least_offset``) and returns it
where it passes, and a pair whose unsafe side would lie below it runs the safe side alone: no value
there can be below the ramp.

Example. At typ_1p20V_25C (release batch 6 at ``5ec5180``, ``reports/char-typ_1p20V_25C.md``) setup of D
rising grew from 4 x 4 to 5 x 6 points in two passes, with 30 searched values and 91 pairs, 486
DUT-transients, 16.2 for each of its 30 written values; all nine tables were written, at 14.0 to 17.6
DUT-transients a written value (22.7 for the RESET_B pulse, whose four cases each count; its values sit
at the full ramp but the first, 0.1228 ns at 0.0186 ns, where CLK high with D low clears 9.9% late and 1
ps less fails, in a probe of the written value, not kept). The CLK high pulse stands at its full ramp
from 0.08 ns up: 0.8606 ns at 0.51636 ns, where the kit writes 0.852 ns and the full ramp is 0.8606 ns.
At tt_0p60V_m40C recovery grew to 15 x 23 points in four passes, with 345 searched values and 1,416
pairs, 5,969 DUT-transients, 17.3 a written value, and the RESET_B pulse to 13 points, above one full
ramp up to 5.53 ns (2.2914 ns at 0.26226 ns). Setup, hold and removal there reached the cap of 2,000
searched values and pairs at 15 x 27 to 25 x 25 points and are left out
(``reports/char-tt_0p60V_m40C.md``, the same batch).

The noise floor is measured once per corner, before any table. Setup at grid point d2c2 is searched
again with ``.option reltol=1e-4``, with ``reltol=1e-5``, with the step halved and with the time
origin shifted by 0.37 of the CLK ramp. The floor is the larger spread of the two setup tables over
these five runs, and where it is not under 2 ps, or a variant's search failed, every check table of
the corner is left out.

Independent check
-----------------

``python -m belowrail char --check-constraints --libraries lib`` reads a written library and judges
each table by a pair at three points: one 0.37 of the way through a middle interval of both axes, one
0.63 through the last interval of both, and one on the middle grid line of the constrained axis and
halfway through a middle interval of the related axis, where a refinement's edge pair sat at the
smaller d (design review T1). A pulse-width table's third point is halfway through its first interval.
At each point the table's value v is interpolated as OpenSTA reads it, and v + 10 ps must pass and
v - 10 ps must fail. CI runs only the pair (design review T4). With ``--edge``, the release check, the
edge is then found to 1 ps, by bisection between the two offsets where the pair held and by a sweep in
1 ps steps where it did not, and the report gives edge minus table per point. A table that was left
out when the library was built is named in the report, and a library with no check table of the cell
at all is an error.

Where the code differs from the plan
------------------------------------

The architecture notes plan these parts differently, and the code does the following.

* The plan names one module, ``constraint.py``, for setup, hold, recovery and removal by bisection.
  The code splits the work into ``checks.py``, ``criterion.py`` and ``search.py``, and it bisects
  only while the unsafe end has not taken the right value.
* The plan predicts a bracket from the neighbouring point scaled by the measured clock-to-output
  ratio. Within a table that points the wrong way for setup, which falls as the CLK transition
  grows while tcq_long rises. In the pilot the scaled rule widened 40 of 50 brackets and took 12.78
  DUT-transients per value, and the neighbours' rule widened 10 and took 10.90
  (``reports/constraint-pilot.md``), so the code takes the neighbours' values unscaled.
* The plan runs one related-transition row per deck. The code runs one point per deck, with every
  offset of one search step and every case in it, and runs points side by side.
* The plan presets the state by ``.ic`` on the storage nodes or one settling edge. The code seeds
  every node from the history run.
* The plan holds a side input at the state that gives the slowest output. The code simulates every
  side state, keeps those within 3% of the slowest and takes the slowest per point.
* The checks are built for sg13g2_dfrbp_1 alone, and the plan's other cells (SET_B, the scan flop, the
  latch, the clock gate) have none yet. Our check values against the kit's own tables, per check
  type, are in ``doc/check_definition.rst``.

Definition of the timing checks
===============================

A timing check in our libraries is the least offset x at which one DUT of sg13g2_dfrbp_1 passes one
pass criterion, and a larger x is always safer. The offset runs between the threshold crossings (50%
at every corner built) of two input edges, and the criterion judges Q, loaded with the cell's first
load index (1 fF at typ_1p20V_25C) while Q_N is left open. This note states what the code judges
(``checks._kinds`` and ``criterion.judge``), how far that lands from the kit's own tables, and why we
keep it although no definition we tried reproduces the kit.

What each check measures
------------------------

==========================  ======================================  ========================================
timing_type and table       offset x                                what Q must do
==========================  ======================================  ========================================
setup_rising, rise and      t(CLK rises) - t(D rises or falls)      take D's new value at the clock edge
fall_constraint
hold_rising, rise and       t(D rises or falls) - t(CLK rises)      take the value D held before it moved
fall_constraint
recovery_rising             t(CLK rises) - t(RESET_B rises)         take D (1) at the clock edge
removal_rising              t(RESET_B rises) - t(CLK rises)         stay cleared at 0 (a held output)
min_pulse_width, CLK        width of a CLK high pulse               take the master's value, Q rising and Q
rise_constraint                                                     falling alike
min_pulse_width, CLK        width of a CLK low pulse                take D in the master before CLK rises
fall_constraint                                                     again, Q rising and Q falling alike
min_pulse_width, RESET_B    width of a RESET_B low pulse            clear a stored 1 to 0 with CLK low and D
fall_constraint                                                     high or low (the master follows D) and
                                                                    with CLK high and D low or high (the
                                                                    master holds the 1 and must clear too);
                                                                    the widest of the four is written
==========================  ======================================  ========================================

In a hold DUT, Q starts at the value D moves to, so that Q must move at the clock edge and its delay
can be judged. Recovery and removal start cleared, from a preset of the cleared storage nodes.

Where Q moves, a DUT passes when Q ends beyond 90% of the swing on the expected side and its delay
from the trigger edge (CLK rising, or RESET_B falling for the reset pulse) to Q's last 50% crossing
is at most 10% above tcq_long, the same delay at a long offset at the same point:

.. math::

   t_{cq}(x) \le 1.1\, t_{cq,long}.

Removal has no edge on Q. Its DUT passes when Q ends cleared and Q's largest distance from 0 V over
the window stays below 0.1 of the supply (``criterion.RUNT_SHARE``, the margin of the final-state
rule), so a runt that settles back is a failure. The search finds the least passing x to 1 ps on its
passing side (doc/characterisation.rst, Search).

Pulse widths
------------

A pulse-width search takes only pulses that reach both rails. The narrowest such pulse is the one
whose first ramp reaches its rail as the second leaves it, so no pulse width is below one full
0-100% ramp of the constrained pin,

.. math::

   R = \frac{\text{transition} \times \text{slew derate}}{\text{slew\_high} - \text{slew\_low}},

which is transition / 0.6 for the kit's 20-80% thresholds and derate 1. A narrower pulse at the same
50% width is a triangle that never reaches the supply, not a pulse of that transition. The kit's
pulse widths at typ_1p20V_25C follow the same bound. At its three larger transitions each value is
0.99 of R. At 0.0186 ns the kit gives 0.1118 ns (0.1311 ns for the CLK low pulse), 3.6 times R, the
cell's own limit there.

==================  ============  =============  ====================
transition (ns)     R (ns)        kit (ns)       kit / R
==================  ============  =============  ====================
0.0186              0.0310        0.1118         3.61
0.51636             0.8606        0.8521         0.990
1.263               2.1050        2.0850         0.990
2.5074              4.1790        4.1382         0.990
==================  ============  =============  ====================

The kit's three pulse-width tables (CLK high, CLK low, RESET_B low) hold these values, CLK low
aside at 0.0186 ns. The committed library at typ_1p20V_25C was built before this rule and reads a
quarter of the kit's pulse widths (below).

Against the kit at its grid points
----------------------------------

The study ``python -m belowrail char --definition-study --cells sg13g2_dfrbp_1 --corners
typ_1p20V_25C --jobs 2`` ran at commit ``9b62e1d`` on cores 6 and 7, with 579 ngspice decks,
635 DUT-transients and 437 core-seconds (``reports/check-definition-typ_1p20V_25C.md``). It searched each 2-D check at the kit's grid points (t, t) for t = 0.0186, 0.51636 and 2.5074 ns on
both pins, with our checker and long-offset references, under push-out limits of 5, 10, 20 and 40%
and under capture only (Q ends at the right value, its delay not judged). For removal the limits were
excursions of 5, 10, 20 and 40% of the supply, and "ends cleared". At every point the row at our own
definition agreed with the product's search (``Checker.search``) within 0.5 ps.

Our values at the product's definition, minus the kit's and over the kit's, were these. A positive
difference means that our check asks for more margin than the kit's, whatever the sign of the values.

==============================  ================  ================  ================
check                           t = 0.0186 ns     t = 0.51636 ns    t = 2.5074 ns
==============================  ================  ================  ================
setup of D rising               +56.0 ps, 1.50    +52.9 ps, 1.28    +113.0 ps, 1.37
setup of D falling              +36.4 ps, 1.32    +41.2 ps, 1.24    +75.2 ps, 1.22
hold of D rising                +40.6 ps, 0.28    +47.2 ps, 0.66    +4.5 ps, 0.98
hold of D falling               +1.3 ps, 0.96     -12.2 ps, 1.13    -42.3 ps, 1.17
recovery of RESET_B             +51.8 ps, 1.43    +43.2 ps, 1.23    +89.0 ps, 1.24
removal of RESET_B              -13.1 ps, 1.13    -25.5 ps, 1.14    -66.8 ps, 1.18
==============================  ================  ================  ================

The hold and removal values are negative, so a ratio above 1 there is a check that asks for less
margin than the kit's, and near zero (hold of D rising at 0.0186 ns: ours -15.6 ps, the kit's
-56.2 ps) the ratio says little and the difference is the figure to read.

No single definition reproduced the kit. Setup of D rising and falling stays above the kit's value
under every definition at every point, capture only included (1.05 to 1.28 times the kit's), so no
push-out limit brings it down to the kit. Recovery meets the kit at capture only at 0.0186 ns and
stays 7 to 15% above it at the larger transitions. Hold of D rising meets the kit near 20% push-out at
0.0186 ns and near 10% at 2.5074 ns, and hold of D falling near 10% at 0.0186 ns and between 5 and 10%
at the two larger transitions. Removal gives one value under every definition at each point. At that
offset Q stays within 0.73% of the supply, and 1 ps earlier it no longer ends cleared, so no
excursion limit falls between the two. That value lies 13 to 67 ps below the kit's. The kit's
removal therefore differs from ours by something other than a pass rule, and so, by the capture-only
row, do its setup and recovery.

We keep the 10% push-out. The design review found, as this run does, that no single push-out from 5 to
40% or capture-only rule reproduces the kit's setup and hold, so changing the limit would move some
checks towards the kit and others away from it. At 10% a met check leaves the clock-to-output delay
within 10% of the delay table that timing analysis uses after it, which states what a passing value
means. The offsets above are the measured difference of our definition from the kit at typ_1p20V_25C,
and they stand beside every comparison of our check tables with the kit's.

Kit median of the library
-------------------------

``definition.kit_ratios(ours, kit, cell)`` reads our table at every grid point of the kit's table,
bilinearly (linearly along a pulse width), and gives per table the median of ours over the kit's, the
median of ours minus the kit's, and the tables that stand in one file only. A kit value of 0 leaves
its point out of the ratio's median and is counted.

For the committed library ``lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib`` (release batch 6,
``python -m belowrail char --cells sg13g2_dfrbp_1,sg13g2_buf_1,sg13g2_buf_2,sg13g2_buf_8,sg13g2_buf_16
--corners typ_1p20V_25C --checks`` at ``5ec5180``, ``reports/char-typ_1p20V_25C.md``) the medians over
16 points a 2-D table and 4 a pulse width are these.

==============================  ===============  ======================
check                           ours / kit       ours - kit (ps)
==============================  ===============  ======================
setup of D rising               1.331            +72.3
setup of D falling              1.186            +51.0
hold of D rising                0.845            +33.7
hold of D falling               1.005            -11.5
recovery of RESET_B             1.232            +58.2
removal of RESET_B              1.153            -29.2
CLK high pulse                  1.010            +14.3
CLK low pulse                   1.010            +27.4
RESET_B low pulse               1.010            +15.5
==============================  ===============  ======================

The pulse widths stand at the full ramp at the kit's three larger transitions, as the kit's do, and
the full ramp sets their medians. Before pulses were run only where they reach both rails (release
batch 4, built at ``8a859d3``) the three read 0.245 to 0.296 of the kit's.

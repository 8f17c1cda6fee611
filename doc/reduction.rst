Net reduction
=============

``python -m belowrail reduce`` turns each extracted net into three smaller networks. The exact
realisation is an ngspice subcircuit whose terminal admittance keeps orders -1 to 3 of Moments
Preserving Reduction. The tree ``*D_NET`` and the reduced ``*R_NET`` are SPEF forms for OpenSTA. This
note derives the three forms with a small example each. The nets named here are the test nets
of the document Test cases.

Tree form
---------

OpenSTA's delay calculators walk a ``*D_NET`` as a tree, so the written net is a tree of positive
resistors and grounded positive capacitors. The tree keeps the pins, the branch nodes with three or
more resistive neighbours, and the nodes with a coupling capacitor above 0 F. Routed extractions list
many 0 F coupling entries, and a node that has only those is not kept.

A chain of resistors R_1 .. R_m between kept nodes a (towards the driver) and b, with capacitance C_k
at its inner nodes, is written as one pi section. The series resistance keeps Y_0 exact, and the
capacitance is split by the resistance R(a..k) from a to each inner node:

.. math::

   R = \sum_k R_k, \qquad C_b = \sum_k C_k \frac{R(a..k)}{R}, \qquad C_a = \sum_k C_k - C_b.

A pin beyond b sees C_k through R(root..a) + R(a..k) in its Elmore delay, and after the split it sees
C_a R(root..a) + C_b (R(root..a) + R), the same sum. A pin elsewhere shares only the path to a with
the chain, and sees C_a + C_b there. A dangling stub, a subtree with no kept node, is lumped on the
kept node it hangs from, which is on the path of every pin that shares resistance with it. So each
pin's Elmore delay and the total capacitance are exact, and the higher moments are not.

One pi section misses y2 and y3 of a long chain, which OpenSTA's effective capacitance reads. The
command therefore cuts a chain of resistance R and inner capacitance C at equal resistance into

.. math::

   n = \min\left(N, \left\lceil \sqrt{R C / 1\,\mathrm{ps}} \right\rceil\right)

sections, each split the same way, so that no section's own R C exceeds 1 ps. One pi in place of a
lone RC chain moved OpenSTA's delays and slews by at most 0.27 of each section's R C, over 1 to 8
sections, 50 ohm to 5 kohm and 10 fF to 2 pF, driven by sg13g2_buf_1 and sg13g2_buf_16 at
typ_1p20V_25C. A section of 1 ps thus costs at most 0.3 ps against the check's 2 ps. The cap N is
``--sections``, 7 by default. That is the fewest with which OpenSTA times the tree of net_chain
(5 kohm, 2 pF) within 5% or 2 ps of its full SPEF at typ_1p20V_25C and tt_0p60V_m40C. With 6 sections
the driver's slew at typ_1p20V_25C was 5.94% (5.92 ps) off, with 7 it is 4.33% (4.32 ps) off.

Routed nets are mostly pins, branch nodes and coupled nodes joined by short chains, and their chains
hold well under 1 ps. Cut into a fixed eight sections, every chain of eight resistors or fewer kept
all its nodes, so the written tree was the net itself. The count8 block of tests/fixtures/routed,
routed again by the recipe of its README into a full OpenRCX SPEF of 99 nets, shows it: the tree
kept 390 of 390 nodes and 291 of 291 resistors. It now keeps 361 nodes and 262 resistors, and
OpenSTA 3.1.0 with the kit's typ_1p20V_25C Liberty gives every endpoint's setup and hold slack as
with the full SPEF, to 0.1 ps. The command's summary counts the nets written,
those kept as they are (no node dropped) and those refused, by the reader or by the writer, and gives
the resistors, capacitors and nodes of the tree nets in the source and as written. The capacitors
written are fewer also because a 0 F coupling entry is not written.

A pin joined to another node by a 0 ohm resistor is written with a 0 ohm link, the only resistor that
is not positive. A loop of resistors has no exact tree, and such a net is not written in this form.
Inductors are written as shorts, since OpenSTA reads no ``*INDUC``, and Elmore delay does not depend
on series inductance.

Example. In net_ladder2, R1 = 150 ohm runs from drv:X to ladder:1 with C1 = 4 fF, and R2 = 270 ohm
runs on to ff_0:D with C2 = 7 fF. With one pi section the tree keeps one resistor of 420 ohm, and
C1 is split into 4 fF x 150 / 420 = 1.43 fF at ff_0:D and 2.57 fF at drv:X. The Elmore delay at
ff_0:D is then 420 ohm x 8.43 fF = 3.54 ps, the same as R1 (C1 + C2) + R2 C2 of the full ladder.

Reduced form
------------

``*R_NET`` carries the O'Brien-Savarino pi model of the driving-point admittance
y(s) = y1 s + y2 s^2 + y3 s^3 + ..., with the coupling capacitors grounded. A pi of C_near at the
driver, then R and C_far behind it, has

.. math::

   y(s) = s C_{near} + \frac{s C_{far}}{1 + s R C_{far}}, \qquad
   y_1 = C_{near} + C_{far}, \quad y_2 = -R C_{far}^2, \quad y_3 = R^2 C_{far}^3,

so C_far = y2^2 / y3, R = -y3^2 / y2^3 and C_near = y1 - C_far. The moments come from the nodal
equations, so a loop of resistors is no obstacle here. Each load gets ``*RC pin elmore`` and a
one-pole ``*Q 1 -1/elmore *K 1 1/elmore``, pole and residue in reciprocal file time units.

The ``*R_NET`` names its driving cell. A net driven by a port, or by a pin without a ``*D`` cell, is
written in an ``*R_NET`` file as a tree ``*D_NET``, after a comment line that says why, and the
command's summary counts such nets. Whenever the command writes an ``*R_NET`` it prints one warning
line with OpenSTA's measured error on this form (``belowrail:miss:rnet-opensta`` in
``signoff/pending``, the figures below).

Example. net_one_resistor is C_near = 1.4 fF at the port, 120 ohm and C_far = 2.1 fF at the load.
Its y1, y2 and y3 give back these three values to 1e-12.

OpenSTA reads the three values of ``*C2_R1_C1`` as c2, rpi and c1, with c2 the capacitor on the driver
pin, so the writer gives C_near first. OpenSTA's own reduction of the full net_fanout4 orders its pi
the same way. OpenSTA 3.1.0 stores the pi and the ``*RC`` Elmore delays under the rising edge at max
only, and it reads neither ``*Q`` nor ``*K``. Its delay calculator also takes a pi model to hold the
load pins' capacitance, and it drops one whose C1 + C2 is smaller, so the driver sees the pins alone
with zero wire delay. The standard's pi is of the wire alone, so on net_fanout4 (4 fF of wire, 9.80 fF
of pins) both edges are timed at the pins, 109.9 ps against 121.2 ps rising and 108.3 ps against
117.7 ps falling with the full SPEF. Where the wire carries more, as on net_star (12 fF), the rising
edge is timed through a pi that lacks the pins' capacitance and the falling edge at the pins alone,
with a load slew of 29.4 ps against 75.9 ps. ``--pin-caps LIBERTY`` folds each load pin's rising
capacitance (as OpenSTA takes it, the upper ``rise_capacitance_range``) into the moments, and the
``*R_NET`` line's total capacitance then holds the pins as well, C_near + C_far. The pi of
net_fanout4 then equals OpenSTA's own reduction (0.52 fF, 76.0 ohm, 13.28 fF) and matches the full
SPEF on the rising edge within 0.1%, while the falling edge and every min figure still see the pins
alone. These figures are from tests/test_mpr_opensta.py and tests/test_mpr_reduce_command.py with the
kit's typ_1p20V_25C Liberty and a 100 ps input transition.

Exact realisation
-----------------

The subcircuit has the terminals p and internal nodes x. In nodal form its admittance is
Gamma / s + G + sC, and the terminals see

.. math::

   Y_p(s) = Y_{pp}(s) - Y_{px}(s) Y_{xx}(s)^{-1} Y_{xp}(s).

:math:`Y_{-1}` is a Laplacian of inverse inductances. It is realised by an inductor per negative
off-diagonal entry and one to ground per positive row sum, straight between terminals, so it adds
nothing of higher order.

Y_0 must be a Laplacian with no positive off-diagonal entry, which would be a negative resistor. Each
of its conductances g_e is placed in series with an inductor tau / g_e through a middle node. The
branch expands to g_e (1 - s tau + s^2 tau^2 - ...), so the series branches give (-tau)^k Y_0 at
order k and leave

.. math::

   R_1 = Y_1 + \tau Y_0, \qquad R_2 = Y_2 - \tau^2 Y_0, \qquad R_3 = Y_3 + \tau^3 Y_0.

For an RC net Y_1 and -Y_2 are positive semidefinite and tau = 0, so these are plain resistors.
Series inductance makes -Y_2 indefinite, and often Y_1 too. Both R_1 and -R_2 grow with tau, so tau
is twice the least value, found by bisection, that makes both positive semidefinite.

The capacitive part factors -R_2 = W W^T and R_3 = W Lambda W^T over the r nonzero eigenvalues of
-R_2, r at most the number of terminals. Internal node j couples to the terminals through the nodal
capacitances W d^(1/2), has the capacitance theta_j d, and goes to ground through a resistor 1/d in
series with an inductor l_j, where d is the largest terminal conductance. The terminal block of C is
R_1. Eliminating node j gives -s^2 W W^T + s^3 W (theta - l d) W^T + O(s^4), which matches R_2, and
R_3 where theta_j - l_j d = Lambda_j. For every RC net theta = Lambda keeps C positive semidefinite
and l = 0, so the realisation is resistors and capacitors with at most one internal node per
terminal. Otherwise theta_j is raised until C is positive semidefinite and l_j takes up the
difference. A realisation is refused when G, C or the inductances have an eigenvalue below -1e-9 of
their largest. A single element may still be negative, such as a coupling capacitor across a positive
nodal entry, and the subcircuit's header counts them.

The branch nodes, and the points that cut every chain into eight segments of equal resistance, are
kept as terminals, so a long chain is realised as short exact segments. Here every chain is cut,
whatever its R C, unlike the tree form. Four moments of net_chain (5 kohm, 2 pF) with the pins alone kept
missed its driver node by 10% behind 1 kohm.

The ``--subckt`` file holds one subcircuit per net or coupled group with a port per pin. Where the
realisation has no fewer elements than the net, the net itself is written, since its moments are
exact anyway. Dense terminal matrices are realised element by element, so a small net with many
kept terminals gains nothing. net_stub is realised in 10 elements against its 11, net_h_tree in 31
against its own 31, and net_mesh, whose loop leaves only its three pins as terminals, in 24 against 12.
Only net_stub is written as its realisation.

Example. net_one_resistor realises as its own resistor and two capacitors. With the port driven, the
load's transfer moments are (-tau)^k with tau = 120 ohm x 2.1 fF = 0.252 ps.

Nodes joined by capacitors only
-------------------------------

A floating part is a node, or a group of nodes joined by resistors, that no resistor or inductor joins
to a pin of its net. When all its capacitors go to ground, no current flows into it from any pin. Its
elimination then adds nothing to any pin's admittance at any order, so the reduction leaves it out and
reports its capacitance as seen by no pin. OpenSTA 3.1.0 agrees. On reader_floating_parts it reports
8.60 fF of wire capacitance for net sense, the same as without the 1.6 fF of floating parts, and the
same sg13g2_buf_1 delay (110.34 ps rising, 111.26 ps falling at typ_1p20V_25C).

A floating part that a capacitor joins to another node is a capacitive divider without a DC path. Its
exact effect is the series capacitance C1 C2 / (C1 + C2), about 0.27 fF for the 0.8 fF and 0.4 fF of
bad_floating. OpenSTA instead grounds the whole coupling capacitor at the net's node and drops the
rest, and reports 9.00 fF against 8.60 fF without it. The two readings disagree, and such a node most
often means that the extraction lost a resistor, so it is refused with the node's name and the line
of the coupling capacitor. A pin that no resistor joins to the other pins of its net has no driver,
and it is refused with its ``*CONN`` line. The reduction, the AWE reference, the full ngspice network
and the tree writer all apply this rule, so every reading of a net sees the same network. A net
reduced alone reads only its own ``*CAP`` lines, so a floating node coupled through a listing in
another net's ``*CAP`` is eliminated there, while the writer, which reads every net, refuses it.

Couplings to unmapped names
---------------------------

A routed SPEF may list a coupling capacitor whose far node is a ``*NAME_MAP`` index that the map lacks,
such as ``*32082:5``. OpenSTA 3.1.0 prints Warning 1645 ("no name map entry") for it and adds the whole
capacitor to the net's own node, which is where it grounds every coupling by default. In OpenSTA's
source (parasitics/SpefReader.cc at commit 0db70ed of The-OpenROAD-Project/OpenSTA, which may differ
from the 3.1.0 installed here) makeCapacitor finds no node for the far side and adds the capacitance to
the node that belongs to the net being read. We read such an entry the same way, as a capacitor to
ground at the net's node, and print a warning that names the file and the line. On
reader_unmapped_coupling, with the kit's typ_1p20V_25C Liberty, OpenSTA 3.1.0 reports 9.60 fF of wire
for net sense and the same driver delay as with both couplings written to ground, and 8.60 fF with both
left out. The written tree holds the 9.60 fF. A resistor, a grounded capacitor or a ``*CONN`` pin with
an unmapped index is still refused, and so is a coupling whose known node is not one of the net's.

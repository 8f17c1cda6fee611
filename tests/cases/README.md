# Test cases

This folder holds the inputs that the project writes itself: the SPICE cell of the pin-capacitance
bench (`capacitor_cell.spice`), the deck template of the storage-preset test (`preset_hold.sp`,
filled by `tests/test_cell_presets.py`) and the SPEF nets of the reduction engine. `make_nets.py` writes every
`net_*.spef` and `bad_*.spef` with the Python standard library only. Run
`python3 tests/cases/make_nets.py` after changing it and commit what it writes. The header date is
fixed, so a rerun gives the same bytes. Each writer takes its output path, so a test can write a
larger net (the coupled lines at 10^4 sections) into a temporary folder.

Every file is in ps, fF, ohm and henry. SPEF allows only HENRY, MH and UH for `*L_UNIT`, so
inductance is written in henry. Pin capacitance is not included (`PIN_CAP NONE`). Drivers are
sg13g2_buf_1 and loads are sg13g2_dfrbp_1 unless the table says otherwise. Internal nodes are
named `NET:1`, `NET:2` and so on.

## Coupled lines

These are the two lines of the paper's example (Moments Preserving Reduction of RLC interconnect,
section Example). Each line has 200 ohm, 15 fF to ground and 50 pH, with 3 fF between the lines,
in N equal sections. A section is a resistor followed by an inductor, with its ground capacitor
at its end node and its coupling capacitor between the end nodes of line_a and line_b. The
inductors are uncoupled, and the last section ends on the load pin. Each coupling capacitor is
listed once, in the `*CAP` of line_a, so a reader that merges the two nets sees 3 fF and not 6 fF.
The `*D_NET` totals are therefore 18 fF for line_a and 15 fF for line_b.

OpenSTA reads no `*INDUC`, so it sees the RLC lines open at every inductor and reports the loads as
unannotated. Those files are for the reduction engine and ngspice. The RC variant reads cleanly.

## Good nets

| file | net | pins | elements |
|---|---|---|---|
| net_coupled_lines_10.spef | the paper's lines, N = 10 (20 ohm, 1.5 fF, 5 pH, 0.3 fF per section) | 2 per line | 10 R, 10 L and 10 C per line, 10 coupling C |
| net_coupled_lines_100.spef | the same, N = 100 | 2 per line | 100 R, 100 L and 100 C per line, 100 coupling C |
| net_coupled_lines_1000.spef | the same, N = 1000 | 2 per line | 1000 R, 1000 L and 1000 C per line, 1000 coupling C |
| net_coupled_lines_rc_10.spef | the same without inductors, N = 10 | 2 per line | 10 R and 10 C per line, 10 coupling C |
| net_star.spef | three-pin star, 1 kohm per branch, 2 fF on the driver, 4 fF at the centre, 3 fF on each load | 3 | 3 R, 4 C |
| net_h_tree.spef | balanced H-tree of three levels from sg13g2_buf_8 to 8 CLK pins, names through `*NAME_MAP` (below) | 9 | 15 R, 16 C |
| net_chain.spef | 10^4 sections of 0.5 ohm and 0.2 fF (5 kohm, 2 pF) from sg13g2_buf_16 | 2 | 10^4 R, 10^4 C |
| net_star_unequal.spef | 25 ohm stem to a centre, four branches of two resistors, every value different (below) | 5 | 9 R, 10 C |
| net_mesh.spef | 40 ohm stem, branches of 120 + 90 and 210 + 55 ohm, a 300 ohm resistor closing the loop | 3 | 6 R, 6 C |
| net_one_resistor.spef | input port data_in, 120 ohm to the load, 1.4 and 2.1 fF at the ends | 2 | 1 R, 2 C |
| net_pin_on_driver.spef | ff_near:D on the driver's node through a 0 ohm resistor, ff_far:D down 150 + 220 ohm | 3 | 3 R, 4 C |
| net_stub.spef | 60 + 140 + 80 ohm to the load, and a 95 + 170 ohm stub from stub:1 that ends at no pin | 2 | 5 R, 6 C |
| net_ladder2.spef | two-section RC ladder for the hand Elmore figure (below) | 2 | 2 R, 2 C |
| net_fanout4.spef | sg13g2_buf_1 drv:X to the A pins of four sg13g2_buf_1 (u1 to u4): 50 ohm to fanout4:1, 50 ohm on to fanout4:2 and fanout4:3, 20 ohm on to two loads each; 0.4 fF on drv:X, 1, 0.8 and 0.8 fF on the inner nodes, 0.25 fF on each load, 4 fF in all | 5 | 7 R, 8 C |
| net_three_nets.spef | three nets of one design (below): input port data_in, n1 from u1:X (sg13g2_buf_1), n2 from u2:X (sg13g2_buf_2) | 3, 4 and 2 | 4, 7 and 3 R; 5, 8 and 4 C; 3 coupling C |
| net_zero_coupling.spef | port x to ff_0:D over 100 + 150 ohm, and y from drv:X over 40 sections of 10 ohm and 0.25 fF; x's only coupling line is `x y:3 0` | 2 per net | 2 and 40 R, 3 and 40 C, 1 coupling C of 0 F |

The H-tree has an 18 ohm trunk, then 52, 37 and 23 ohm per level. The branch ends carry 2.6 fF
(trunk), 3.1, 1.9 and 1.2 fF (the load pins), and the driver pin 0.8 fF. Every load sees the same
path, so all eight Elmore delays are equal (1.263 ps without pin capacitance).

The branches of the unequal star, in ohm and fF:

| load | near R | far R | middle C | load C |
|---|---|---|---|---|
| ff_0:D | 110 | 65 | 2.3 | 1.1 |
| ff_1:D | 240 | 180 | 4.1 | 2.9 |
| ff_2:D | 75 | 30 | 1.7 | 0.6 |
| ff_3:D | 310 | 95 | 5.6 | 3.4 |

The stem is 25 ohm with 0.7 fF on the driver pin and 1.8 fF at the centre.

net_three_nets.spef is a small design with a net of each kind of driver. The input port data_in
drives u1:A and ff_0:D, u1 drives n1 to u2:A, ff_1:D and ff_2:D, and u2 drives n2 to ff_3:D. The
loads are sg13g2_dfrbp_1 and the buffers' A pins. data_in and n1 have branch nodes, and n2 is a
chain of three resistors. n1 lists 1.2 fF to n2:1 and n2 lists 0.3 fF to data_in:1. data_in lists a
0 F entry to n1:3, as routed extractions write them.

## Hand Elmore figure

In net_ladder2.spef, R1 = 150 ohm runs from drv:X to ladder:1, which carries C1 = 4 fF. Then
R2 = 270 ohm runs to ff_0:D, which carries C2 = 7 fF. The driver pin has no capacitance. The Elmore
delay at ff_0:D without pin capacitance is

R1 (C1 + C2) + R2 C2 = 150 ohm × 11 fF + 270 ohm × 7 fF = 3540 ohm fF = 3.54 ps.

`make_nets.ladder2_elmore()` returns the same figure.

## Bad inputs

Each bad file is one small net (sense, three resistors from drv:X to ff_0:D, names through
`*NAME_MAP`) with exactly one fault, which its second line describes. A reader must refuse it and
report the file and the line below. Lines count from 1, comment lines included.

| file | fault | line |
|---|---|---|
| bad_negative.spef | `*RES` 2 is -140 ohm | 38 |
| bad_floating.spef | `*1:3` has no resistor or inductor and is no pin, and a 0.4 fF capacitor joins it to `*1:2`: a capacitive divider without a DC path | 36, that two-node `*CAP` |
| bad_unknown_node.spef | `*RES` 4 ends on `*9:1`, and `*9` is not in the name map | 40 |
| bad_garbled.spef | `*RES` 2 has no value | 38 |
| bad_missing_end.spef | the file ends after line 39, inside `*D_NET *1` | 24, the open `*D_NET` |
| bad_missing_unit.spef | no `*R_UNIT` | 16, the `*L_UNIT` that stands where `*R_UNIT` is due |

OpenSTA 3.1.0 reads bad_negative.spef and bad_floating.spef without a message, so the project's
reader is the only guard against those two.

bad_floating.spef was refused at line 35, its first `*CAP`, until the reader took a node with
capacitors to ground only as a floating part that it leaves out (reader_floating_parts.spef below).
Its ground capacitor on line 35 is now such a capacitor, and the refusal names the coupling on
line 36.

## Reader cases

These files are kept as written, not generated by `make_nets.py`, since their layout is what they
test. Each names its purpose in its first comment lines.

| file | what it holds | reading |
|---|---|---|
| reader_net_named_as_instance.spef | net u1 driven by instance u1 (u1:X, sg13g2_buf_1) to ff_0:D over 50 + 70 + 30 ohm, and net in_a from the input port in_a (a name-mapped `*PORTS` entry, `*2 I`) to u1:A over 40 + 60 ohm; u1:1 and u1:2 couple to u1:A (0.25 and 0.4 fF) and u1:2 to in_a:1 (0.3 fF), listed by both nets | u1:A is a pin of in_a, u1:1 and u1:2 are nodes of u1; 4.05 and 3.15 fF |
| reader_block_comments.spef | net blk from drv:X over 75 + 125 ohm to ff_0:D, 0.7, 2.4 and 2.1 fF; `/* ... */` comments on one line and over several, in the header, in `*NAME_MAP`, after a `*CONN` entry, opening on the `*CAP` line and between elements, some holding text that reads as header lines, pins or elements | 5.2 fF, two resistors, nothing from inside a comment |
| reader_floating_parts.spef | the net of the bad inputs with `*1:3` (0.8 fF to ground, nothing else) and a 45 ohm resistor from `*1:4` (0.3 fF) to `*1:5` (0.5 fF) that no resistor joins to a pin | both parts left out: 8.6 fF seen by the pins, 1.6 fF by none |
| reader_unmapped_coupling.spef | the net of the bad inputs with two couplings whose far side is in no `*NAME_MAP` entry (`*32082:5` and `*32083`, 0.6 and 0.4 fF) | read grounded at sense:2 and sense:1 with a warning each: 9.6 fF, as OpenSTA reads it |

In reader_net_named_as_instance.spef a node name `u1:SUFFIX` is a pin of instance u1 unless SUFFIX
is all digits, as OpenSTA 3.1.0 reads names. OpenSTA itself takes `u1:1` as a pin of instance u1
whenever that instance exists: it warns "pin u1:1 not found" and drops the node, so it reads net u1
of this file without its wire (see signoff/pending).

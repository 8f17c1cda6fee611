Design review
=============

This table keeps every failing case found by a review of the plan or of a landing, with its severity,
the fix (or the reason there is none) and the test or run that covers it. A case whose part is not
built yet is open and has a row in ``signoff/pending``.

The rows come from several sources. R1 to R12 are the first review of the plan, S1 to S5 its second
review (threshold corners, timing checks, CI sample and release libraries), and I6-1 to I6-4 the plan's
open cases on the clock gate, sigma tables, the cell and net split and coupled lines. I8-1 to I8-12 are
the defects found by running the first landing as a user would: a routed block's OpenRCX SPEF, an
audit of the written Liberty and a mutation run over the product code. The I9 rows were found while
building the threshold sweep, the corners and release batch 1, and the I10 rows while building the
timing checks of sg13g2_dfrbp_1. R2-1 to R2-18 are the second review of the landed project.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - OpenSTA mis-times a reduced mesh SPEF. A three-pin net as a 1 kohm star and as its exact
       3 kohm delta gave a load input slew of 38 ps and 180 ps in ``report_dcalc``, because OpenSTA
       walks a tree and drops a loop-closing resistor.
     - high
     - SPEF is written as a tree (branch nodes kept, chains as positive pi sections, Elmore delay
       exact). The writer refuses loops, non-positive elements and two-node ``*CAP`` inside a net.
       OpenSTA on the tree is checked against OpenSTA on the full SPEF.
     - ``tests/test_mpr_spef_write.py`` (Elmore and total capacitance exact, refusals, OpenSTA reads
       every file, net_star load slew equal on tree and full SPEF, the delta 17 to 45% off);
       ``make reduce-check``; ``tests/test_mpr_check.py::test_driver_cell_and_opensta_on_the_star``
   * - R2
     - The RC realisation cannot realise the paper's lines. One line of 200 ohm, 15 fF and 50 pH
       gives ``-Y_2`` an eigenvalue of -5.0e-28.
     - high
     - The Hankel block is tested per cluster. Where it is indefinite, series R-L branches carry the
       inductance in the ngspice subcircuit. SPEF carries the RC part only.
     - ``tests/test_mpr_realise.py`` (the paper's line realised passively, moments equal to MPR's
       within 1e-9)
   * - R3
     - The 10 ps setup and hold bound cannot be met with relative tolerances at low supply (setup
       65 to 360 ns at 0.43 V, -40 C).
     - high
     - Bisection to 1 ps absolute, a constraint budget in ps, a noise floor per corner, and an
       independent check with the same pass criterion. A corner that still misses has its constraint
       arcs left out and listed.
     - open: ``belowrail:unbuilt:dfrbp_1-setup-hold``, ``belowrail:unbuilt:constraint-check``
   * - R4
     - Sigma of run A against run B fails a clean build at the low corner. Near threshold the delay
       is close to lognormal (kurtosis 4.6 to 6.3), and n = 500 per run gives a 40 to 76% chance of a
       false miss over the gated sigmas.
     - high
     - n from run A's measured kurtosis for a family-wise 1% over the gated sigmas, n capped, a miss
       listed and never re-seeded. CI gates one LVF point.
     - open: ``belowrail:unbuilt:mc``, ``belowrail:unbuilt:sigma-check``
   * - R5
     - The CI sample came to 6 to 9 hours on 2 cores and the release to about 1,100 CPU-hours.
     - high
     - Windows and steps from the corner's measured delay, state preset by ``.ic``, K copies per
       deck, one LVF point in CI, a predicted bracket, release batches of at most 20 core-hours,
       ``reports/ci-budget.md`` kept current with 2-core runs.
     - ``reports/ci-budget.md``; the Monte Carlo and constraint parts are open (their rows in
       ``signoff/pending``)
   * - R6
     - A DUT that does not switch near threshold voids a whole sample, or a dropped copy cuts the
       tail that LVF is for.
     - high
     - Per-DUT ``.meas`` and final-state checks. A DUT that fails is a listed functional failure with
       its point and seed, never a value. An ngspice error or missing output fails the run.
     - ``tests/test_delay.py::test_a_dut_below_function_is_a_listed_failure_not_a_value``; the Monte
       Carlo half is open (``belowrail:unbuilt:mc``)
   * - R7
     - Corner-owned header attributes (``nom_voltage``, ``default_operating_conditions``,
       ``max_transition``) would be copied from the 1.2 V header into a 0.5 V library.
     - high
     - A fixed list of corner-owned attributes is written from the corner and its grid.
       ``set_operating_conditions`` in the path scripts and the replay's supply check come with the
       timed paths.
     - ``tests/test_liberty.py`` (no ``sg13g2_stdcell_`` name, the corner's voltage, temperature and
       operating conditions); the path half is open (``belowrail:unbuilt:sta-paths``)
   * - R8
     - Padé on a single-pole transfer. A one-resistor net gives a singular Hankel matrix.
     - high
     - The order drops to one pole (or none) when ``m0 m2 - m1^2`` is within 1e-9 of ``m1^2``. A
       low-pass transfer with unstable or complex poles falls back and is logged as a fit failure.
     - ``tests/test_mpr_pade.py`` (one-resistor net, pin on the driver's node, near-single-pole net,
       two-section ladder against its closed form, fallback and crosstalk cases)
   * - R9
     - The sta stage can neither link nor annotate. The flow's netlist holds cells that the written
       library lacks, and a fresh Yosys netlist has other names than the SPEF.
     - high
     - One committed netlist and SPEF pair, with the sequential cells instantiated and placed and
       routed unchanged, and a separate small design (count8) for the mapping check.
     - open: ``belowrail:unbuilt:designs``, ``belowrail:unbuilt:yosys-map``
   * - R10
     - SPEF puts ``*CAP`` before ``*RES``, so counting completion over all elements eliminates no node
       before a net's last line, and coupling caps make a routed design one cluster.
     - medium
     - Completion counts resistive and inductive incidences only. Ground caps are one scalar per node
       until elimination. Coupling caps are grounded unless the nets are named as a coupled group.
     - ``tests/test_mpr_awe.py::test_frontier_peak_independent_of_sections`` (peaks (3, 4) and
       (5, 11) for N = 10 to 10^4); ``tests/test_mpr_spef.py::test_coupling_grounded_outside_a_group``
   * - R11
     - At the victim end of the coupled lines ``m0 = 0``, so the Elmore delay ``-m1/m0`` is undefined
       and a relative comparison fails on round-off.
     - medium
     - There, m1 is compared to 1e-9 of the largest ``|m1|``.
     - ``tests/test_mpr_awe.py::test_victim_far_end_has_zero_m0``,
       ``::test_victim_scale_is_the_largest_m1_in_either_order``, ``::test_differences_just_past_the_limit``
   * - R12
     - ``write_path_spice`` cannot read the cell netlists. With the kit's SPICE and with signoff's
       extracted netlists OpenSTA stops with Error 1605, because it takes the last word of each X line
       as a subcircuit name.
     - high
     - The project writes a subcircuit file in the form OpenSTA reads, device wrappers in
       ``-model_file``, with a test.
     - open: ``belowrail:unbuilt:sta-paths``

Second plan review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - S1
     - A second threshold method (maximum g_m at 50 mV) differs from constant current by 79 to
       184 mV, while nmos and pmos differ by 2 mV, so no tolerance catches a swapped device or a
       factor of 2 in current.
     - medium
     - An operating-point run at the extracted V_GS must give 100 nA x W/L within 1%. A swap is
       caught by the current's sign and the terminal order (see I9-2 for the form it takes).
     - ``tests/test_vth.py`` (operating point at two committed thresholds, made-up currents just
       past and just under 1%, swapped models and a swapped drain); ``reports/vth.md``
   * - S2
     - The noise floor varied reltol and time origin but not the maximum step, which moved CLK->Q by
       6.6 ps between 1 ns and 0.05 ns at 0.44 V, -40 C.
     - high
     - The floor also halves the maximum step. An absolute step is chosen by a convergence run per
       threshold corner, and the cost per transient is reported.
     - The step study: ``delay.choose_step``, ``tests/test_corners.py`` (agreement bounds, the cap
       chosen in both orders), ``tests/test_delay.py::test_step_cap_applies_only_where_shorter_than_the_edge_rule``,
       the study tables in ``reports/char-tt_0p44V_m40C.md`` and ``reports/char-tt_0p30V_125C.md``.
       The noise floor of the timing checks searches one setup point again with reltol
       1e-4 and 1e-5, the step halved and the time origin shifted (``checks.measure_floor``): 0.032 ps
       at typ_1p20V_25C and 0.507 ps at tt_0p60V_m40C (``reports/char-*.md``), under 2 ps.
   * - S3
     - A 3 ps refinement rule with at most 3 passes cannot converge on 7 to 18 ns constraint
       intervals at tt_0p60V_m40C, so every low-supply timing check would be left out.
     - high
     - Constraint tables are refined against an explicit 10 ps budget (interpolation miss plus twice
       the search resolution plus twice the noise floor) up to a stated point count.
     - ``checks.characterise_table`` (13 points per axis at most), ``tests/test_checks.py`` (the
       refinement on made-up surfaces: a plane, a surface that holds, one left out just past the
       budget). Release batch 2: at typ_1p20V_25C all nine tables hold (worst 9.9 ps, 4 to 9 points
       per axis); at tt_0p60V_m40C the six 2-D tables are left out at 13 points with budgets of 50.3
       to 124.4 ps (``signoff/pending``), as the pilot (``reports/constraint-pilot.md``, misses up to
       365.9 ps on the shipped axes) let expect, and the three pulse widths hold at 30 to 32 points
       (a one-variable table may take 49).
   * - S4
     - The CI budget does not close: about 1,800 transients per corner for the checks' first pass
       come to about 50 minutes before refinement, Monte Carlo or paths.
     - high
     - The CI sample is budgeted in transients before it is built. The independent check is two runs
       (10 ps safe passes, 10 ps unsafe fails) with a sweep only on a miss.
     - ``reports/ci-budget.md``: CI rebuilds sg13g2_dfrbp_1's delay arcs; the timing checks and the
       buffers come from release batch 2, judged in CI by ``signoff/release-ci.toml`` and by the
       independent check (``make check-constraints``)
   * - S5
     - The transition index scale is the maximum over the cells that one run builds, so one cell
       built alone at a corner gets other indices, and the CI sample and a release library at one
       corner disagree.
     - medium
     - The scale becomes a property of the corner over a fixed cell set named in the corner file
       (``factor_cells``: the CI sample's five cells), whichever cells a run builds.
     - ``flow.corner_factor``; ``tests/test_corners.py`` (a factor cell without a netlist is named);
       release batch 1 built sg13g2_dfrbp_1 alone with the scale taken over all five cells

Open cases of the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - I6-1
     - sg13g2_slgcp_1 enabled with CLK low: GATE falls just before CLK rises, GCLK starts a runt pulse
       and falls back, the final state reads 0, and the setup search (and the 1 ps sweep, which uses
       the same criterion) accepts the offset. The latch's closing edge launches no output edge
       either.
     - high
     - The criterion is built and serves sg13g2_dfrbp_1's checks: ``criterion.judge``
       fails a held output whose peak excursion over the whole window (``peak_`` and ``trough_``
       from the settled start to the end of the run) reaches a tenth of the supply, even where it
       ends at the right value. The search and the independent check both call it; removal_rising,
       where Q must stay cleared, is judged by it. The clock gate and the latch are not built yet;
       the latch is to use D-to-Q push-out.
     - ``tests/test_criterion.py::test_a_runt_that_ends_at_the_right_value_fails``,
       ``::test_held_output_at_or_past_the_runt_share_fails``,
       ``tests/test_checks.py::test_a_runt_on_the_held_removal_output_that_ends_at_0_fails``; open for the clock gate
       and the latch: ``belowrail:unbuilt:runt-pulse``
   * - I6-2
     - A 1x1 LVF sigma table gives one sigma for every slew and load (22 ns at 5 fF against 95 ns at
       300 fF at 0.43 V, -40 C), and run A against run B is compared only at the measured point.
     - high
     - Not built yet. Sigma tables of at least 3x3 at every corner, CI rebuilding one point, and
       interpolated sigma compared with direct Monte Carlo at unseen points (last interval included)
       within 15%.
     - open: ``belowrail:unbuilt:sigma-check``
   * - I6-3
     - The cell and net split books OpenSTA's wire-delay error as cell error. With exact cell tables
       and a net that OpenSTA mis-times, all the error shows under cell.
     - medium
     - Not built yet. Each stage is measured in the full-network replay (cell input to driver output,
       driver output to load pin) and compared with OpenSTA's cell and net arcs apart. The reduction
       error is a third term.
     - open: ``belowrail:unbuilt:sta-paths``
   * - I6-4
     - Reading the coupled lines' two ``*D_NET`` one after the other makes the frontier grow as N
       squared.
     - high
     - Fixed. A coupled group is read in step, one cursor per net and section. Read one after the
       other, the RLC lines peaked at 13 live nodes and 78 branches at N = 10 and at 103 and 5,253 at
       N = 100. Read in step, they peak at 5 and 11 at every N.
     - ``tests/test_mpr_awe.py`` (frontier peak equal for N = 10, 100, 1,000 and 10^4)

First review of the landed project
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - I8-1
     - ``python -m belowrail reduce`` could not write its result, and an ``*R_NET`` file failed as a
       whole on a net driven by a port ("needs the driving cell"). One bad net stopped the command.
     - high
     - ``-o``, ``--form tree|rnet``, ``--sections`` and ``--subckt``. In an ``*R_NET`` file a net that
       a port drives is a tree ``*D_NET`` after a comment line, and the summary counts it. The file is
       read with ``keep_going``, so a bad net is named (``refused:``) and left out, the rest is
       written, and the command exits non-zero. OpenSTA 3.1.0 reads both forms of net_three_nets and
       of the routed excerpt without a warning.
     - ``tests/test_mpr_reduce_command.py``, ``tests/test_mpr_routed.py``
   * - I8-2
     - A 0 F coupling entry kept its node in the tree form and in the check's realisation (4,722 of
       7,016 coupling entries of a routed block were 0 F).
     - medium
     - ``coupled_nodes`` skips 0 F entries. Case net_zero_coupling (``x y:3 0``) and the routed net
       clk, whose three internal nodes have 0 F couplings only.
     - ``tests/test_mpr_spef_write.py::test_zero_coupling_keeps_no_node``,
       ``tests/test_mpr_check.py::test_zero_coupling_keeps_no_terminal``,
       ``tests/test_mpr_routed.py::test_zero_coupling_keeps_no_node``
   * - I8-3
     - The pins-only exact realisation of a nine-pin routed net had 189 elements against the net's 41.
     - medium
     - ``--subckt`` writes the net itself where the realisation has no fewer elements, and counts such
       nets (net_h_tree 31 against 31 and net_mesh 24 against 12 are written as the net, net_stub is
       realised in 10 against 11).
     - ``tests/test_mpr_reduce_command.py::test_subckt_is_the_smaller_of_realisation_and_net``,
       ``tests/test_mpr_routed.py::test_subcircuits_are_no_larger_than_their_nets``
   * - I8-4
     - A net and an instance of one name: net u1 claimed pin u1:A of another net, the reducer reported
       a floating island and the tree writer "two nodes of net u1".
     - high
     - A node belongs to a net when it is one of its ``*CONN`` pins or ``net:digits``, as OpenSTA
       reads names, in ``Spef.owner``, ``Cluster.net_of`` and the writer's check. OpenSTA itself drops
       u1:1 when an instance u1 exists, which stands in ``signoff/pending``.
     - ``tests/test_mpr_reader_cases.py`` (reader_net_named_as_instance, reduced alone and coupled
       against AWE, tree writer, OpenSTA as a strict xfail)
   * - I8-5
     - ``Spef(path)`` on a missing file raised a bare FileNotFoundError.
     - low
     - A SpefError that names the path, printed by the command in one line.
     - ``tests/test_mpr_spef.py::test_missing_file_is_a_spef_error``,
       ``::test_reduce_command_names_a_missing_file``
   * - I8-6a
     - ``/* ... */`` comments were refused (``unknown header line '/* u1y *32069 _032068_ */'``).
     - medium
     - Block comments on one line and over several, in the header and in a net, read as OpenSTA's
       scanner reads them. The writer's header and ``*CONN`` attributes use the same reading.
     - ``tests/test_mpr_reader_cases.py`` (reader_block_comments)
   * - I8-6b
     - One bad net stopped the whole file.
     - medium
     - ``Spef(path, keep_going=True)`` records each bad net with its file and line in ``refused`` and
       reads on after its ``*END``. Header errors still raise, and the default is strict.
     - ``tests/test_mpr_spef.py::test_keep_going_*``
   * - I8-6c
     - A node with capacitors and no resistor, which OpenSTA accepts, was refused.
     - medium
     - A floating part whose capacitors all go to ground is left out and its capacitance reported as
       seen by no pin. One coupled to another node, and a pin without a resistive path, are refused
       with name and line. MPR, AWE, the ngspice network and the tree writer share the rule (design
       document Net reduction).
     - ``tests/test_mpr_reader_cases.py`` (reader_floating_parts),
       ``tests/test_mpr_awe.py::test_floating_parts_left_out_by_both``, bad_floating (refused at line 36)
   * - I8-7
     - With the full SPEF OpenSTA gave 121.3 ps on a buffer driving four buffers, and with our
       ``*R_NET`` 109.9 ps and zero wire delay.
     - medium
     - The ``*C2_R1_C1`` order matches OpenSTA's reader (c2 on the driver pin); the SPEF standard's text
       was not at hand. OpenSTA 3.1.0 takes a pi to hold the load pins' capacitance, drops a smaller one,
       and keeps an ``*R_NET`` under the rising edge at max only. ``--pin-caps LIBERTY`` folds the pins'
       rising capacitance into the pi, which then agrees with the full SPEF on the rising edge within
       0.1%. The rest stands in ``signoff/pending``.
     - ``tests/test_mpr_opensta.py`` (net_fanout4, both edges, 0.999 and 1.001 of the pins'
       capacitance), ``tests/test_mpr_reduce_command.py::test_pin_caps_fold_the_loads_into_the_r_net``
   * - I8-8
     - The buffers' load index stopped at the template's 0.3 pF, where the shipped sg13g2_buf_2, _8 and
       _16 allow 0.6, 2.4 and 4.8 pF.
     - high
     - Each cell's load index is read from its own shipped delay tables. Each output pin's
       ``max_capacitance`` is the last load that all its tables reach, each input pin's
       ``max_transition`` comes from its own tables, and the library defaults are the least of the
       pins' values. sg13g2_buf_2 at tt_0p60V_m40C missed 2% by 2.38% after three refinement passes,
       so the grid now gains points up to four times.
     - ``tests/test_arcs.py``, ``tests/test_char_flow.py``, ``tests/test_liberty.py`` (limits in both
       orders); ``make lib``; ``signoff run signoff/ci.toml``
   * - I8-9
     - Test gaps: no test of a missing or garbled Liberty or of a header without a needed attribute, of
       a non-finite ``.meas`` value, or of a name-mapped ``*PORTS`` entry; picks of a worst or least
       without unequal values in both orders; the 5% / 2 ps bound untested below the full value;
       ``test_r_net_fall_slew`` asserted nothing. Besides, pytest's default absolute tolerance of 1e-12
       made every ``pytest.approx`` on a value in F or s pass whatever its value.
     - medium
     - Tests added for each case. A Liberty parser error and an unmatched brace name the line of the
       whole file, and ``nan`` or ``inf`` is reported as not finite. Every ``pytest.approx`` on such a
       value now has ``abs=0``, and every test still passes.
     - ``tests/test_liberty.py``, ``tests/test_spice.py``, ``tests/test_delay.py``,
       ``tests/test_mpr_spef.py::test_port_through_the_name_map``,
       ``tests/test_mpr_reduce_command.py::test_worst_difference_pick``,
       ``tests/test_mpr_check.py::test_bound_is_5_percent_or_2_ps``, ``tests/test_mpr_opensta.py``
   * - I8-10
     - Mutants that no test killed: ``tstop`` from the ramp's start, ``quoted()`` quoting ``false``,
       the ``*PORTS`` name left unresolved through the name map.
     - medium
     - A test that kills each.
     - ``tests/test_delay.py::test_deck_stops_a_window_after_the_ramp_ends``,
       ``tests/test_liberty.py::test_liberty_booleans_stay_bare``,
       ``tests/test_mpr_spef.py::test_port_through_the_name_map``
   * - I8-11
     - The review findings stood in two tables in two places.
     - low
     - One table, this document.
     - this document
   * - I8-12
     - ``spef_write.py`` opened with forty lines of derivation.
     - low
     - Short module headers in spef_write.py and realise.py. The derivations and examples are in the
       design document Net reduction (``doc/reduction.rst``).
     - ``doc/reduction.rst``
   * - I8-a
     - Found while mending I8-2: chain cut points were measured against the resistance to the last
       inner node, not the whole chain (y:19 and y:24 of a 40-resistor chain, not y:20 and y:25).
     - low
     - Cuts at equal shares of the whole chain's resistance.
     - ``tests/test_mpr_check.py::test_zero_coupling_keeps_no_terminal``
   * - I8-b
     - Found while mending I8-1: the OpenSTA check of a net coupled to another net of a multi-net file
       failed with Warning 1650 ("net n2 not found").
     - medium
     - The one-net SPEF files given to OpenSTA carry those couplings grounded, as OpenSTA grounds them
       by default (measured).
     - ``tests/test_mpr_reduce_command.py::test_opensta_check_of_a_net_coupled_to_another``,
       ``::test_opensta_grounds_couplings_by_default``
   * - I8-c
     - Found while mending I8-8: pin capacitance moved with the time step. The capacitance deck took
       about seven steps over the input ramp at tt_0p60V_m40C, and sg13g2_dfrbp_1 CLK read 1.9% low
       against a step 20 times finer.
     - medium
     - The step is capped at a hundredth of the ramp, measured within 0.02% of a two-hundredth.
     - ``tests/test_delay.py::test_capacitance_step_resolves_the_ramp``
   * - I8-d
     - Found while mending I8-1: an ``*R_NET`` file of a whole design took nets times file-length time
       (336 s for 500 nets and 58,591 lines), since each net's driving cell was read again from the file.
     - low
     - The cell comes from the reader's ``*CONN`` record. The same file takes 10 s, reduction included.
     - a run of ``reduce -o --form rnet`` on that file
   * - I8-e
     - Found by a probe of the reduction check after the buffers' grids changed: behind sg13g2_buf_16 at
       typ_1p20V_25C the realised net_chain misses at the driver node with a 96.6 ps input (delay
       5.31%, slew 8.12%), while the check's own input, the third transition index of the driver's
       table, moved from 174 ps (0.00%) to 135.3 ps (3.93%) when refinement added a point. Sixteen
       segments instead of eight give 4.75% and 7.63%, and a time step ten times finer changes
       nothing, so neither the segment count nor the step is the cause.
     - high
     - Open. The cause is not found yet. The check's input should not move with refinement either.
     - ``tests/test_mpr_check.py::test_long_chain_driver_node_at_a_faster_input`` (strict xfail)

Threshold, corners and release batch 1
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - I9-1
     - Near threshold the edge rule (a sixth of the fastest edge) gives steps of 0.75 ns, and a
       measure moves with them: at tt_0p30V_125C sg13g2_dfrbp_1's rise_transition of Q read 3.467 ns
       at a 0.77 ns step against 3.404 ns at 0.05 ns (1.8%), and at tt_0p52V_m40C a 0.19 ns step was
       0.30% off. So the edge rule alone is not converged below about 0.6 V.
     - high
     - Where the rule allows more than 0.05 ns, one point is run at caps of 1, 0.2 and 0.05 ns and the
       longest cap that agrees with 0.05 ns within 0.2% or 0.1 ps (a tenth of the refinement bound)
       caps every delay deck of the cell at that corner.
     - ``tests/test_corners.py`` (``agree``, ``pick_step``), ``tests/test_delay.py``; the study
       tables in the release reports and the step column of ``reports/vth.md``
   * - I9-2
     - A swapped device does not show a current of the wrong sign: the nmos model with the pmos
       biasing (and the converse) conducts about 17 mA through its forward-biased drain junction
       from V_GS = 0, with the sign that the biasing expects. The refusal said only that the first
       point exceeded the criterion.
     - low
     - The refusal at the first point now says that the device or its terminals are not the ones
       named; a drain and source exchanged still gives the wrong sign, refused as such.
     - ``tests/test_vth.py::test_swapped_device_refusal_names_the_device``,
       ``::test_drain_bias_of_the_wrong_sign_refused_as_wrong_sign``
   * - I9-3
     - The corner file's name check rounds the supply to 10 mV, so a corner named tt_0p60V_m40C at
       0.601 V would be simulated at a supply its name does not state; a value that is not a number
       escaped as a bare ValueError without the file's name.
     - medium
     - The supply must lie on the 10 mV step of its name; conversion errors name the file; unknown keys
       inside a row are refused too.
     - ``tests/test_corners.py::test_corner_supply_off_its_name_by_a_millivolt_refused``,
       ``::test_corner_file_value_not_a_number_names_the_file``
   * - I9-4
     - The plan gives the drain-induced barrier lowering as 30 to 48 mV between abs(V_DS) = 1.2 V
       and 50 mV. Our sweeps give 63 to 91 mV (``reports/vth.md``). The thresholds at 1.2 V (0.430
       and 0.432 V at -40 C, 0.291 V at 125 C) agree with the plan's 0.43 and 0.29 V.
     - low
     - Not a fault of the corners, which use the 1.2 V figures; the plan's DIBL figure is not
       reproduced here and the report gives ours. How the plan's figure was made is not known.
     - ``reports/vth.md``

   * - I9-5
     - Found by the step study's first CI runs: at tt_0p60V_m40C the edge rule is not converged to the
       study's 0.2%. At sg13g2_dfrbp_1's fastest point (0.262 ns, 1 fF) rise_transition of Q reads
       211.70 ps at the rule's 55.6 ps step, 212.79 at 50 ps, 210.90 at 25 ps, 210.45 at 12.5 ps and
       210.41 at 6.25 ps. A 50 ps cap (clean clone of ``ea04fa0``) moved 86 lines of the CI library,
       at most 1.86%; with the halving the study chose 12.5 ps, about three times the cost of that
       corner's decks, which the CI budget does not hold.
     - medium
     - Measured again in R2-12, which stays open. The study runs at the threshold corners only, and
       tt_0p60V_m40C keeps the edge rule and its library as before. The error this row first gave
       (under 1% at one point) was too small: against the study's library it reaches 3.0% on a
       transition table, and at that point the rule's step is set by the run's window, not by the
       pilot's edge estimate.
     - ``tests/test_char_flow.py::test_step_study_runs_at_the_threshold_corners_only``; the
       measurements above are from the study decks of the two runs named
   * - I9-6
     - Weakness found by reasoning: where the study picks its shortest candidate, nothing shows that
       this step is itself converged, since it is the reference.
     - medium
     - Where no longer cap agrees with the shortest run, the step is halved and run again, at most
       three times; a study with no agreeing pair fails the run.
     - ``tests/test_delay.py::test_step_study_halves_until_a_longer_cap_agrees``,
       ``::test_step_study_that_never_agrees_fails``
   * - I9-7
     - Found in the release sign-off: at tt_0p44V_m40C sg13g2_dfrbp_1's CLK->Q fall at a grid point
       (58.46 ns input, 12.2 fF) is 137.08 ns in our table and 133.69 ns in signoff's own simulation
       (+2.53%). At a grid point both simulate the same netlist, models, corner and ramp, so the
       difference lies in the state before the edge or in the step. The other corners' grid points
       agree within 1.6%.
     - low
     - Found in R2-11: the load on Q_N. Within the 5% bound. The history run that seeds every
       node (0.6 V: 5% on CLK->Q_N against a bare preset) is the first suspect.
     - ``signoff run signoff/release.toml`` (``reports/release.md``)

Timing checks of sg13g2_dfrbp_1
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - I10-1
     - Found in a first run at typ_1p20V_25C: a held output's final value (``find ... at=``, which
       interpolates between time points) lay outside its ``max``/``min`` over the window (which see
       the time points only): 30 uV under the minimum at one removal point, 2.4 mV over the maximum
       where Q was still rising at the window's end. The criterion took it for a garbled deck and
       the run stopped.
     - medium
     - The extremes are measured to the end of the run, so both time points around the final
       value are inside them, and a final value up to a thousandth of the supply outside them is
       taken as interpolation; more is still a garbled deck.
     - ``tests/test_criterion.py::test_a_final_value_just_outside_the_extremes_is_interpolation_and_past_the_slack_a_garbled_deck``,
       ``tests/test_checks.py::test_moving_duts_are_timed_from_their_trigger_and_held_ones_watched_for_runts``
   * - I10-2
     - Found by the tests of ``checks.pwl``: the ramps of one pin were sorted by start, so a pulse
       whose second edge starts no later than its first (a width at or below zero, which a widening
       bracket reaches) ended at the far rail: CLK stuck high passed the high pulse-width check.
     - high
     - Ramps are taken in edge order; where the lines of a narrow pulse cross before the first ramp
       starts, there is no pulse and the pin keeps its level.
     - ``tests/test_checks.py::test_a_pulse_whose_second_ramp_starts_first_is_the_lesser_of_its_lines``
   * - I10-3
     - Found by the same tests: a narrow pulse's peak was written with six digits, which moves its
       second threshold crossing by about 0.02 ps on a 59 ns ramp, so 1 ps of width became 0.974 to
       0.985 ps.
     - low
     - Levels are written with twelve digits.
     - ``tests/test_checks.py::test_narrow_pulse_widths_a_picosecond_apart_cross_a_picosecond_apart_at_the_exact_width``
   * - I10-4
     - Found by the tests of the refinement: the misses of every earlier pass were kept, so from the
       second refinement on a point's bracket came from a coarser cell (63.9 ps where the cell beside
       it missed 18.3 ps): brackets two to four times too wide, the same values at a higher cost.
     - low
     - Each pass's bracket half-widths come from that pass's centres only.
     - ``tests/test_checks.py::test_points_refined_in_every_pass_are_searched_within_miss_width_times_the_miss_beside_them``
   * - I10-5
     - Found by the tests: on the exact push-out or runt limit, ``criterion.judge`` (which compares the
       delay or excursion itself) and the ratio the search steers by could round to opposite sides,
       and the search stopped with an error.
     - low
     - ``criterion.steer`` keeps judge's verdict and moves a ratio that rounds across the limit onto
       its side; a disagreement larger than rounding is still an error.
     - ``tests/test_checks.py::test_steer_agrees_with_judge_on_the_limit``
   * - I10-6
     - Found by the tests of the check command: with two cells at a corner, the corner's verdict and
       its report were the last cell's alone.
     - low
     - One report per corner holds every cell's rows, and the corner holds only where every row does.
     - ``tests/test_check_library.py::test_a_corner_holds_only_where_every_cell_holds``,
       ``::test_the_report_keeps_every_cell``
   * - I10-7
     - Found in release batch 2: at tt_0p60V_m40C hold of D falling rose from 0.07 ns at (D 0.26 ns,
       CLK 0.26 ns) to more than 1.67 ns at (0.26 ns, 7.28 ns). The next point's bracket, predicted
       from its neighbour with the search's 25 ps half-width floor, reached 1.67 ns after three
       widenings and failed at both ends, so the table was left out for a search that never found
       its bracket, not for a measured error.
     - medium
     - The half-width floor is a fortieth of the point's long-offset delay where that is above 25 ps
       (``checks.bracket_floor``), so three widenings reach about 1.6 times the delay. At
       typ_1p20V_25C every long-offset delay is under 1 ns (the largest of its 660 is 0.586 ns), so the floor
       there stays 25 ps and the committed tables are what the new rule gives. tt_0p60V_m40C was
       built again with it (``reports/release.md``): the table now ends on a measured budget,
       67.0 ps, and is left out for that.
     - ``tests/test_checks.py::test_the_bracket_floor_is_the_searchs_until_a_fortieth_of_the_delay_passes_it``,
       ``::test_the_bracket_floor_follows_the_slower_case_in_either_order``;
       ``belowrail:miss:tt_0p60V_m40C:dfrbp_1-hold-fall``

Second review of the landed project
-----------------------------------

The review ran the landed project as a user would: a routed block's OpenRCX SPEF (501 nets), ten SPEF
files from a timing tool's public test suite, a mutation draw over the product code (seed 20261227, 11
of 12 mutants killed), a clean-clone CI run, an audit of the written Liberty with separately written
ngspice decks, and a reading of the package's import graph. Neither the routed block nor the test-suite
files are in the repository, so each case below has a case of our own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R2-1
     - A coupling entry whose far node (``*32082:5``) is missing from ``*NAME_MAP`` refused the whole
       net, where OpenSTA 3.1.0 prints Warning 1645 and adds the capacitance to the net's own node.
     - medium
     - The entry is read grounded at the net's node, with a warning naming the file and line. A
       resistor, a ground capacitor or a ``*CONN`` pin with an unmapped index is still refused, and so
       is a coupling whose known node is not the net's. OpenSTA's reading was taken from its SPEF
       reader's source (``parasitics/SpefReader.cc``) and from runs of ``sta`` on the case: 9.60 fF of
       wire with the couplings grounded, 8.60 fF with them dropped. The OpenSTA check of ``reduce
       --check`` writes such a coupling grounded in the full SPEF it times.
     - ``tests/test_mpr_reader_cases.py::test_unmapped_coupling_is_grounded_with_a_warning``,
       ``::test_reduce_command_warns_and_writes_the_grounded_coupling``,
       ``::test_opensta_grounds_the_unmapped_coupling_as_we_read_it``,
       ``::test_unmapped_name_still_refused_where_no_node_of_the_net_holds_it``,
       ``tests/test_mpr_opensta.py::test_unmapped_coupling_is_timed_grounded_without_warning``;
       ``tests/cases/reader_unmapped_coupling.spef``
   * - R2-2
     - A ``*I`` entry naming a port was refused as "instance pin out1 has no ':'".
     - low
     - The message says that a ``*I`` entry is instance:pin and that a port goes in ``*P``.
     - ``tests/test_mpr_spef.py::test_bad_input_names_file_and_line[port given as *I]``
   * - R2-3
     - An empty or blank SPEF file was refused with ``*D_NET where *SPEF is due``.
     - low
     - The file is named empty, and a file of blank or comment lines says so with their count.
     - ``tests/test_mpr_spef.py::test_empty_file_is_named_empty``,
       ``::test_header_without_nets_is_not_empty``
   * - R2-4
     - The summary line of ``reduce -o`` counted the written nets only, so refused nets went unseen.
     - medium
     - The line counts nets written, kept as they are and refused (by the reader or the writer); the
       exit status stays 1 while any net is refused.
     - ``tests/test_mpr_reduce_command.py::test_summary_counts_written_kept_and_refused_nets``
   * - R2-5
     - A net with no driver printed its header twice and its failure three times.
     - low
     - The header is printed once, and each net and cause gets one ``failed:`` line naming the steps
       it misses. A cause at a line of the file is known by that line, since the reducer and the tree
       writer word the same refusal apart (bad_floating printed two lines before this).
     - ``tests/test_mpr_reduce_command.py::test_net_without_driver_is_named_once``,
       ``::test_a_refusal_at_a_line_worded_apart_by_the_writer_is_one_line``,
       ``::test_failures_of_other_causes_keep_their_lines``
   * - R2-6
     - With ``--pin-caps`` the ``*R_NET`` line kept the wire's total (4 fF on net_fanout4) while its pi
       held 13.8 fF.
     - low
     - The total is taken after the pins are folded in.
     - ``tests/test_mpr_reduce_command.py::test_pin_caps_r_net_total_is_what_the_net_holds``
   * - R2-7
     - ``--form rnet`` wrote ``*R_NET`` without a word of OpenSTA 3.1.0 keeping it for the rising edge at
       max only.
     - medium
     - One warning line whenever an ``*R_NET`` is written, naming ``belowrail:miss:rnet-opensta`` and its
       measured error.
     - ``tests/test_mpr_reduce_command.py::test_r_net_form_warns_of_opensta_once``
   * - R2-8
     - ``reduce --awe`` on the routed block took 6.0 s against 1.23 s without it; the Padé step-time
       slew row took 3.76 of 8.4 s. On the benchmark's 500 routed-like nets it was 4.85 times the plain
       run.
     - medium
     - Step times come from the response itself (closed form for one pole, a bracketed Newton solve
       for two) in place of a 40,001-point grid, and the two-pole fit solves its 2 x 2 system in
       closed form. The R8 order rules are unchanged. The step times equal a dense evaluation within
       1e-11; the grid was off by up to 8.5e-4 of a step time, so printed slews move in their last
       digits. ``--awe`` now takes 1.59 times the plain run (``reports/bench-mpr.md``).
     - ``tests/test_mpr_pade.py::test_step_times_equal_a_dense_evaluation``,
       ``::test_two_pole_fits_give_back_their_four_moments``,
       ``::test_step_levels_outside_zero_to_one_fail``; ``benchmarks/bench_mpr.py --cases routed``
   * - R2-9
     - The tree form kept every node of the routed block: every chain was cut into eight sections at
       existing nodes, so a chain of eight resistors or fewer kept them all (count8 as routed: 390 of
       390 nodes).
     - medium
     - A chain of resistance R and inner capacitance C gets the fewest sections whose own R C is at
       most 1 ps, at most ``--sections`` (7 by default, the fewest with which net_chain's tree holds
       5% or 2 ps in OpenSTA; 6 missed by 5.94%). count8 as routed now keeps 361 of 390 nodes and 262
       of 291 resistors, with every setup and hold slack equal to 0.1 ps. The summary gives the counts
       before and after.
     - ``tests/test_mpr_spef_write.py::test_sections_a_chain_by_its_own_time``,
       ``::test_routed_chain_keeps_no_inner_node``; ``make reduce-check``
   * - R2-10
     - A mutant that cut Q_N from ``run_history``'s node list survived, because every test replaced
       ``run_history``.
     - medium
     - A test runs the real ``run_history`` with a fake pool and checks that both outputs, at opposite
       rails, reach every ``.ic`` card.
     - ``tests/test_delay.py::test_history_levels_hold_both_outputs_at_opposite_rails``
   * - R2-11
     - Design review I9-7: at tt_0p44V_m40C sg13g2_dfrbp_1's CLK->Q fall at a grid point (58.46 ns,
       12.2 fF) reads 137.08 ns against signoff's 133.69 ns (+2.53%); at the three corners that signoff
       simulates, our CLK->Q delays run 0.4 to 2.6% above its figures.
     - low
     - The cause is the load on the other output. Our clock deck leaves Q_N open, and with 12.2 fF on
       Q_N as well it gives 133.57 ns; so loaded, our decks come within 0.15% of signoff at all 12
       CLK->Q delay points it simulates. Neither the state nor the step is the cause: caps of 0.2,
       0.1 and 0.05 ns all give 137.077 ns, a bare preset of the storage nodes gives 131.63 ns, and a
       third deck that clocks the state in and times the edge in one transient gives 137.06 ns. A load
       on Q_N only shortens CLK->Q, so the open output is the slower case and that of an unused Q_N,
       and the tables keep it. The delay falls as D stands longer before the edge (135.70 ns after
       10 us, 133.58 ns after 100 us) while an internal node between two off transistors leaks back;
       the history run's 1.3 us is at the slow end of that.
     - ``tests/test_delay.py::test_clock_deck_loads_only_the_measured_output``; ``signoff run
       signoff/release.toml`` (arcs)
   * - R2-12
     - Design review I9-5: at tt_0p60V_m40C the edge rule is not converged. The CI sample differs from
       a library built with the step study's 12.5 ps cap by up to 3.01% (14.7 ps, Q rise_transition at
       9.035 ns, 1 fF), delays by at most 0.55%. At typ_1p20V_25C Q's transitions read up to 7.9%
       (1.63 ps) above a 0.25 ps step (CLK->Q rise_transition at 2.507 ns, 1 fF). Both are past the
       refinement's 2% or 1 ps and inside signoff's 5% or 2 ps.
     - medium
     - Open, with the measured reason. On two cores the study costs 4,756 core-seconds and 2,455 s
       at tt_0p60V_m40C against 804 and 419 s for the rule, which would take CI to about 57 minutes
       (``reports/ci-budget.md``); the timing checks, whose decks use the same rule, would cost as
       much more in their release batch. At that point the rule's step is set by the run's window,
       not by the pilot's edge estimate, and a sixth of the true fastest edge (35 ps) lies between
       the study's 50 and 25 ps runs, both of which miss its 0.2%, so a better estimate alone would
       not converge it. A fixed 25 ps cap came within 0.21% of the study at 2,319 core-seconds; it is
       not taken, because no study chose it.
     - ``belowrail:miss:edge-rule-step``;
       ``tests/test_char_flow.py::test_step_study_runs_at_the_threshold_corners_only``
   * - R2-13
     - signoff's point between the grid of sg13g2_dfrbp_1's RESET_B->Q fall_transition read 28.92 ps
       in our table at typ_1p20V_25C (407.2 ps, 5.2 fF) against 27.56 and 26.25 ps for the two side
       states (+4.92%, 1.36 ps), and 323.4 ps at tt_0p60V_m40C against 333.3 and 303.1 ps.
     - low
     - Not a miss of the refinement. The point is a centre of our final grid in both axes, where
       each side state's own bilinear value is within 1.4% of its simulation and the table within
       0.7% of the slowest state. The slew table takes a different side state from its delay, which
       signoff's rule allows. The difference is the decks': signoff loads Q_N like Q, and our reset
       deck leaves the other output open. With Q_N loaded and a converged step our deck gives 27.44
       and 26.12 ps, and 332.0 and 302.6 ps, within 0.5% of signoff. At typ_1p20V_25C the edge rule's
       step adds 0.66 ps of the 1.36 ps (R2-12).
     - ``tests/test_delay.py::test_reset_deck_loads_only_the_measured_output``; probe decks of every
       side state at both points, run at ``04f35b9`` (scripts not kept)
   * - R2-14
     - ``char`` ended in a traceback on an unknown corner, a missing library folder or a truncated
       Liberty file; ``python -m belowrail --help`` did not list ``reduce``; ``--jobs 0`` meant every
       processor, and the default counted the machine's processors, not those the process may run on
       (8 ngspice runs on 2 cores under ``taskset -c 0,1``).
     - medium
     - Every corner is looked up before the first run, and the project's errors end ``char`` and
       ``vth`` with one line on stderr and exit status 2. ``reduce`` is listed with its purpose and
       keeps its own parser. ``--jobs`` and ``BELOWRAIL_JOBS`` below 1 are refused, and the default is
       the process's CPU affinity set.
     - ``tests/test_command_line.py``
   * - R2-15
     - Template names said the wrong shape: check tables of 9 x 8 to 7 x 6 points sat under
       ``CONSTRAINT_4x4`` and pulse-width tables of 4 to 32 points under ``mpw_CONSTRAINT_4x4``; the
       delay templates' names matched their shapes but not their variables. The header lacked
       ``default_input_pin_cap``.
     - low
     - Each written template is named by its variables and shape (``input_transition_7_x_output_load_10``,
       ``constrained_transition_9_x_related_transition_8``), declared once, and only where a table
       uses it; its body keeps the shipped variable names. ``default_input_pin_cap`` is carried from
       the shipped header. Every committed library was built again with the new writer.
     - ``tests/test_liberty.py::test_templates_say_the_tables_variables_and_shape``,
       ``::test_the_template_rule_finds_each_fault``, ``::test_default_input_pin_cap_is_the_shipped_headers``,
       ``::test_committed_libraries_keep_the_template_rule``,
       ``tests/test_check_tables.py::test_each_shape_of_check_table_has_its_own_template``
   * - R2-16
     - ``char/checks.py`` imported 19 names from the setup pilot ``char/constraint.py``, which imported
       ``char/flow.py``, which imported ``checks`` inside a function: an import circle, and the
       product's check code rested on a pilot.
     - medium
     - The check constants, the noise-floor variants and the deck pieces are in ``checks.py``, the
       prediction in ``search.py``, ``commit`` in ``provenance.py`` and ``thresholds_of`` in
       ``thresholds.py``; ``flow`` imports ``checks`` at its top. The pilot, its deck and its own tests
       are removed; ``reports/constraint-pilot.md`` names the commit that holds them. The tests of
       what the product kept moved with it, and the long-offset reference gained its own.
     - ``tests/test_import_cycles.py::test_no_module_of_belowrail_is_in_an_import_cycle``,
       ``::test_every_module_imports``
   * - R2-17
     - Code, tests and reports cited work items by their numbers where the reason or a review row
       belongs.
     - low
     - Each citation now states the reason or names the review row; the review table's sections are
       named for their subjects.
     - ``tests/test_citations.py``
   * - R2-18
     - The characteriser had no design note, and its module headers carried the design instead
       (constraint.py 61 lines, checks.py 44, criterion.py 30, search.py 23, series.py 29).
     - low
     - ``doc/characterisation.rst`` gives the decks and side states, the step, the pass criterion, the
       search, refinement and the independent check, each with a worked example from a committed
       report, and where the code differs from the plan. Each module header is one line, and the
       formulas sit in the docstrings of the functions that compute them.
     - ``doc/characterisation.rst``; no unit test

Refinement of check tables at low supply
----------------------------------------

The plan's third review read the low-supply refinement before it was built, computed bilinear cases on
the setup pilot's figures and ran the kit's latch netlist. Rows T1, T2 and T4 are its findings for this
work (T3 belongs to the latch and the scan flip-flop); the other rows were found while building it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - T1
     - To second order a cell's bilinear error is A 4u(1-u) + B 4v(1-v), so its centre sees A + B. On a
       0.60 V cell (D 17.81-35.35 ns, CLK 7.28-17.81 ns) with A = +15 ps along CLK and B = -12 ps along
       D the centre misses by 3 ps and a pair at 8.99 ps holds there, while the CLK edge misses by
       15 ps; the independent check's two diagonal points see 2.8 ps.
     - high
     - Every centre and every edge midpoint is judged by a pair; the independent check adds a point on a
       grid line of one axis, mid-interval in the other.
     - ``tests/test_refinement.py::test_a_centre_that_holds_does_not_hide_an_edge_that_misses``,
       ``tests/test_checks.py::test_the_three_check_points_of_a_table_lie_off_the_grid_in_the_last_intervals_and_on_a_grid_line``
   * - T2
     - A centre that fails while its four edge pairs hold at d has no measured miss to say which axis
       to split (4.35 ps along CLK, 5.03 ps along D, 9.38 ps at the centre against d = 8.99 ps).
     - medium
     - Its edge midpoints are judged again at d / 2: each axis whose edge fails there gets a point, both
       axes where none fails. The split by second differences of grid values is removed.
     - ``tests/test_refinement.py::test_a_centre_failing_with_its_edges_holding_splits_the_axis_whose_edge_fails_at_half_d``,
       ``::test_a_centre_failing_with_every_edge_holding_at_half_d_splits_both_axes``
   * - T4
     - The independent check's cost in CI grows with the cells: about 55 tables a corner after five
       cells, and the 1 ps edge search is about 5 of a point's 7 offsets.
     - high
     - CI judges the pair only (``make check-constraints``); the edge search runs with the release
       check (``make check-constraints-release``, ``--edge``), whose report is committed.
     - ``tests/test_check_library.py::test_in_ci_edges_within_10_ps_of_the_table_hold_with_one_pair_a_point_and_no_other_deck``,
       ``::test_the_release_check_finds_the_edge_of_a_point_that_held_within_1_ps_on_its_passing_side``
   * - C1
     - Pulse-width searches ran pulses whose 50% width was below their own full ramp: triangles that
       never reach the supply. At typ_1p20V_25C the written CLK high pulse was 0.58449 ns at a
       2.2772 ns transition, whose full ramp is 3.80 ns, and the kit medians of the three pulse widths
       were 0.285, 0.245 and 0.296.
     - high
     - A pulse may not be narrower than one full ramp (``checks.least_offset``): ``pwl`` and ``render``
       refuse it, the search never runs below it and returns it where it passes, and a pair or the
       independent check does not run an unsafe side below it.
     - ``tests/test_checks.py::test_a_pulse_just_under_its_full_ramp_is_refused_in_the_deck``,
       ``::test_pulses_at_their_full_ramp_and_1_ps_wider_cross_at_their_widths_and_reach_the_rail``,
       ``tests/test_search.py::test_an_edge_at_or_under_the_least_offset_gives_the_least_offset``,
       ``tests/test_check_library.py::test_a_sweep_down_to_one_full_ramp_stops_there``
   * - C2
     - Our check tables differ from the kit's at its own grid points at typ_1p20V_25C (ours over kit:
       setup of D rising 1.33, hold of D rising 0.84, recovery 1.23, removal 1.15), and no pass rule
       tried (push-out 5, 10, 20 or 40%, capture only) reproduces them.
     - medium
     - The 10% push-out stays; ``doc/check_definition.rst`` gives the definition and the measured
       offset per check type, from ``python -m belowrail char --definition-study``.
     - ``tests/test_definition.py``; ``reports/check-definition-typ_1p20V_25C.md``
   * - C3
     - A table's cap of 13 points per axis said nothing about its cost: at tt_0p60V_m40C the six 2-D
       tables spent 1,651 to 2,529 DUT-transients each and were still left out.
     - medium
     - The cap is ``checks.MAX_JUDGED`` searched values and pairs together (2,000), set so that a
       release batch of one corner stays within the plan's 20 core-hours; a table that would pass it
       is left out with its worst verdict, its grid and its cost.
     - ``tests/test_refinement.py::test_a_table_within_its_cap_is_written``,
       ``::test_a_table_one_past_its_cap_is_left_out_naming_its_worst_verdict``
   * - C4
     - A table left out at the cap named the worst failed verdict over all its passes, which may lie on
       an edge that a later pass turned into grid points: at tt_0p60V_m40C release batch 5 named setup
       of D rising's first-pass miss at (26.581 ns, 35.354 ns) where its last round had judged a 15 x 27
       grid.
     - low
     - The reason names the worst failed verdict of the last round at d, as release batch 6's reports
       and ``signoff/pending`` give it.
     - ``tests/test_refinement.py::test_a_table_left_out_names_the_worst_verdict_of_its_last_round_not_an_earlier_one``
   * - C5
     - RESET_B's low pulse was judged with CLK low only; with CLK high the master holds the 1 and the
       written width left Q high.
     - high
     - Every CLK and D state is a case; the widest is written.
     - ``tests/test_checks.py::test_the_reset_pulse_clears_a_stored_1_in_every_clk_and_d_state``, the
       independent check

Cells beyond sg13g2_dfrbp_1
---------------------------

Found while adding sg13g2_dfrbpq_2 and sg13g2_sdfbbp_1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix or reason
     - covered by
   * - P1
     - ``cells.check_storage`` took any word of the netlist file as a node, so a storage node named only in
       a comment or in another cell passed and its preset did nothing.
     - medium
     - A storage node must be an internal node of the cell's own ``.subckt``.
     - ``tests/test_cell_presets.py::test_a_storage_node_named_only_in_a_comment_or_another_cell_is_refused``
   * - P2
     - The buffer deck wired a port it did not know to a node of the port's own name, so an extra port
       of a netlist floated without an error.
     - low
     - Every deck wires its DUTs by ``delay.port_nodes``, which names a port that the deck does not
       wire or that the netlist lacks.
     - ``tests/test_delay_ports.py::test_a_buffer_port_the_deck_cannot_wire_fails_naming_it``
   * - P3
     - sg13g2_sdfbbp_1's unconditioned CLK arcs and its ``when "SCE"`` arcs run in separate decks with
       their own histories and steps, so a ``when "SCE"`` value can lie above the unconditioned one that
       should bound it: 13 fs at CLK->Q cell_rise, 0.0186 ns, 1 fF, typ_1p20V_25C.
     - low
     - Open, in ``signoff/pending`` (cell-sdfbbp_1): taking the unconditioned table as the larger of the
       two would close it.
     - a run of sg13g2_sdfbbp_1's delay arcs at typ_1p20V_25C, not kept

* ${cell} asynchronous clear of Q, and preset of Q_N where the cell has one, from RESET_B, CLK ${clock}, D ${data}, transition ${transition_ns} ns, load ${load_ff} fF, ${corner}
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vone one 0 {vdd}
vzero zero 0 0
vreset reset_b 0 pwl(0 {vdd} ${t_start} {vdd} ${t_end} 0)

* Each DUT is wired in the port order of the cell's netlist, CLK and D held at this side state's
* levels: Q loaded for clear (q), Q_N loaded for preset (n, which a cell without Q_N lacks), the other
* output open as in clock_to_q.sp. A load on the other output shortens this delay but can lengthen
* its edge (tt_0p60V_m40C, 3.549 ns, 2.4 fF, CLK low: clear fall_transition 319.6 ps with Q_N open,
* 332.0 ps with 2.4 fF on Q_N, cell_fall 7.14 against 7.05 ns); design review R2-13
${duts}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

* ${cell} asynchronous preset of Q and clear of Q_N from SET_B, CLK ${clock}, D ${data}, transition ${transition_ns} ns, load ${load_ff} fF, ${corner}
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vone one 0 {vdd}
vzero zero 0 0
vset set_b 0 pwl(0 {vdd} ${t_start} {vdd} ${t_end} 0)

* Each DUT is wired in the port order of the cell's netlist from a stored 0, RESET_B high, SCE low, CLK
* and D held at this side state's levels and SCD at D's: Q loaded for preset (q), Q_N loaded for clear
* (n), the other output open as in clock_to_q.sp and reset.sp
${duts}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

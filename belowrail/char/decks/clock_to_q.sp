* ${cell} clock to output, transition ${transition_ns} ns, load ${load_ff} fF, ${corner}
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vreset reset_b 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
vclk clk 0 pwl(0 0 ${t_start} 0 ${t_end} {vdd})

* Each DUT is wired in the port order of the cell's netlist and loads the output it measures, the
* other output open: first Q's DUTs (qr, qf), then Q_N's (nr, nf), which a cell without Q_N lacks.
* A load on Q_N shortens CLK->Q (tt_0p44V_m40C, 58.46 ns, 12.2 fF: fall 137.08 ns with Q_N open,
* 133.57 ns with 12.2 fF on Q_N), so open gives the longest delay and is the case of an unused Q_N.
* The edge can lengthen instead (tt_0p60V_m40C, 13.42 ns, 2.4 fF: rise transition 265.7 ps open,
* 274.4 ps with 2.4 fF on Q_N); design review R2-11
${duts}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

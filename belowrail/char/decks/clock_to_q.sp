* ${cell} clock to output, transition ${transition_ns} ns, load ${load_ff} fF, ${corner}
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vreset reset_b 0 {vdd}
vone one 0 {vdd}
vzero zero 0 0
vclk clk 0 pwl(0 0 ${t_start} 0 ${t_end} {vdd})

* output Q loaded, Q_N open. A load on Q_N shortens CLK->Q (tt_0p44V_m40C, 58.46 ns, 12.2 fF: fall
* 137.08 ns with Q_N open, 133.57 ns with 12.2 fF on Q_N), so open gives the longest delay and is
* the case of an unused Q_N. The edge can lengthen instead (tt_0p60V_m40C, 13.42 ns, 2.4 fF: rise
* transition 265.7 ps open, 274.4 ps with 2.4 fF on Q_N); design review R2-11
xqr qr qr_n clk one reset_b vdd vss ${cell}
xqf qf qf_n clk zero reset_b vdd vss ${cell}
cqr qr 0 ${load}
cqf qf 0 ${load}

* output Q_N loaded
xnr nr_q nr clk zero reset_b vdd vss ${cell}
xnf nf_q nf clk one reset_b vdd vss ${cell}
cnr nr 0 ${load}
cnf nf 0 ${load}

${ic}

.tran ${tstep} ${tstop}
.meas tran cell_rise_q trig v(clk) val={${input_rise}*vdd} rise=1 td=${t_settle} targ v(qr) val={${output_rise}*vdd} rise=1 td=${t_settle}
.meas tran rise_transition_q trig v(qr) val={${slew_low}*vdd} rise=1 td=${t_settle} targ v(qr) val={${slew_high}*vdd} rise=1 td=${t_settle}
.meas tran cell_fall_q trig v(clk) val={${input_rise}*vdd} rise=1 td=${t_settle} targ v(qf) val={${output_fall}*vdd} fall=1 td=${t_settle}
.meas tran fall_transition_q trig v(qf) val={${slew_high}*vdd} fall=1 td=${t_settle} targ v(qf) val={${slew_low}*vdd} fall=1 td=${t_settle}
.meas tran cell_rise_qn trig v(clk) val={${input_rise}*vdd} rise=1 td=${t_settle} targ v(nr) val={${output_rise}*vdd} rise=1 td=${t_settle}
.meas tran rise_transition_qn trig v(nr) val={${slew_low}*vdd} rise=1 td=${t_settle} targ v(nr) val={${slew_high}*vdd} rise=1 td=${t_settle}
.meas tran cell_fall_qn trig v(clk) val={${input_rise}*vdd} rise=1 td=${t_settle} targ v(nf) val={${output_fall}*vdd} fall=1 td=${t_settle}
.meas tran fall_transition_qn trig v(nf) val={${slew_high}*vdd} fall=1 td=${t_settle} targ v(nf) val={${slew_low}*vdd} fall=1 td=${t_settle}
.meas tran final_qr find v(qr) at=${t_final}
.meas tran final_qf find v(qf) at=${t_final}
.meas tran final_nr find v(nr) at=${t_final}
.meas tran final_nf find v(nf) at=${t_final}
.end

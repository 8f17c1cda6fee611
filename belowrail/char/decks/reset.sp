* ${cell} asynchronous clear and preset from RESET_B, CLK ${clock}, D ${data}, transition ${transition_ns} ns, load ${load_ff} fF, ${corner}
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vone one 0 {vdd}
vzero zero 0 0
vreset reset_b 0 pwl(0 {vdd} ${t_start} {vdd} ${t_end} 0)

* Q loaded for clear, Q_N loaded for preset, the other output open as in clock_to_q.sp. A load on
* the other output shortens this delay but can lengthen its edge (tt_0p60V_m40C, 3.549 ns, 2.4 fF,
* CLK low: clear fall_transition 319.6 ps with Q_N open, 332.0 ps with 2.4 fF on Q_N, cell_fall
* 7.14 against 7.05 ns); design review R2-13
xq q q_n ${clock} ${data} reset_b vdd vss ${cell}
xn n_q n ${clock} ${data} reset_b vdd vss ${cell}
cq q 0 ${load}
cn n 0 ${load}

${ic}

.tran ${tstep} ${tstop}
.meas tran cell_fall_q trig v(reset_b) val={${input_fall}*vdd} fall=1 td=${t_settle} targ v(q) val={${output_fall}*vdd} fall=1 td=${t_settle}
.meas tran fall_transition_q trig v(q) val={${slew_high}*vdd} fall=1 td=${t_settle} targ v(q) val={${slew_low}*vdd} fall=1 td=${t_settle}
.meas tran cell_rise_qn trig v(reset_b) val={${input_fall}*vdd} fall=1 td=${t_settle} targ v(n) val={${output_rise}*vdd} rise=1 td=${t_settle}
.meas tran rise_transition_qn trig v(n) val={${slew_low}*vdd} rise=1 td=${t_settle} targ v(n) val={${slew_high}*vdd} rise=1 td=${t_settle}
.meas tran final_q find v(q) at=${t_final}
.meas tran final_n find v(n) at=${t_final}
.end

* ${cell} D ${timing_type} CLK, ${table}: D transition ${data_transition_ns} ns, CLK transition ${clock_transition_ns} ns, ${corner}
* offset = t(CLK at ${input_rise} vdd) - t(D at its input threshold); larger is safer. Every DUT sees the
* one clock; each has its own D ramp at its own offset and Q loaded by ${load_ff} fF, Q_N open.
* variant ${variant}: time origin shifted by ${time_shift} s (every source time), step ${step_note}
${header}
.include ${netlist}
${options}

vdd vdd 0 {vdd}
vss vss 0 0
vreset reset_b 0 {vdd}
vclk clk 0 pwl(0 0 ${t_clock_start} 0 ${t_clock_end} {vdd})

${duts}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

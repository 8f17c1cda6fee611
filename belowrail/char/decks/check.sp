* ${cell} ${pin} ${timing_type} ${related_pin}, ${table}: ${pin} transition ${constrained_ns} ns, ${related_pin} transition ${related_ns} ns, ${corner}
* Each DUT has its own CLK, D and RESET_B sources and Q loaded by ${load_ff} fF, Q_N open; the offset of a DUT is
* the time between the threshold crossings of its edges (larger is safer), as in the DUT's comment line.
* variant ${variant}: time origin shifted by ${time_shift} s, step ${step_note}
${header}
.include ${netlist}
${options}

vdd vdd 0 {vdd}
vss vss 0 0

${duts}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

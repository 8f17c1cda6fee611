* ${cell} storage presets held with every input where the flop keeps its state, ${corner}
* Filled by tests/test_cell_presets.py: the hold DUTs start from FlipFlop.preset and must keep Q for
* the whole window; the clock-in DUTs take one real CLK edge from the opposite preset and give the
* cell's delay at this corner, against which the window is judged.
${header}
.include ${netlist}

vdd vdd 0 {vdd}
vss vss 0 0
vone one 0 {vdd}
vzero zero 0 0
vclk clk 0 pwl(0 0 ${t_clock} 0 ${t_clock_end} {vdd})

${instances}

${ic}

.tran ${tstep} ${tstop}
${measures}
.end

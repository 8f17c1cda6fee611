* ${device} V_GS sweep at |V_DS| = ${vds} V, ${temp} C, W = ${w}, L = ${l}
* The drain is held at ${drain} V and the gate swept from 0 to ${gate_end} V in ${gate_step} V steps; source
* and bulk are at 0. wrdata writes V_GS and the current into the drain, I_D = -i(vd).
${header}

vd d 0 ${drain}
vg g 0 0
xm d g 0 0 ${device} w=${w} l=${l} ng=1 m=1

.control
set wr_singlescale
set wr_vecnames
dc vg 0 ${gate_end} ${gate_step}
let id = -vd#branch
wrdata ${data} id
.endc
.end

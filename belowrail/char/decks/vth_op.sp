* ${device} operating point at V_GS = ${vgs} V, V_DS = ${drain} V, ${temp} C, W = ${w}, L = ${l}
* The current into the drain, I_D = -i(vd), is printed as id.
${header}

vd d 0 ${drain}
vg g 0 ${vgs}
xm d g 0 0 ${device} w=${w} l=${l} ng=1 m=1

.control
op
let id = -vd#branch
print id
.endc
.end

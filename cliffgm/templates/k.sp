* K of one input transistor, drawn as its parallel units, at its bias
{{ header }}
vg g 0 {{ vcm }}
vd d 0 {{ vcm }}
is s 0 {{ i0 }}
xm d g s 0 {{ model }} w={{ w }} l={{ l }} nf=1 m={{ units }}
.control
op
let gm = @m.xm.msky130_fd_pr__nfet_01v8[gm]
let id = @m.xm.msky130_fd_pr__nfet_01v8[id]
let k = gm * gm / (4 * id)
let vs = v(s)
echo "gm = $&gm"
echo "id = $&id"
echo "k = $&k"
echo "vs = $&vs"
.endc
.end

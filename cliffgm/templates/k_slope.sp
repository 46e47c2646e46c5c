* K of one input transistor from the slope of sqrt(ID) over VGS
{{ header }}
vg g 0 {{ vcm }}
vd d 0 {{ vcm }}
vs s 0 {{ vs }}
{% for unit in range(units) %}
xm{{ unit }} d g s 0 {{ model }} w={{ w }} l={{ l }} nf=1
{% endfor %}
.control
dc vg {{ vcm - 0.05 }} {{ vcm + 0.05 }} 0.001
let root = sqrt(-i(vd))
let slope = deriv(root)
meas dc vg_bias when i(vd) = -{{ i0 }}
meas dc slope_bias find slope when i(vd) = -{{ i0 }}
let k = slope_bias * slope_bias
echo "k_slope = $&k"
.endc
.end

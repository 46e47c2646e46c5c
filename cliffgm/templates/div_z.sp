* impedance of {{ divider }} between VL and VR at {{ corner }}, It = {{ "%.4g" % it }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 dc {{ vcm }} ac 0.5
vr vr 0 dc {{ vcm }} ac 0.5 180
xdiv vl vr vb it vdd vss {{ divider }}
iit vdd it {{ it }}
.control
op
{% include "probes.sp" %}
ac lin 1 {{ frequency }} {{ frequency }}

* 1 V between VL and VR; the current into VL is the divider's
let z = 1 / real(-i(vl))
echo "z = $&z"
.endc
.end

* VB of the divider of Tin at {{ corner }}, VL - VR = {{ swing }} V, It = {{ "%.4g" % it }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 dc {{ vcm + swing / 2 }} ac 1
vr vr 0 dc {{ vcm - swing / 2 }} ac 1
{% include "bias.sp" %}
vout1p out1p 0 {{ vcm }}
vout1n out1n 0 {{ vcm }}
xtin vl vr vb out1p out1n vbp vbp vdd vss gmcell_1out
xdiv vl vr vb it vdd vss {{ divider }}
iit vdd it {{ it }}
.control
op
let vb_error = v(vb) - {{ vcm }}
echo "vb_error = $&vb_error"
{% include "probes.sp" %}

* the common mode of VL and VR, as VB follows it at the tone frequency
ac lin 1 {{ tone }} {{ tone }}
let vb_follow = mag(v(vb))
echo "vb_follow = $&vb_follow"
.endc
.end

* gmcell_1out with its divider, {{ "%g" % (swing * 1e3) }} mVpp differential at {{ "%g" % tone }} Hz, {{ corner }}
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 dc {{ vcm }} sin({{ vcm }} {{ swing / 4 }} {{ tone }})
vr vr 0 dc {{ vcm }} sin({{ vcm }} {{ -swing / 4 }} {{ tone }})
{% include "bias.sp" %}
vout1p out1p 0 {{ vcm }}
vout1n out1n 0 {{ vcm }}
xdut vl vr vb out1p out1n vbp vbp vdd vss gmcell_1out
xdiv vl vr vb it vdd vss {{ divider }}
iit vdd it {{ it }}
.control
tran {{ step }} {{ stop }} 0 {{ step }}

* M1 draws from OUT1N, so the output current rises with VL - VR
let iout = i(vout1n) - i(vout1p)
linearize iout
wrdata {{ data }} iout
.endc
.end

* common-mode loop of node {{ node }} at {{ corner }}, broken at the gate line by double injection
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhold hold 0 {{ vcm }}
vcm vcm 0 {{ vcm }}
{% include "bias.sp" %}
{% for name, cell, nets in instances %}
x{{ name }} {{ nets | join(" ") }} {{ cell }}
{% endfor %}
{% for wire in held %}
v{{ wire }} {{ wire }} 0 {{ vcm }}
{% endfor %}
{% for wire in ("np", "nn") %}
c{{ wire }} {{ wire }} 0 {{ capacitance }}
iw{{ wire }} 0 {{ wire }} dc 0 ac 0
{% endfor %}
xdiv np nn vbdiv it vdd vss {{ divider }}
iit vdd it {{ it }}
xcm np nn vcm cma itc vdd vss cmfb
iitc vdd itc {{ ipin }}
vz cmt cma dc 0 ac 1
iz 0 cmt dc 0 ac 0
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

.control
op
let offset = (v(np) + v(nn)) / 2 - {{ vcm }}
let vb_offset = v(vbdiv) - {{ vcm }}
echo "cm_offset = $&offset"
echo "vb_offset = $&vb_offset"
let cm_line = v(cma)
echo "cm_line = $&cm_line"
{% for label, instance, model in probes %}
echo "{{ label }}.vds = $&@m.{{ instance }}.m{{ model }}[vds]"
echo "{{ label }}.vdsat = $&@m.{{ instance }}.m{{ model }}[vdsat]"
echo "{{ label }}.id = $&@m.{{ instance }}.m{{ model }}[id]"
{% endfor %}

* loop gain: voltage and current injection at the gate line
ac dec 50 {{ fstart }} {{ fstop }}
let tv = -v(cma) / v(cmt)
alter vz ac = 0
alter iz ac = 1
ac dec 50 {{ fstart }} {{ fstop }}
let ti = i(vz) / (1 - i(vz))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = abs(t)
let phase = 180 / pi * cph(t)
let gain0 = mag[0]
let real0 = real(t[0])
meas ac ugf when mag = 1 fall = 1
meas ac phase_ugf find phase at = ugf
let pm = 180 + phase_ugf
echo "dc_gain = $&gain0"
echo "dc_real = $&real0"
echo "phase_margin = $&pm"

* stages of the closed loop, from a common-mode current into both wires
alter iz ac = 0
alter iwnp ac = 1
alter iwnn ac = 1
ac dec 50 {{ fstart }} {{ fstop }}
let wire = (v(np) + v(nn)) / 2
let pair = abs(v(xcm.d2) / wire)
let mirror = abs(v(xcm.d3) / v(xcm.d2))
let line = abs(v(cma) / v(xcm.d3))
{% for stage in stages %}
let corner_{{ stage }} = {{ stage }}[0] / sqrt(2)
meas ac pole_{{ stage }} when {{ stage }} = $&corner_{{ stage }} fall = 1
{% endfor %}
.endc
.end

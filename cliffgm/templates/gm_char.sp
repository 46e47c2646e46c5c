* {{ cell }} transconductance and output conductance at {{ corner }}
{{ header }}
.include "{{ netlist }}"
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 dc {{ vcm }} ac 0.5 0
vr vr 0 dc {{ vcm }} ac 0.5 180
vb vb 0 {{ vcm }}
{% for port in outputs %}
v{{ port }} {{ port }} 0 dc {{ vcm }} ac 0
{% endfor %}
{% include "bias.sp" %}
{% for line in cmlines %}
vg{{ line }} {{ line }} vbp 0
{% endfor %}
xdut {{ ports }} {{ cell }}
.control
op
{% for device, model in gds %}
echo "{{ device }}.gds = $&@m.xdut.{{ device }}.m{{ model }}[gds]"
{% endfor %}

* differential input of 1 V, outputs held at vcm
ac lin 1 {{ frequency }} {{ frequency }}
{% for pair in pairs %}
let gm{{ pair }} = real(i(vout{{ pair }}p) - i(vout{{ pair }}n))
echo "gm{{ pair }} = $&gm{{ pair }}"
{% endfor %}
alter @vl[acmag] = 0
alter @vr[acmag] = 0

* 1 V on one output wire at a time
{% for port in outputs %}
alter @v{{ port }}[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let g_{{ port }} = -real(i(v{{ port }}))
echo "g_{{ port }} = $&g_{{ port }}"
alter @v{{ port }}[acmag] = 0
{% endfor %}
.endc
.end

* trim range of node {{ node }} at {{ corner }}: the sense of the amplifier driven below, at and above VCM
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
vnp np 0 {{ vcm }}
vnn nn 0 {{ vcm }}
xdiv np nn vbdiv it vdd vss {{ divider }}
iit vdd it {{ it }}
vsense sense 0 {{ vcm }}
xcm sense sense vcm cmt itc vdd vss cmfb
iitc vdd itc {{ ipin }}
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

.control
{% for label, value in senses %}
alter vsense dc = {{ value }}
op
let push = i(vnp)
echo "{{ label }}.push_p = $&push"
let push = i(vnn)
echo "{{ label }}.push_n = $&push"
{% endfor %}
.endc
.end

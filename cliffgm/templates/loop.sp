* {{ cell }} M3-M4 loop gain at {{ corner }}, broken at the gate of M4 by double injection
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 {{ vcm }}
vr vr 0 {{ vcm }}
vb vb 0 {{ vcm }}
{% for port in outputs %}
v{{ port }} {{ port }} 0 {{ vcm }}
{% endfor %}
{% include "bias.sp" %}
{% for line in cmlines %}
vg{{ line }} {{ line }} vbp 0
{% endfor %}
xdut {{ ports }} x xg {{ cell }}_loop
{% include "double_injection.sp" %}

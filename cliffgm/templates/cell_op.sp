* {{ cell }} operating point at {{ corner }}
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
xdut {{ ports }} {{ cell }}
.control
op
{% for device, model in probes %}
echo "{{ device }}.vds = $&@m.xdut.x{{ device }}_0.m{{ model }}[vds]"
echo "{{ device }}.vdsat = $&@m.xdut.x{{ device }}_0.m{{ model }}[vdsat]"
echo "{{ device }}.id = $&@m.xdut.x{{ device }}_0.m{{ model }}[id]"
echo "{{ device }}.gm = $&@m.xdut.x{{ device }}_0.m{{ model }}[gm]"
echo "{{ device }}.gmbs = $&@m.xdut.x{{ device }}_0.m{{ model }}[gmbs]"
echo "{{ device }}.gds = $&@m.xdut.x{{ device }}_0.m{{ model }}[gds]"
echo "{{ device }}.cgg = $&@m.xdut.x{{ device }}_0.m{{ model }}[cgg]"
echo "{{ device }}.cdd = $&@m.xdut.x{{ device }}_0.m{{ model }}[cdd]"
{% endfor %}
let vx = v(xdut.x)
let vs = v(xdut.vs)
let idd = -i(vdd)
echo "x = $&vx"
echo "vs = $&vs"
echo "idd = $&idd"
.endc
.end

* transconductors of the filter nodes with their dividers at {{ corner }}, I0 = {{ "%.4g" % i0 }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhold hold 0 {{ vcm }}
{% include "bias.sp" %}
{% for name, cell, nets, divider, divider_nets, it, averager_nets in instances %}
x{{ name }} {{ nets | join(" ") }} {{ cell }}
xdiv_{{ name }} {{ divider_nets | join(" ") }} {{ divider }}
iit_{{ name }} vdd {{ name }}_it {{ it }}
{% if averager_nets %}
xavg_{{ name }} {{ averager_nets | join(" ") }} vbdiv
{% endif %}
{% endfor %}
{% for wire in held %}
v{{ wire }} {{ wire }} 0 {{ vcm }}
{% endfor %}
{% if nodesets %}
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

{% endif %}
.control
op
{% for name, cell, nets, divider, divider_nets, it, averager_nets in instances %}
let vb_{{ name }} = v({{ name }}_vb) - {{ vcm }}
echo "{{ name }}.vb_error = $&vb_{{ name }}"
{% for device in probes %}
echo "{{ name }}.{{ device }}.id = $&@m.x{{ name }}.x{{ device }}_0.m{{ model }}[id]"
echo "{{ name }}.{{ device }}.gm = $&@m.x{{ name }}.x{{ device }}_0.m{{ model }}[gm]"
{% endfor %}
{% endfor %}
.endc
.end

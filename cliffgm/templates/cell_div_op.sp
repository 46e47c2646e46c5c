* transconductors of the filter nodes with their dividers at {{ corner }}, I0 = {{ "%.4g" % i0 }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhold hold 0 {{ vcm }}
{% if bias_nets %}
{% include "bias_cell.sp" %}
{% else %}
{% include "bias.sp" %}
{% endif %}
{% if frequencies %}
vinp inp 0 dc {{ vcm }} ac 0.5
vinn inn 0 dc {{ vcm }} ac 0.5 180
{% endif %}
{% for name, cell, nets, divider, divider_nets, it, averager_nets in instances %}
x{{ name }} {{ nets | join(" ") }} {{ cell }}
xdiv_{{ name }} {{ divider_nets | join(" ") }} {{ divider }}
{% if not bias_nets %}
iit_{{ name }} vdd {{ name }}_it {{ it }}
{% endif %}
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
{% for label, frequency in frequencies %}

* transconductance of every output pair, outputs held, at point {{ label }}
ac lin 1 {{ frequency }} {{ frequency }}
let fpoint = {{ frequency }}
echo "at.{{ label }} = $&fpoint"
{% for name, pair, plus, minus in pairs %}
let gre = real(i(v{{ plus }}) - i(v{{ minus }}))
let gim = imag(i(v{{ plus }}) - i(v{{ minus }}))
echo "{{ name }}.pair{{ pair }}.re.{{ label }} = $&gre"
echo "{{ name }}.pair{{ pair }}.im.{{ label }} = $&gim"
{% endfor %}
{% endfor %}
.endc
.end

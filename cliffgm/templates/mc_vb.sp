* VB of {{ cell }} at {{ corner }}, {{ variant }}{% if seed is not none %}, seed {{ seed }}{% endif %}

{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vl vl 0 {{ vcm }}
vr vr 0 {{ vcm }}
iit vdd it {{ it }}
{% if divider %}
* the node's NIC divider, free of mismatch, sets the IT line of the averager's tails
xnic {{ divider_nets | join(" ") }} {{ divider }}
{% endif %}
xdut {{ nets | join(" ") }} {{ cell }}
.nodeset v(vb)={{ vcm }}{% if divider %} v(vbnic)={{ vcm }}{% endif %}

.control
op
let vb_error = v(vb) - {{ vcm }}
echo "vb_error = $&vb_error"
{% for label, instance, model in thresholds %}
echo "{{ label }}.vth = $&@m.xdut.{{ instance }}.m{{ model }}[vth]"
{% endfor %}
.endc
.end

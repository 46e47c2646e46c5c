{% for label, instance, model in probes %}
echo "{{ label }}.vds = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[vds]"
echo "{{ label }}.vdsat = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[vdsat]"
echo "{{ label }}.id = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[id]"
echo "{{ label }}.gm = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[gm]"
echo "{{ label }}.gds = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[gds]"
echo "{{ label }}.gmbs = $&@m.{{ prefix }}.{{ instance }}.m{{ model }}[gmbs]"
{% endfor %}

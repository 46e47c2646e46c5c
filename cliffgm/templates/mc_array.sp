* thresholds of the M1, M2 and M3 array of {{ cell }} at {{ corner }}{% if seed is not none %}, seed {{ seed }}{% endif %}

{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
* VBP from a PMOS diode of src units, free of mismatch, fed with I0
{% for unit in range(src_units) %}
xref{{ unit }} vbp vbp vdd vdd {{ pmodel }} w={{ src_w }} l={{ src_l }} nf=1 mult={{ ideal }}
{% endfor %}
iref vbp 0 {{ i0 }}
* the inputs and VB at VCM, the outputs held there
vin in 0 {{ vcm }}
xdut {{ nets | join(" ") }} {{ cell }}
{% for wire in held %}
v{{ wire }} {{ wire }} 0 {{ vcm }}
{% endfor %}
.nodeset v(xdut.vs)={{ "%.4f" % vs }} v(xdut.x)={{ "%.4f" % x }}
.control
op
{% for label, instance in units %}
echo "{{ label }}.vth = $&@m.xdut.{{ instance }}.m{{ model }}[vth]"
{% endfor %}
.endc
.end

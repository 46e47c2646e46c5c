* I0 outputs of the bias cell at {{ corner }}{% if seed is not none %}, seed {{ seed }}{% endif %}

{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
iref vdd ibias {{ i0 }}
xbias {{ nets | join(" ") }} bias
* every sourced output into the NMOS diode of its load cell, free of mismatch, through a sense source
{% for pin, load in loads %}
v{{ pin }} {{ pin }}_s {{ pin }} 0
{% for unit in range(load.units) %}
xl{{ pin }}_{{ unit }} {{ pin }} {{ pin }} vss vss {{ nmodel }} w={{ load.w }} l={{ load.l }} nf=1 mult={{ ideal }}
{% endfor %}
{% endfor %}
* the I0 source MS of every transconductor, copied from its cell, its drain held at X
{% for name, cell, x in sources %}
xms_{{ name }} x_{{ name }} vbp vdd ms_{{ cell }}
vx_{{ name }} x_{{ name }} 0 {{ x }}
{% endfor %}
.control
op
{% for name, cell, x in sources %}
let i_{{ name }} = i(vx_{{ name }})
echo "{{ name }}.current = $&i_{{ name }}"
{% endfor %}
{% for pin, _ in loads %}
let c_{{ pin }} = i(v{{ pin }})
echo "{{ pin }}.current = $&c_{{ pin }}"
{% endfor %}
.endc
.end

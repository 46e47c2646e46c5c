* bias cell loaded as in the filter at {{ corner }}, I0 = {{ "%.4g" % i0 }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
iref vdd ibias {{ i0 }}
xbias ibias vbp {% for pin, _ in loads %}{{ pin }}_s {% endfor %}vdd vss bias
* every sourced output into the NMOS diode of its load cell, through a sense source
{% for pin, load in loads %}
v{{ pin }} {{ pin }}_s {{ pin }} 0
{% for unit in range(load.units) %}
xl{{ pin }}_{{ unit }} {{ pin }} {{ pin }} vss vss {{ nmodel }} w={{ load.w }} l={{ load.l }} nf=1
{% endfor %}
{% endfor %}
* stand-in for the I0 source MS of one transconductor, its drain held at X
{% for unit in range(src_units) %}
xms{{ unit }} x vbp vdd vdd {{ pmodel }} w={{ src_w }} l={{ src_l }} nf=1
{% endfor %}
vx x 0 {{ x }}
.control
op
let ivbp = i(vx)
echo "vbp.current = $&ivbp"
let vvbp = v(vbp)
echo "vbp.v = $&vvbp"
{% for pin, _ in loads %}
let c_{{ pin }} = i(v{{ pin }})
echo "{{ pin }}.current = $&c_{{ pin }}"
let p_{{ pin }} = v({{ pin }})
echo "{{ pin }}.v = $&p_{{ pin }}"
{% endfor %}
{% include "probes.sp" %}
.endc
.end

* ideal gm-C ladder from a connection table and a capacitor table, fully differential
{% for name, positive, negative, control_p, control_n, value in transconductors %}
g{{ name }} {{ positive }} {{ negative }} {{ control_p }} {{ control_n }} {{ "%.9e" % value }}
{% endfor %}
{% for name, first, second, value in capacitors %}
c{{ name }} {{ first }} {{ second }} {{ "%.9e" % value }}
{% endfor %}
* a path to ground for the DC operating point, 1e7 times the termination resistance
{% for wire in wires %}
rdc{{ wire }} {{ wire }} 0 {{ "%.6e" % leak }}
{% endfor %}
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
.control
{% for sweep in sweeps %}
ac {{ sweep }}
let gain = db(v({{ output }}p) - v({{ output }}n))
wrdata {{ data }} gain
{% if loop.first %}
set appendwrite
{% endif %}
{% endfor %}
.endc
.end

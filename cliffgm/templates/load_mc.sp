* mismatch of one output load, fixed and trim parts, over {{ samples }} copies at {{ corner }}
{{ header }}
vdd vdd 0 {{ vdd }}
vtrim trim 0 {{ trim_gate }}
{% include "bias.sp" %}
{% for copy in range(samples) %}
vout{{ copy }} out{{ copy }} 0 {{ vcm }}
{% for unit in range(fixed_units) %}
xf{{ copy }}_{{ unit }} out{{ copy }} vbp vdd vdd {{ pmodel }} w={{ fixed_w }} l={{ fixed_l }} nf=1
{% endfor %}
{% for unit in range(trim_units) %}
xt{{ copy }}_{{ unit }} out{{ copy }} trim vdd vdd {{ pmodel }} w={{ trim_w }} l={{ trim_l }} nf=1
{% endfor %}
{% endfor %}
.control
op
{% for copy in range(samples) %}
let load = i(vout{{ copy }})
echo "load{{ copy }} = $&load"
{% endfor %}
.endc
.end

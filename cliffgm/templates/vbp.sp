* VBP of the I0 reference alone at {{ corner }}
.include "{{ header }}"
vdd vdd 0 {{ vdd }}
{% include "bias.sp" %}
.control
op
let vbp_v = v(vbp)
echo "vbp = $&vbp_v"
.endc
.end

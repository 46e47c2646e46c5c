* one {{ model }} unit, {{ w }} x {{ l }} um, at {{ corner }}
{{ header }}
vdd vdd 0 {{ vdd }}
{% if pfet %}
vg g 0 {{ vdd - bias }}
xunit g g vdd vdd {{ model }} w={{ w }} l={{ l }} nf=1
{% else %}
vg g 0 {{ bias }}
xunit g g 0 0 {{ model }} w={{ w }} l={{ l }} nf=1
{% endif %}
.control
op
let id = abs(i(vg))
echo "id = $&id"
.endc
.end

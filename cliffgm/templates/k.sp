* K of one input transistor, drawn as its parallel units, at its bias
{{ header }}
vg g 0 {{ vcm }}
vd d 0 {{ vcm }}
is s 0 {{ i0 }}
{% for unit in range(units) %}
xm{{ unit }} d g s 0 {{ model }} w={{ w }} l={{ l }} nf=1
{% endfor %}
.control
op
let gm = {% for unit in range(units) %}{{ " + " if not loop.first }}@m.xm{{ unit }}.m{{ model }}[gm]{% endfor %}

let id = {% for unit in range(units) %}{{ " + " if not loop.first }}@m.xm{{ unit }}.m{{ model }}[id]{% endfor %}

let k = gm * gm / (4 * id)
let vs = v(s)
echo "gm = $&gm"
echo "id = $&id"
echo "k = $&k"
echo "vs = $&vs"
.endc
.end

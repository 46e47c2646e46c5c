* one divider transistor of {{ units }} stacks of {{ stack }} units, {{ w }} x {{ l }} um, at {{ corner }}, ID = {{ "%.4g" % current }} A
{{ header }}
vg g 0 dc {{ vcm }} ac 1
vd d 0 {{ vcm }}
isource s 0 {{ current }}

* the source is held in .ac, so gm is the drain current per volt of VGS
chold s 0 1
{% for parallel in range(units) %}
{% for step in range(stack) %}
xm{{ parallel }}_{{ step }} {{ "d" if step == 0 else "n%d_%d" % (parallel, step) }} g {{ "s" if step == stack - 1 else "n%d_%d" % (parallel, step + 1) }} 0 {{ model }} w={{ w }} l={{ l }} nf=1
{% endfor %}
{% endfor %}
.control
op
{% for step in range(stack) %}
echo "u{{ step }}.gm = $&@m.xm0_{{ step }}.m{{ model }}[gm]"
echo "u{{ step }}.gds = $&@m.xm0_{{ step }}.m{{ model }}[gds]"
echo "u{{ step }}.gmbs = $&@m.xm0_{{ step }}.m{{ model }}[gmbs]"
echo "u{{ step }}.id = $&@m.xm0_{{ step }}.m{{ model }}[id]"
{% endfor %}
let vs = v(s)
echo "vs = $&vs"
ac lin 1 1 1
let gm = real(-i(vd))
echo "gm = $&gm"
.endc
.end

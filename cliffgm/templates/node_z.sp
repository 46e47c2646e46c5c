* node {{ node }} with {{ divider }} at {{ corner }}, It = {{ "%.4g" % it }} A
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhold hold 0 {{ vcm }}
{% if bias_nets %}
{% include "bias_cell.sp" %}
{% else %}
{% include "bias.sp" %}
{% endif %}
vnp np 0 dc {{ vcm }} ac {{ drive }}
vnn nn 0 dc {{ vcm }} ac {{ drive }} 180
{% for name, cell, nets in instances %}
x{{ name }} {{ nets | join(" ") }} {{ cell }}
{% endfor %}
{% for wire in held %}
v{{ wire }} {{ wire }} 0 {{ vcm }}
{% endfor %}
{% if load %}
cloadp np 0 {{ load }}
cloadn nn 0 {{ load }}
{% endif %}
* stand-in for the common-mode feedback: the trim gates of the node balance the wires' DC current
bcm cmnode 0 v = v(vbp) + {{ servo }} * (i(vnp) + i(vnn))
xdiv np nn vbdiv it vdd vss {{ divider }}
{% if not bias_nets %}
iit vdd it {{ it }}
{% endif %}
{% for net, current in feeds %}
i{{ net }} vdd {{ net }} {{ current }}
{% endfor %}
{% if nodesets %}
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

{% endif %}
.control
op
let vb_error = v(vbdiv) - {{ vcm }}
echo "vb_error = $&vb_error"
let imbalance = i(vnp) + i(vnn)
echo "imbalance = $&imbalance"
let servo = v(cmnode)
echo "servo = $&servo"
{% include "probes.sp" %}

* conductance of each wire in the half circuit, from a differential drive
ac lin 1 {{ frequency }} {{ frequency }}
let gp = -real(i(vnp)) / {{ drive }}
let gn = real(i(vnn)) / {{ drive }}
echo "g_p = $&gp"
echo "g_n = $&gn"
{% if band_edge %}

* capacitance of each wire in the half circuit at the band edge
ac lin 1 {{ band_edge }} {{ band_edge }}
let cp = -imag(i(vnp)) / ({{ drive }} * 2 * pi * {{ band_edge }})
let cn = imag(i(vnn)) / ({{ drive }} * 2 * pi * {{ band_edge }})
let gpe = -real(i(vnp)) / {{ drive }}
let gne = real(i(vnn)) / {{ drive }}
echo "c_p = $&cp"
echo "c_n = $&cn"
echo "g_p_edge = $&gpe"
echo "g_n_edge = $&gne"
{% endif %}
{% if grid %}

* admittance of each wire in the half circuit over one linear sweep that holds every point of the list, because
* every .ac run repeats the operating point
ac lin {{ grid.count }} {{ grid.start }} {{ grid.stop }}
let cps = -imag(i(vnp)) / ({{ drive }} * 2 * pi * real(frequency))
let cns = imag(i(vnn)) / ({{ drive }} * 2 * pi * real(frequency))
let gps = -real(i(vnp)) / {{ drive }}
let gns = real(i(vnn)) / {{ drive }}
{% for index in grid.indices %}
let fpoint = real(frequency[{{ index }}])
let cp = cps[{{ index }}]
let cn = cns[{{ index }}]
let gp = gps[{{ index }}]
let gn = gns[{{ index }}]
echo "at.{{ loop.index0 }} = $&fpoint"
echo "c_p.{{ loop.index0 }} = $&cp"
echo "c_n.{{ loop.index0 }} = $&cn"
echo "g_p.{{ loop.index0 }} = $&gp"
echo "g_n.{{ loop.index0 }} = $&gn"
{% endfor %}
{% endif %}
.endc
.end

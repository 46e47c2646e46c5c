* lpf3 ac bench at {{ corner }}: IBIAS = {{ "%.6g" % i0 }} A, differential drive of 1 V about VCM = {{ vcm }} V
.include "{{ header }}"
.include "{{ netlist }}"
vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
* the bias reference flows into IBIAS from outside the supply, so the supply row adds it to the VDD current
ibias 0 ibias {{ i0 }}
vinp inp 0 dc {{ vcm }} ac 0.5
vinn inn 0 dc {{ vcm }} ac 0.5 180
* the output load of the specification on each wire
cloadp outp 0 {{ load }}
cloadn outn 0 {{ load }}
xdut inp inn outp outn vcm ibias vdd vss lpf3
{% if nodesets %}
* node sets on the top cell's nets; without them the operating point can settle on a false state
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

{% endif %}
* the operating point is the one that the first ac analysis solves, kept as the plot op1
.option keepopinfo
.control
set appendwrite
set wr_singlescale
ac dec {{ decade_points }} {{ start }} {{ stop }}
{% for label, net in wires %}
let w_{{ label }} = op1.v({{ net }})
echo "op.{{ label }} = $&w_{{ label }}"
{% endfor %}
let idd = -op1.i(vdd)
echo "op.idd = $&idd"
let gain = db(v(outp) - v(outn))
wrdata {{ data }} gain
ac lin {{ edge_points }} {{ edge_start }} {{ edge_stop }}
let gain = db(v(outp) - v(outn))
wrdata {{ data }} gain
.endc
.end

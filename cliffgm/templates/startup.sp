* lpf3 startup bench at {{ corner }}: VDD, IBIAS, VCM, INP and INN ramp from 0 in {{ "%g" % ramp }} s to {{ vdd }} V, {{ "%.6g" % i0 }} A and {{ vcm }} V
.include "{{ header }}"
.include "{{ netlist }}"
vdd vdd 0 dc {{ vdd }} pwl(0 0 {{ "%g" % ramp }} {{ vdd }})
vss vss 0 0
vcm vcm 0 dc {{ vcm }} pwl(0 0 {{ "%g" % ramp }} {{ vcm }})
* the bias reference flows into IBIAS from outside the supply
ibias 0 ibias dc {{ i0 }} pwl(0 0 {{ "%g" % ramp }} {{ i0 }})
vinp inp 0 dc {{ vcm }} pwl(0 0 {{ "%g" % ramp }} {{ vcm }})
vinn inn 0 dc {{ vcm }} pwl(0 0 {{ "%g" % ramp }} {{ vcm }})
cloadp outp 0 {{ load }}
cloadn outn 0 {{ load }}
xdut inp inn outp outn vcm ibias vdd vss lpf3
* node sets on the top cell's nets for the operating point at full supply
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

* with uic, ngspice starts a net that has a node set from that value, so every such net is also given 0 V here.
* The operating point of op ignores .ic.
.ic {% for net in nodesets %}v({{ net }})=0 {% endfor %}

.control
* final values, from the dc values of the sources
op
{% for label, net in wires %}
let w_{{ label }} = v({{ net }})
echo "op.{{ label }} = $&w_{{ label }}"
{% endfor %}

* power-up from a zero state
tran {{ "%g" % maxstep }} {{ "%g" % stop }} 0 {{ "%g" % maxstep }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} {% for _, net in wires %}v({{ net }}) {% endfor %}

.endc
.end

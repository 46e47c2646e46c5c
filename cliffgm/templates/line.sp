* lpf3 line bench at {{ corner }}: IBIAS = {{ "%.6g" % i0 }} A, gain at {{ "%g" % frequency }} Hz with VDD at {% for supply in supplies %}{{ supply }} {% endfor %}V
.include "{{ header }}"
.include "{{ netlist }}"
vdd vdd 0 {{ supplies[0] }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias 0 ibias {{ i0 }}
vinp inp 0 dc {{ vcm }} ac 0.5
vinn inn 0 dc {{ vcm }} ac 0.5 180
cloadp outp 0 {{ load }}
cloadn outn 0 {{ load }}
xdut inp inn outp outn vcm ibias vdd vss lpf3
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

* the operating point at each supply is the one that its ac analysis solves, kept as the plots op1, op2 and so on
.option keepopinfo
.control
{% for supply in supplies %}
{% set index = loop.index0 %}
* VDD = {{ supply }} V
alter vdd dc = {{ supply }}
ac lin 1 {{ "%g" % frequency }} {{ "%g" % frequency }}
{% for label, net in wires %}
let w_{{ label }} = op{{ index + 1 }}.v({{ net }})
echo "op{{ index }}.{{ label }} = $&w_{{ label }}"
{% endfor %}
let gain = db(v(outp) - v(outn))
echo "gain{{ index }} = $&gain"

{% endfor %}
.endc
.end

* common-mode step of {{ kind }} on lpf3 at {{ corner }}: {{ "%g" % (step * 1e3) }} mV at {{ "%g" % start }} s, rise {{ "%g" % rise }} s
{{ header }}
.include "{{ netlist }}"
vdd vdd 0 dc {{ vdd }} pwl(0 {{ vdd }} {{ start }} {{ vdd }} {{ start + rise }} {{ vdd + supply_step }})
vss vss 0 0
vcm vcm 0 {{ vcm }}
vinp inp 0 dc {{ vcm }} pwl(0 {{ vcm }} {{ start }} {{ vcm }} {{ start + rise }} {{ vcm + input_step }})
vinn inn 0 dc {{ vcm }} pwl(0 {{ vcm }} {{ start }} {{ vcm }} {{ start + rise }} {{ vcm + input_step }})
ibias 0 ibias {{ i0 }}
cloadp outp 0 {{ load }}
cloadn outn 0 {{ load }}
xlpf3 inp inn outp outn vcm ibias vdd vss lpf3
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.6f" % value }} {% endfor %}

.control
* operating points before and after the step, from the dc values of the stepped sources
{% for label, vdd_value, input_value in points %}
alter vdd dc = {{ vdd_value }}
alter vinp dc = {{ input_value }}
alter vinn dc = {{ input_value }}
op
{% for name, net in nodes %}
let point = v({{ net }})
echo "{{ label }}.{{ name }} = $&point"
{% endfor %}
{% endfor %}
alter vdd dc = {{ vdd }}
alter vinp dc = {{ vcm }}
alter vinn dc = {{ vcm }}

* the transient starts from the operating point of the waveforms at time zero, which is the one before the step
tran {{ "%g" % maxstep }} {{ "%g" % stop }} 0 {{ "%g" % maxstep }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} {% for name, net in nodes %}v({{ net }}) {% endfor %}

.endc
.end

* lpf3 {{ kind }} bench at {{ corner }}: IBIAS = {{ "%.6g" % i0 }} A, {{ tones }} about VCM = {{ vcm }} V
.include "{{ header }}"
.include "{{ netlist }}"
vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias 0 ibias {{ i0 }}
* each tone drives INP and INN in opposite phase, each with a quarter of its differential peak-to-peak amplitude
vinp inp {{ "inp1" if sources|length > 1 else 0 }} dc {{ vcm }} sin({{ vcm }} {{ "%.6g" % (sources[0][1] / 4) }} {{ "%.6g" % sources[0][0] }})
vinn inn {{ "inn1" if sources|length > 1 else 0 }} dc {{ vcm }} sin({{ vcm }} {{ "%.6g" % (-sources[0][1] / 4) }} {{ "%.6g" % sources[0][0] }})
{% if sources|length > 1 %}
vinp1 inp1 0 sin(0 {{ "%.6g" % (sources[1][1] / 4) }} {{ "%.6g" % sources[1][0] }})
vinn1 inn1 0 sin(0 {{ "%.6g" % (-sources[1][1] / 4) }} {{ "%.6g" % sources[1][0] }})
{% endif %}
cloadp outp 0 {{ load }}
cloadn outn 0 {{ load }}
xdut inp inn outp outn vcm ibias vdd vss lpf3
.nodeset {% for net, value in nodesets.items() %}v({{ net }})={{ "%.4f" % value }} {% endfor %}

.control
* the operating point is the transient's first point, which saves a second solution on an extracted netlist
tran {{ "%g" % step }} {{ "%g" % stop }} 0 {{ "%g" % step }}
{% for label, net in wires %}
let w_{{ label }} = v({{ net }})[0]
echo "op.{{ label }} = $&w_{{ label }}"
{% endfor %}
let vd = v(outp) - v(outn)
{% for label, net in wires %}
meas tran m_{{ label }} avg v({{ net }}) from={{ "%g" % window[0] }} to={{ "%g" % window[1] }}
echo "mean.{{ label }} = $&m_{{ label }}"
{% endfor %}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} vd
{% if fourier %}
set nfreqs={{ harmonics + 1 }}
fourier {{ "%g" % sources[0][0] }} vd
{% endif %}
.endc
.end

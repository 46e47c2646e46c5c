* averager of node {{ node }} at {{ corner }}: VB of the cell against a common-mode drive of its wires
{{ header }}
{{ netlist }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
{% include "bias.sp" %}
* both wires move together, so VB must follow them one to one
vnp np 0 dc {{ vcm }} ac 1
vnn nn 0 dc {{ vcm }} ac 1
* the NIC divider of the node, whose diode MTD sets the IT line of the averager's tails
iit vdd it {{ it }}
xdiv np nn vbdiv it vdd vss {{ divider }}
xavg np nn vb it vdd vss vbdiv
* the transconductor whose M3 the averager drives, its outputs held at VCM
xcell np nn vb o1p o1n o2p o2n vbp vbp vbp vdd vss gmcell_2out
{% for wire in ("o1p", "o1n", "o2p", "o2n") %}
v{{ wire }} {{ wire }} 0 {{ vcm }}
{% endfor %}
.nodeset v(vb)={{ vcm }} v(vbdiv)={{ vcm }} v(xcell.vs)={{ "%.4f" % vs }} v(xcell.x)={{ "%.4f" % x }}
.control
op
let vb_error = v(vb) - {{ vcm }}
echo "vb_error = $&vb_error"
{% include "probes.sp" %}
ac dec 50 1k 1g
meas ac pole when vdb(vb)=-3.0103 fall=1
meas ac low find vdb(vb) at=1k
.endc
.end

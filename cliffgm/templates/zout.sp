* output resistance of gmcell_2out pair 1 with nicdiv and with actdiv at {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"
vdd vdd 0 {{ vdd }}
vss vss 0 0
vhold hold 0 {{ vcm }}
{% include "bias.sp" %}
vcma2 cma2 vbp 0
vcmb2 cmb2 vbp 0

* stand-ins for the common-mode feedback: the trim gates of each measured pair balance its wires' DC current
* the outputs are not clamped, because a clamp stalls the operating point for minutes; a servo at its rail shows
* as a DC current left on the wires instead, which the bench bounds
bcma1 cma1 0 v = v(vbp) + {{ servo }} * (i(vap) + i(van))
bcmb1 cmb1 0 v = v(vbp) + {{ servo }} * (i(vbp_) + i(vbn_))
initnic vdd itnic {{ it }}
itact vdd itact {{ it }}
vap outa1p 0 dc {{ vcm }} ac 0.5
van outa1n 0 dc {{ vcm }} ac 0.5 180
vbp_ outb1p 0 dc {{ vcm }} ac 0.5
vbn_ outb1n 0 dc {{ vcm }} ac 0.5 180
va2p outa2p 0 {{ vcm }}
va2n outa2n 0 {{ vcm }}
vb2p outb2p 0 {{ vcm }}
vb2n outb2n 0 {{ vcm }}
xdut hold hold hold cma1 cma2 cmb1 cmb2 vbp itnic itact vbnic vbact outa1p outa1n outa2p outa2n outb1p outb1n outb2p outb2n vdd vss routpair
* the operating point starts from VBP of the reference alone; without it Newton and gmin stepping fail on the
* extracted fixture, and at ss_cold source stepping too
.nodeset v(vbp)={{ vbp }} v(cma1)={{ vbp }} v(cmb1)={{ vbp }} v(vbnic)={{ vcm }} v(vbact)={{ vcm }}
.control
op
let vb_nic = v(vbnic) - {{ vcm }}
let vb_nic_mv = vb_nic * 1000
echo "vb_nic_mv = $&vb_nic_mv"

* DC current that each servo leaves on its measured pair's wires
let imbalance_nic_na = (i(vap) + i(van)) * 1e9
let imbalance_act_na = (i(vbp_) + i(vbn_)) * 1e9
echo "imbalance_nic_na = $&imbalance_nic_na"
echo "imbalance_act_na = $&imbalance_act_na"
ac lin 1 {{ frequency }} {{ frequency }}

* wire conductance in the half circuit; the resistance of the pair is 2 / g
let gnic = -real(i(vap)) / 0.5
let gact = -real(i(vbp_)) / 0.5
let rnic = 2 / gnic / 1e6
let ract = 2 / gact / 1e6
let ratio = gact / gnic
echo "rout_nic_mohm = $&rnic"
echo "rout_act_mohm = $&ract"
echo "rout_ratio = $&ratio"
.endc
.end

* a small extracted filter written here for the wiring reader: nodes 1 and 3 bridged, node L alone
.subckt lpf3 INP INN OUTP OUTN VCM IBIAS VDD VSS
X0 N1P VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Rw0 N1P n1p__label1xt2 12.5
Rw1 VSS VSS__label3xn4 0.5
Rw2 VSS__label3xn4 VSS__label3xn5 0.5
Cw0 N1P VSS 100f
Cw1 n1p__label1xt2 VSS__label3xn4 0.02p
Cw2 N1N VSS 110e-15
Cw3 N1P N1N 10f
Cw4 N1P OUTP 5f
Cw5 N1N OUTN 7f
Cw6 OUTP VSS 200f
Cw7 OUTN VSS 180f
Cw8 OUTP OUTN 20f
Cw9 NLP VSS 150f
Cw10 NLN VSS 150f
Cw11 NLP NLN 3f
Cw12 N1P n1p__label1xt2 50f
.ends lpf3

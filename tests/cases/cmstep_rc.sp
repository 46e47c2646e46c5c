* single-pole stand-in for the common-mode step: an RC of time constant {{ tau }} s inside an instance named as lpf3's
.subckt pole in
r1 in n1p {{ resistance }}
c1 n1p 0 {{ tau / resistance }}
.ends pole
vin in 0 pwl(0 {{ before }} {{ start }} {{ before }} {{ start + rise }} {{ after }})
xlpf3 in pole

.control
tran {{ maxstep }} {{ stop }} 0 {{ maxstep }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} v(xlpf3.n1p)
.endc
.end

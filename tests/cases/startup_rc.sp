* first-order stand-in for the startup bench: OUTP charges from 0 V through an RC of time constant {{ tau }} s, OUTN sits at the final value
vsupply supply 0 {{ final }}
r1 supply outp {{ resistance }}
c1 outp 0 {{ tau / resistance }}
voutn outn 0 {{ final }}

.control
tran {{ maxstep }} {{ stop }} 0 {{ maxstep }} uic
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} v(outp) v(outn)
.endc
.end

* nicdiv, written by cliffgm.netlist from the sizing
.subckt nicdiv VL VR VB IT VDD VSS
XMA1_0 VR VL SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMA1_1 VR VL SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMA2_0 VB VB SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMA2_1 VB VB SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMB1_0 VL VR SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMB1_1 VL VR SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMB2_0 VB VB SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMB2_1 VB VB SB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMR1_0 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMR1_1 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMR2_0 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMR2_1 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1
XMTA_0 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTA_1 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTB_0 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTB_1 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTR_0 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTR_1 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTD_0 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMTD_1 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
XMPF_0 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1
XMPF_1 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1
XMPD_0 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1
XMPD_1 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1
.ends nicdiv

* vbdiv, written by cliffgm.netlist from the sizing
.subckt vbdiv VL VR VB IT VDD VSS
XMA1_0 VDD VL SA VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMA1_1 VDD VL SA VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMA2_0 VB VB SA VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMA2_1 VB VB SA VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMB1_0 VDD VR SB VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMB1_1 VDD VR SB VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMB2_0 VB VB SB VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMB2_1 VB VB SB VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMR1_0 VDD VB SR VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMR1_1 VDD VB SR VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMR2_0 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMR2_1 GP VB SR VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_0 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_1 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_2 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_3 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_4 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_5 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_6 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_7 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_8 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_9 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_10 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_11 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_12 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_13 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_14 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTA_15 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_0 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_1 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_2 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_3 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_4 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_5 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_6 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_7 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_8 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_9 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_10 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_11 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_12 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_13 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_14 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTB_15 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_0 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_1 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_2 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_3 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_4 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_5 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_6 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_7 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_8 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_9 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_10 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_11 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_12 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_13 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_14 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMTR_15 SR IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
XMPF_0 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_1 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_2 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_3 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_4 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_5 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_6 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_7 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_8 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_9 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_10 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_11 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_12 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_13 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_14 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPF_15 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_0 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_1 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_3 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_4 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_5 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_6 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
XMPD_7 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1
.ends vbdiv

* indiv, written by cliffgm.netlist from the sizing
.subckt indiv VL VR VB IT VDD VSS
XMA1_0 GP VL MA1_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_1 MA1_0_1 VL MA1_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_2 MA1_0_2 VL MA1_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_3 MA1_0_3 VL MA1_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_4 MA1_0_4 VL MA1_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_5 MA1_0_5 VL SA VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_6 GP VL MA1_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_7 MA1_1_1 VL MA1_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_8 MA1_1_2 VL MA1_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_9 MA1_1_3 VL MA1_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_10 MA1_1_4 VL MA1_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA1_11 MA1_1_5 VL SA VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_0 VB VB MA2_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_1 MA2_0_1 VB MA2_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_2 MA2_0_2 VB MA2_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_3 MA2_0_3 VB MA2_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_4 MA2_0_4 VB MA2_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_5 MA2_0_5 VB SA VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_6 VB VB MA2_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_7 MA2_1_1 VB MA2_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_8 MA2_1_2 VB MA2_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_9 MA2_1_3 VB MA2_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_10 MA2_1_4 VB MA2_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMA2_11 MA2_1_5 VB SA VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_0 GP VR MB1_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_1 MB1_0_1 VR MB1_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_2 MB1_0_2 VR MB1_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_3 MB1_0_3 VR MB1_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_4 MB1_0_4 VR MB1_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_5 MB1_0_5 VR SB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_6 GP VR MB1_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_7 MB1_1_1 VR MB1_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_8 MB1_1_2 VR MB1_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_9 MB1_1_3 VR MB1_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_10 MB1_1_4 VR MB1_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB1_11 MB1_1_5 VR SB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_0 VB VB MB2_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_1 MB2_0_1 VB MB2_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_2 MB2_0_2 VB MB2_0_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_3 MB2_0_3 VB MB2_0_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_4 MB2_0_4 VB MB2_0_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_5 MB2_0_5 VB SB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_6 VB VB MB2_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_7 MB2_1_1 VB MB2_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_8 MB2_1_2 VB MB2_1_3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_9 MB2_1_3 VB MB2_1_4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_10 MB2_1_4 VB MB2_1_5 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2_11 MB2_1_5 VB SB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=7.7 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMTA_0 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA_1 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA_2 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA_3 SA IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB_0 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB_1 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB_2 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB_3 SB IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD_0 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD_1 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD_2 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD_3 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPF_0 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_1 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_2 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_3 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_4 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_5 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_6 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_7 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_8 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_9 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_10 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_11 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_12 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_13 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_14 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_15 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_16 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_17 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_18 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_19 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_20 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_21 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_22 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_23 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_24 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_25 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_26 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_27 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_28 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_29 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_30 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPF_31 VB GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_0 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_1 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_2 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_3 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_4 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_5 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_6 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_7 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_8 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_9 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_10 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_11 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_12 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_13 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_14 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_15 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_16 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_17 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_18 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_19 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_20 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_21 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_22 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_23 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_24 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_25 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_26 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_27 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_28 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_29 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_30 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPD_31 GP GP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends indiv

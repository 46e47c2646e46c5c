* gmcell_2out, written by cliffgm.netlist from the sizing
.subckt gmcell_2out VL VR VB OUT1P OUT1N OUT2P OUT2N CM1 CM2 VBP VDD VSS
XM1A_0 OUT1N VL VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM1A_1 OUT1N VL VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM2A_0 OUT1P VR VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM2A_1 OUT1P VR VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM1B_0 OUT2N VL VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM1B_1 OUT2N VL VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM2B_0 OUT2P VR VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM2B_1 OUT2P VR VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM3_0 X VB VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM3_1 X VB VS VSS sky130_fd_pr__nfet_01v8 w=2.28 l=5 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14
XM4_0 VS X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_1 VS X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_2 VS X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_3 VS X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_4 VS X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS_0 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS_1 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS_2 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS_3 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMF1P_0 OUT1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1P_1 OUT1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1P_2 OUT1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1P_3 OUT1P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMT1P_0 OUT1P CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1P_1 OUT1P CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1P_2 OUT1P CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1P_3 OUT1P CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMF1N_0 OUT1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1N_1 OUT1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1N_2 OUT1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF1N_3 OUT1N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMT1N_0 OUT1N CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1N_1 OUT1N CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1N_2 OUT1N CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1N_3 OUT1N CM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMF2P_0 OUT2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2P_1 OUT2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2P_2 OUT2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2P_3 OUT2P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMT2P_0 OUT2P CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2P_1 OUT2P CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2P_2 OUT2P CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2P_3 OUT2P CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMF2N_0 OUT2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2N_1 OUT2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2N_2 OUT2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMF2N_3 OUT2N VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=4 nf=1 ad=3.132 as=3.132 pd=22.18 ps=22.18
XMT2N_0 OUT2N CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2N_1 OUT2N CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2N_2 OUT2N CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2N_3 OUT2N CM2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gmcell_2out

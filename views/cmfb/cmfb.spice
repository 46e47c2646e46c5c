* cmfb, written by cliffgm.netlist from the sizing
.subckt cmfb VP VN VCM CM IT VDD VSS
XMD_0 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=4 nf=1
XMD_1 IT IT VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=4 nf=1
XMTP_0 SP IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMTP_1 SP IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMTN_0 SN IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMTN_1 SN IT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMIP_0 D1 VP SP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMIP_1 D1 VP SP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMRP_0 D2 VCM SP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMRP_1 D2 VCM SP VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMIN_0 D1 VN SN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMIN_1 D1 VN SN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMRN_0 D2 VCM SN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMRN_1 D2 VCM SN VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMPA_0 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPA_1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPA_2 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPA_3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPB_0 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPB_1 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPB_2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPB_3 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPO_0 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPO_1 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPO_2 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMPO_3 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1
XMFD_0 D3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMFD_1 D3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMFO_0 CM D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMFO_1 CM D3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
XMPC_0 CM CM VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1
XMPC_1 CM CM VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1
XMPC_2 CM CM VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1
XMPC_3 CM CM VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1
.ends cmfb

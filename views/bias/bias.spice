* bias, written by cliffgm.netlist from the sizing
.subckt bias IBIAS VBP ITIN IT1 ITL IT3 ICM1 ICML ICM3 VDD VSS
XMNR_0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNR_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNR_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNR_3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNV_0 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNV_1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNV_2 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNV_3 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNL_0 VPL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNL_1 VPL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMNL_2 VPL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1
XMPV_0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1
XMPV_1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1
XMPV_2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1
XMPV_3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4 nf=1
XMPL_0 VPL VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMPL_1 VPL VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMPL_2 VPL VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMPL_3 VPL VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_0 ITIN VPL MITIN_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_1 MITIN_0_1 VPL MITIN_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_2 MITIN_0_2 VPL MITIN_0_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_3 MITIN_0_3 VPL MITIN_0_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_4 MITIN_0_4 VPL MITIN_0_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_5 MITIN_0_5 VPL MITIN_0_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_6 MITIN_0_6 VPL MITIN_0_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_7 MITIN_0_7 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_8 ITIN VPL MITIN_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_9 MITIN_1_1 VPL MITIN_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_10 MITIN_1_2 VPL MITIN_1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_11 MITIN_1_3 VPL MITIN_1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_12 MITIN_1_4 VPL MITIN_1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_13 MITIN_1_5 VPL MITIN_1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_14 MITIN_1_6 VPL MITIN_1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITIN_15 MITIN_1_7 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_0 IT1 VPL MIT1_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_1 MIT1_0_1 VPL MIT1_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_2 MIT1_0_2 VPL MIT1_0_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_3 MIT1_0_3 VPL MIT1_0_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_4 MIT1_0_4 VPL MIT1_0_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_5 MIT1_0_5 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_6 IT1 VPL MIT1_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_7 MIT1_1_1 VPL MIT1_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_8 MIT1_1_2 VPL MIT1_1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_9 MIT1_1_3 VPL MIT1_1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_10 MIT1_1_4 VPL MIT1_1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT1_11 MIT1_1_5 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_0 ITL VPL MITL_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_1 MITL_0_1 VPL MITL_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_2 MITL_0_2 VPL MITL_0_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_3 MITL_0_3 VPL MITL_0_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_4 MITL_0_4 VPL MITL_0_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_5 MITL_0_5 VPL MITL_0_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_6 MITL_0_6 VPL MITL_0_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_7 MITL_0_7 VPL MITL_0_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_8 MITL_0_8 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_9 ITL VPL MITL_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_10 MITL_1_1 VPL MITL_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_11 MITL_1_2 VPL MITL_1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_12 MITL_1_3 VPL MITL_1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_13 MITL_1_4 VPL MITL_1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_14 MITL_1_5 VPL MITL_1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_15 MITL_1_6 VPL MITL_1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_16 MITL_1_7 VPL MITL_1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMITL_17 MITL_1_8 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_0 IT3 VPL MIT3_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_1 MIT3_0_1 VPL MIT3_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_2 MIT3_0_2 VPL MIT3_0_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_3 MIT3_0_3 VPL MIT3_0_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_4 MIT3_0_4 VPL MIT3_0_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_5 MIT3_0_5 VPL MIT3_0_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_6 MIT3_0_6 VPL MIT3_0_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_7 MIT3_0_7 VPL MIT3_0_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_8 MIT3_0_8 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_9 IT3 VPL MIT3_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_10 MIT3_1_1 VPL MIT3_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_11 MIT3_1_2 VPL MIT3_1_3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_12 MIT3_1_3 VPL MIT3_1_4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_13 MIT3_1_4 VPL MIT3_1_5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_14 MIT3_1_5 VPL MIT3_1_6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_15 MIT3_1_6 VPL MIT3_1_7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_16 MIT3_1_7 VPL MIT3_1_8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMIT3_17 MIT3_1_8 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_0 ICM1 VPL MICM1_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_1 MICM1_0_1 VPL MICM1_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_2 MICM1_0_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_3 ICM1 VPL MICM1_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_4 MICM1_1_1 VPL MICM1_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM1_5 MICM1_1_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_0 ICML VPL MICML_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_1 MICML_0_1 VPL MICML_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_2 MICML_0_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_3 ICML VPL MICML_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_4 MICML_1_1 VPL MICML_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICML_5 MICML_1_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_0 ICM3 VPL MICM3_0_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_1 MICM3_0_1 VPL MICM3_0_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_2 MICM3_0_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_3 ICM3 VPL MICM3_1_1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_4 MICM3_1_1 VPL MICM3_1_2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
XMICM3_5 MICM3_1_2 VPL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1
.ends bias

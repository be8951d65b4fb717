* resistor comparison: the gate bias resistor drawn 5 um long
.subckt eisel_core VDD VSS IN OUT
X0 OUT xamp_gate IN VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 IN net_12_305_40_5 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
X2 net_12_305_40_5 VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.52
X3 OUT xamp_gate VSS sky130_fd_pr__res_high_po_0p35 l=35
X4 VDD xamp_gate VSS sky130_fd_pr__res_high_po_5p73 l=2.8
X5 xamp_gate VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.8
X6 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.93
X7 VDD OUT VSS sky130_fd_pr__res_high_po_1p41 l=3.2
X8 xamp_gate VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 xamp_gate VSS 1.2f
C1 net_12_305_40_5 VSS 0.3f
.ends eisel_core

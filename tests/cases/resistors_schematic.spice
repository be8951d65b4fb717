* resistor comparison: the schematic
.subckt eisel_core VDD VSS IN OUT
xamp VDD VSS IN OUT amp
XRLOAD OUT VDD VSS sky130_fd_pr__res_high_po_1p41 L=3.2 mult=1 m=1
.ends

.subckt amp VDD VSS IN OUT
XMN1 OUT gate IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XRT1 rt_mid IN VSS sky130_fd_pr__res_high_po_2p85 L=7.52 mult=1 m=1
XRT2 VSS rt_mid VSS sky130_fd_pr__res_high_po_2p85
+ L=7.52 mult=1 m=1
XRB gate OUT VSS sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XRLN1 gate VDD VSS sky130_fd_pr__res_high_po_5p73 L=2.8 mult=1 m=1
XRLN2 gate VDD VSS sky130_fd_pr__res_high_po_5p73 L=2.8 mult=1 m=1
XC1 gate VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=FB}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=RFIN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SHORT0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SHORT1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=SHORT2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SHORT3}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CFB model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=FB}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=bank}
T {W L 70.56: 10 pF DC block between OUTN's level and RFIN} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=RBASE L=13.52 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l3 lab=bank}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l4 lab=tap0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 lab=VSS}
T {L 13.52: 0.7 RF less the four closed switches of code 0} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RSEG0 L=3.621 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l6 lab=tap0}
C {devices/lab_pin.sym} 0 30 0 1 {name=l7 lab=tap1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=VSS}
T {L 3.621: 0.15 RF plus what the closed switch leaves across it} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSHORT0 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=tap0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=SHORT0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=tap1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
T {W 20: about 60 ohm on at 0.45 V, kept small for the capacitance at RFIN} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 300 0 0 {name=RSEG1 L=3.621 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l13 lab=tap1}
C {devices/lab_pin.sym} 0 330 0 1 {name=l14 lab=tap2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l15 lab=VSS}
T {L 3.621: 0.15 RF plus what the closed switch leaves across it} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSHORT1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l16 lab=tap1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l17 lab=SHORT1}
C {devices/lab_pin.sym} 320 330 0 1 {name=l18 lab=tap2}
C {devices/lab_pin.sym} 320 300 0 1 {name=l19 lab=VSS}
T {W 20: about 60 ohm on at 0.45 V, kept small for the capacitance at RFIN} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 600 0 0 {name=RSEG2 L=3.621 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l20 lab=tap2}
C {devices/lab_pin.sym} 0 630 0 1 {name=l21 lab=tap3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=VSS}
T {L 3.621: 0.15 RF plus what the closed switch leaves across it} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MSHORT2 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l23 lab=tap2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l24 lab=SHORT2}
C {devices/lab_pin.sym} 320 630 0 1 {name=l25 lab=tap3}
C {devices/lab_pin.sym} 320 600 0 1 {name=l26 lab=VSS}
T {W 20: about 60 ohm on at 0.45 V, kept small for the capacitance at RFIN} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 900 0 0 {name=RSEG3 L=3.621 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l27 lab=tap3}
C {devices/lab_pin.sym} 0 930 0 1 {name=l28 lab=RFIN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l29 lab=VSS}
T {L 3.621: 0.15 RF plus what the closed switch leaves across it} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MSHORT3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l30 lab=tap3}
C {devices/lab_pin.sym} 280 900 0 0 {name=l31 lab=SHORT3}
C {devices/lab_pin.sym} 320 930 0 1 {name=l32 lab=RFIN}
C {devices/lab_pin.sym} 320 900 0 1 {name=l33 lab=VSS}
T {W 20: about 60 ohm on at 0.45 V, kept small for the capacitance at RFIN} 360 840 0 0 0.2 0.2 {}

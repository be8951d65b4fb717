v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {QUARTER-WIDTH COPY OF LNA_CORE: NO CAPACITORS, RB1 RB2 RB3 SHORTED, RLN DROPPED WITH CLN} 0 -420 0 0 0.4 0.4 {}
T {BRANCH N} 0 -360 0 0 0.4 0.4 {}
T {BRANCH P} 1600 -360 0 0 0.4 0.4 {}
T {BIAS NETWORK} 0 840 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=RFIN_S}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=OUTP_S}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=OUTN_S}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=N1_S}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=P1_S}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VBP_S}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=VBG_S}
C {devices/opin.sym} -400 -30 0 0 {name=p10 lab=VCN_S}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=VCP_S}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=VR_S}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 lab=P1_S}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP_S}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=VDD}
T {18 x 5 um: quarter of MP1} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1C L=0.15 W=90 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 lab=OUTN_S}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=VCP_S}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 lab=P1_S}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 lab=VDD}
T {quarter of MP1C} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1C L=0.15 W=72 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l9 lab=OUTN_S}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VCN_S}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 lab=N1_S}
C {devices/lab_pin.sym} 20 400 2 0 {name=l12 lab=VSS}
T {quarter of MN1C} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1 L=0.15 W=72 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l13 lab=N1_S}
C {devices/lab_pin.sym} -20 700 0 0 {name=l14 lab=OUTN_S}
C {devices/lab_pin.sym} 20 730 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 700 2 0 {name=l16 lab=VSS}
T {quarter of MN1, gate on OUTN_S as RB1 is shorted} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN2 L=0.15 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l17 lab=OUTP_S}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l18 lab=VBG_S}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l19 lab=RFIN_S}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l20 lab=VSS}
T {6 x 1 um: quarter of MN2} 1660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -400 0 0 {name=RP L=45.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 2 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1600 -370 2 0 {name=l22 lab=OUTP_S}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l23 lab=VSS}
T {10.6k: 4 x RP} 1640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 300 0 0 {name=RT L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l24 lab=RFIN_S}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l26 lab=VSS}
T {4k: 4 x RT} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPB L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l28 lab=VBP_S}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l30 lab=VDD}
T {quarter of MPB} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPBC L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l31 lab=VBP_S}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l32 lab=VCP_S}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l34 lab=VDD}
T {quarter of MPBC} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPN L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 2 0 {name=l35 lab=VCN_S}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l36 lab=VBP_S}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 420 1000 2 0 {name=l38 lab=VDD}
T {quarter of MPN} 460 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MND L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 2 0 {name=l39 lab=VCN_S}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l40 lab=VCN_S}
C {devices/lab_pin.sym} 420 1330 2 0 {name=l41 lab=yn}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l42 lab=VSS}
T {quarter of MND} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1600 0 0 {name=RN L=40.48 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 2 0 {name=l43 lab=yn}
C {devices/lab_pin.sym} 400 1630 2 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l45 lab=VSS}
T {9.6k: 4 x RN} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPD L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 2 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l47 lab=xp}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 820 1000 2 0 {name=l49 lab=VDD}
T {quarter of MPD} 860 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1300 0 0 {name=RC L=92.58 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 2 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 800 1330 2 0 {name=l51 lab=VCP_S}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l52 lab=VSS}
T {21.6k: 4 x RC} 840 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1600 0 0 {name=RCS L=19.64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l53 lab=VCP_S}
C {devices/lab_pin.sym} 800 1630 2 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l55 lab=VSS}
T {4.8k: 4 x RCS} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPG L=0.15 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 2 0 {name=l56 lab=VBG_S}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l57 lab=VBP_S}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 1000 2 0 {name=l59 lab=VDD}
T {quarter of MPG} 1260 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 2 0 {name=l60 lab=VBG_S}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l61 lab=VBG_S}
C {devices/lab_pin.sym} 1220 1330 2 0 {name=l62 lab=VR_S}
C {devices/lab_pin.sym} 1220 1300 2 0 {name=l63 lab=VSS}
T {quarter of MNB} 1260 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 1600 0 0 {name=RBIAS1 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 2 0 {name=l64 lab=VR_S}
C {devices/lab_pin.sym} 1200 1630 2 0 {name=l65 lab=rbias1}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l66 lab=VSS}
T {RBIAS: six sensor RT units, 24k} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 1600 0 0 {name=RBIAS2 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1570 2 0 {name=l67 lab=rbias1}
C {devices/lab_pin.sym} 1300 1630 2 0 {name=l68 lab=rbias2}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l69 lab=VSS}
T {RT unit} 1340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 1600 0 0 {name=RBIAS3 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1570 2 0 {name=l70 lab=rbias2}
C {devices/lab_pin.sym} 1400 1630 2 0 {name=l71 lab=rbias3}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l72 lab=VSS}
T {RT unit} 1440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 1600 0 0 {name=RBIAS4 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1570 2 0 {name=l73 lab=rbias3}
C {devices/lab_pin.sym} 1500 1630 2 0 {name=l74 lab=rbias4}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l75 lab=VSS}
T {RT unit} 1540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1600 0 0 {name=RBIAS5 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1570 2 0 {name=l76 lab=rbias4}
C {devices/lab_pin.sym} 1600 1630 2 0 {name=l77 lab=rbias5}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l78 lab=VSS}
T {RT unit} 1640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 1600 0 0 {name=RBIAS6 L=33.83 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1570 2 0 {name=l79 lab=rbias5}
C {devices/lab_pin.sym} 1700 1630 2 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1680 1600 0 0 {name=l81 lab=VSS}
T {RT unit} 1740 1550 0 0 0.2 0.2 {}

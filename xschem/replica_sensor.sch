v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COPY OF LNA_CORE AT THE CORE'S FINGER WIDTH AND LENGTH: NO CAPACITORS, RB1 RB2 RB3 SHORTED, RLN DROPPED WITH CLN} 0 -420 0 0 0.4 0.4 {}
T {BRANCH N: A QUARTER} 0 -360 0 0 0.4 0.4 {}
T {BRANCH P: A QUARTER} 1600 -360 0 0 0.4 0.4 {}
T {BIAS NETWORK: WHOLE COPY, VCN HALF} 0 840 0 0 0.4 0.4 {}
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
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=SENSE_GND}
C {devices/iopin.sym} -400 90 0 0 {name=p14 lab=SENSE_VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP_S}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 lab=P1_S}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=VDD}
T {24 x 5 um: quarter of MP1} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1C L=0.15 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 lab=P1_S}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=VCP_S}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 lab=OUTN_S}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 lab=VDD}
T {36 x 5 um: quarter of MP1C} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1C L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l9 lab=OUTN_S}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=VCN_S}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 lab=N1_S}
C {devices/lab_pin.sym} 20 400 2 0 {name=l12 lab=VSS}
T {24 x 4 um: quarter of MN1C} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1 L=0.15 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l13 lab=N1_S}
C {devices/lab_pin.sym} -20 700 0 0 {name=l14 lab=OUTN_S}
C {devices/lab_pin.sym} 20 730 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 700 2 0 {name=l16 lab=VSS}
T {24 x 4 um: quarter of MN1, gate on OUTN_S as RB1 is shorted} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN2 L=0.15 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l17 lab=OUTP_S}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l18 lab=VBG_S}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l19 lab=RFIN_S}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l20 lab=VSS}
T {6 x 1 um: quarter of MN2} 1660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -400 0 0 {name=RP1 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 2 0 {name=l21 lab=SENSE_VDD}
C {devices/lab_pin.sym} 1600 -370 2 0 {name=l22 lab=outp1}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l23 lab=VSS}
T {RP: four core units in series, from the mirror's header} 1640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 -400 0 0 {name=RP2 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 -430 2 0 {name=l24 lab=outp1}
C {devices/lab_pin.sym} 1700 -370 2 0 {name=l25 lab=outp2}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l26 lab=VSS}
T {RP unit} 1740 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -400 0 0 {name=RP3 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -430 2 0 {name=l27 lab=outp2}
C {devices/lab_pin.sym} 1800 -370 2 0 {name=l28 lab=outp3}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l29 lab=VSS}
T {RP unit} 1840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1900 -400 0 0 {name=RP4 L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -430 2 0 {name=l30 lab=outp3}
C {devices/lab_pin.sym} 1900 -370 2 0 {name=l31 lab=OUTP_S}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l32 lab=VSS}
T {RP unit} 1940 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 300 0 0 {name=RT1 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l33 lab=RFIN_S}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l34 lab=rt1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l35 lab=VSS}
T {RT: eight core units in series} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 300 0 0 {name=RT2 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 2 0 {name=l36 lab=rt1}
C {devices/lab_pin.sym} 1700 330 2 0 {name=l37 lab=rt2}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l38 lab=VSS}
T {RT unit} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 300 0 0 {name=RT3 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 2 0 {name=l39 lab=rt2}
C {devices/lab_pin.sym} 1800 330 2 0 {name=l40 lab=rt3}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l41 lab=VSS}
T {RT unit} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 300 0 0 {name=RT4 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 270 2 0 {name=l42 lab=rt3}
C {devices/lab_pin.sym} 1900 330 2 0 {name=l43 lab=rt4}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l44 lab=VSS}
T {RT unit} 1940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2000 300 0 0 {name=RT5 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 2 0 {name=l45 lab=rt4}
C {devices/lab_pin.sym} 2000 330 2 0 {name=l46 lab=rt5}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l47 lab=VSS}
T {RT unit} 2040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 300 0 0 {name=RT6 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 2 0 {name=l48 lab=rt5}
C {devices/lab_pin.sym} 2100 330 2 0 {name=l49 lab=rt6}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l50 lab=VSS}
T {RT unit} 2140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2200 300 0 0 {name=RT7 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 270 2 0 {name=l51 lab=rt6}
C {devices/lab_pin.sym} 2200 330 2 0 {name=l52 lab=rt7}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l53 lab=VSS}
T {RT unit} 2240 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2300 300 0 0 {name=RT8 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 270 2 0 {name=l54 lab=rt7}
C {devices/lab_pin.sym} 2300 330 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l56 lab=VSS}
T {RT unit} 2340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPB L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=VBP_S}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l60 lab=VDD}
T {2 x 5 um: whole copy of MPB at 100 uA} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPBC L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l62 lab=VCP_S}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l63 lab=VBP_S}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l64 lab=VDD}
T {3 x 5 um: whole copy of MPBC} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1000 0 0 {name=RNF1 L=29 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 2 0 {name=l65 lab=SENSE_VDD}
C {devices/lab_pin.sym} 400 1030 2 0 {name=l66 lab=rnf_mid}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l67 lab=VSS}
T {RNF: two core units in series, from the header} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1000 0 0 {name=RNF2 L=29 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 970 2 0 {name=l68 lab=rnf_mid}
C {devices/lab_pin.sym} 500 1030 2 0 {name=l69 lab=VCN_S}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l70 lab=VSS}
T {RNF unit} 540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MND L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 2 0 {name=l71 lab=VCN_S}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l72 lab=VCN_S}
C {devices/lab_pin.sym} 420 1330 2 0 {name=l73 lab=yn}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l74 lab=VSS}
T {1 x 4 um: half of MND} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1600 0 0 {name=RN1 L=17 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 2 0 {name=l75 lab=yn}
C {devices/lab_pin.sym} 400 1630 2 0 {name=l76 lab=rn_mid}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l77 lab=VSS}
T {RN: two core units in series} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 1600 0 0 {name=RN2 L=17 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 1570 2 0 {name=l78 lab=rn_mid}
C {devices/lab_pin.sym} 500 1630 2 0 {name=l79 lab=SENSE_GND}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l80 lab=VSS}
T {RN unit, to the mirror's power-down switch} 540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPG L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l106 lab=VBP_S}
C {devices/lab_pin.sym} 1620 730 2 0 {name=l107 lab=VBG_S}
C {devices/lab_pin.sym} 1620 700 2 0 {name=l108 lab=VDD}
T {whole copy of MPG} 1660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 2 0 {name=l109 lab=VBG_S}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l110 lab=VBG_S}
C {devices/lab_pin.sym} 1620 1030 2 0 {name=l111 lab=rbias_top}
C {devices/lab_pin.sym} 1620 1000 2 0 {name=l112 lab=VSS}
T {whole copy of MNB} 1660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1300 0 0 {name=RBIAS1 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1270 2 0 {name=l113 lab=rbias_top}
C {devices/lab_pin.sym} 1600 1330 2 0 {name=l114 lab=rbias1}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l115 lab=VSS}
T {RBIAS: two RT units} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 1300 0 0 {name=RBIAS2 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1270 2 0 {name=l116 lab=rbias1}
C {devices/lab_pin.sym} 1700 1330 2 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l118 lab=VSS}
T {RT unit} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 1300 0 0 {name=RI L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1270 2 0 {name=l119 lab=VBP_S}
C {devices/lab_pin.sym} 1900 1330 2 0 {name=l120 lab=VR_S}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l121 lab=VSS}
T {RI: one RT unit, in the mirror's sensor leg, so VR_S is VBP_S less the reference copy times an RT unit} 1940 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 700 0 0 {name=RCT L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 2 0 {name=l600 lab=SENSE_VDD}
C {devices/lab_pin.sym} 800 730 2 0 {name=l601 lab=vct}
C {devices/lab_pin.sym} 780 700 0 0 {name=l602 lab=VSS}
T {copy of RCT} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1000 0 0 {name=RCF L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 2 0 {name=l603 lab=vct}
C {devices/lab_pin.sym} 800 1030 2 0 {name=l604 lab=SENSE_GND}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l605 lab=VSS}
T {copy of RCF} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPC L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 2 0 {name=l606 lab=vct}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l607 lab=VCP_S}
C {devices/lab_pin.sym} 1120 730 2 0 {name=l608 lab=vcd}
C {devices/lab_pin.sym} 1120 700 2 0 {name=l609 lab=VDD}
T {copy of MPC} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MNCD L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 2 0 {name=l610 lab=vcd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l611 lab=vcd}
C {devices/lab_pin.sym} 1120 1030 2 0 {name=l612 lab=VSS}
C {devices/lab_pin.sym} 1120 1000 2 0 {name=l613 lab=VSS}
T {copy of MNCD} 1160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MNCE L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 2 0 {name=l614 lab=vce}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l615 lab=vcd}
C {devices/lab_pin.sym} 1120 1330 2 0 {name=l616 lab=VSS}
C {devices/lab_pin.sym} 1120 1300 2 0 {name=l617 lab=VSS}
T {copy of MNCE} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 2 0 {name=l618 lab=VDD}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l619 lab=VBP_S}
C {devices/lab_pin.sym} 820 1330 2 0 {name=l620 lab=vce}
C {devices/lab_pin.sym} 820 1300 2 0 {name=l621 lab=VDD}
T {copy of MPCL} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MPCO L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 2 0 {name=l622 lab=SENSE_VDD}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l623 lab=vce}
C {devices/lab_pin.sym} 2020 730 2 0 {name=l624 lab=VCP_S}
C {devices/lab_pin.sym} 2020 700 2 0 {name=l625 lab=VDD}
T {copy of MPCO, source on the header so that it stops with the sensor} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RCS L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l626 lab=VCP_S}
C {devices/lab_pin.sym} 800 1630 2 0 {name=l627 lab=SENSE_GND}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l628 lab=VSS}
T {copy of RCS} 840 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CDP_S model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 2 0 {name=l629 lab=VCP_S}
C {devices/lab_pin.sym} 1200 1630 2 0 {name=l630 lab=VSS}
T {1 pF: the servo's dominant pole, as CDP sets it in the core} 1240 1550 0 0 0.2 0.2 {}

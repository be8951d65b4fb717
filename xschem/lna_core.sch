v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BRANCH N: CASCODED PUSH-PULL, SELF-BIASED NMOS} 0 -360 0 0 0.4 0.4 {}
T {BRANCH P: GM-BOOSTED COMMON GATE} 1600 -360 0 0 0.4 0.4 {}
T {BIAS NETWORK} 0 840 0 0 0.4 0.4 {}
T {DECOUPLING} 1600 1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=FB}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=480 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 -170 2 0 {name=l3 lab=p1}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 lab=VDD}
T {96 x 5 um: 48 x MPB, 4.8 mA sets the noise floor} 60 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1C L=0.15 W=720 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=vcp}
C {devices/lab_pin.sym} 20 130 2 0 {name=l7 lab=FB}
C {devices/lab_pin.sym} 20 100 2 0 {name=l8 lab=VDD}
T {144 x 5 um: two thirds of the density of MP1 for a lower VSG, room for MP1 at ss and 1.62 V} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1C L=0.15 W=384 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l9 lab=FB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=vcn}
C {devices/lab_pin.sym} 20 430 2 0 {name=l11 lab=n1}
C {devices/lab_pin.sym} 20 400 2 0 {name=l12 lab=VSS}
T {96 x 4 um: density of MND} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1 L=0.15 W=384 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 20 730 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 700 2 0 {name=l16 lab=VSS}
T {96 x 4 um: main gm, self-biased at OUTN} 60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 700 0 0 {name=RB1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 2 0 {name=l17 lab=FB}
C {devices/lab_pin.sym} 400 730 2 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 380 700 0 0 {name=l19 lab=VSS}
T {11k: self-bias; larger values turn the input negative below the band} 440 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C1 model=cap_mim_m3_1 W=27.5 L=27.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 370 2 0 {name=l20 lab=RFIN}
C {devices/lab_pin.sym} 400 430 2 0 {name=l21 lab=gn}
T {3 pF: 50 ohm at 1 GHz, 5x the gate} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -200 0 0 {name=RB2 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -230 2 0 {name=l22 lab=IBIAS}
C {devices/lab_pin.sym} 800 -170 2 0 {name=l23 lab=gp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l24 lab=VSS}
T {120k: isolates VBP from RF} 840 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C2 model=cap_mim_m3_1 W=27.5 L=27.5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 2 0 {name=l25 lab=RFIN}
C {devices/lab_pin.sym} 800 130 2 0 {name=l26 lab=gp}
T {3 pF: 50 ohm at 1 GHz} 840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 100 0 0 {name=RLN1 L=2.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 70 2 0 {name=l27 lab=FB}
C {devices/lab_pin.sym} 1200 130 2 0 {name=l28 lab=ln}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l29 lab=VSS}
T {2 x 231 ohm = 116 ohm: sets A_N for output balance and match} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1300 100 0 0 {name=RLN2 L=2.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 2 0 {name=l30 lab=FB}
C {devices/lab_pin.sym} 1300 130 2 0 {name=l31 lab=ln}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l32 lab=VSS}
T {second half of RLN} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CLN model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 2 0 {name=l33 lab=ln}
C {devices/lab_pin.sym} 1200 430 2 0 {name=l34 lab=VSS}
T {29 pF: keeps OUTN DC free, flat A_N down to 100 MHz} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CON model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 2 0 {name=l35 lab=FB}
C {devices/lab_pin.sym} 1200 -170 2 0 {name=l36 lab=OUTN}
T {7.3 pF: to the mixer, adds output loss at 10 MHz for stability} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN2 L=0.15 W=24 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l37 lab=outpi}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l38 lab=gg}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l39 lab=RFIN}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l40 lab=VSS}
T {24 x 1 um: 0.16 mA, a seventh of the density of MNB, so its current rises with VGS(MNB) - VGS(MN2) and gm holds over temperature} 1660 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -200 0 0 {name=RB3 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -230 2 0 {name=l41 lab=vbg}
C {devices/lab_pin.sym} 2000 -170 2 0 {name=l42 lab=gg}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l43 lab=VSS}
T {120k: isolates VBG, keeps the gm-boost loop passive at 10 MHz} 2040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 2 0 {name=l44 lab=FB}
C {devices/lab_pin.sym} 2000 130 2 0 {name=l45 lab=gg}
T {1 pF: OUTN drives the gate, 5x its cap} 2040 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 -400 0 0 {name=RP L=3.2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 2 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1600 -370 2 0 {name=l47 lab=outpi}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l48 lab=VSS}
T {1k: with the mixer, OUTP equals OUTN at 1 GHz} 1640 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 300 0 0 {name=RT1 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 2 0 {name=l49 lab=RFIN}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l50 lab=rt_mid}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l51 lab=VSS}
T {RT: two 1k units, RFIN near 0.32 V, Rs/RT noise 0.025} 1640 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 300 0 0 {name=RT2 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 270 2 0 {name=l52 lab=rt_mid}
C {devices/lab_pin.sym} 1700 330 2 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l54 lab=VSS}
T {RT unit} 1740 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -400 0 0 {name=COP model=cap_mim_m3_1 W=26 L=26 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -430 2 0 {name=l55 lab=outpi}
C {devices/lab_pin.sym} 2400 -370 2 0 {name=l56 lab=OUTP}
T {2.8 pF: its series reactance leads OUTP by what its bottom plates and R_P lag it, where 7.3 pF left OUTP 12 degrees behind} 2440 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPB L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l60 lab=VDD}
T {2 x 5 um: MP1 finger, IBIAS x 48 in MP1} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPBC L=0.15 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l61 lab=pb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l62 lab=vcp}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l64 lab=VDD}
T {3 x 5 um: density of MP1C, so MPB sees the drain voltage of MP1} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1000 0 0 {name=RNF L=29 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 2 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 400 1030 2 0 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l67 lab=VSS}
T {7k: about 100 uA into MND at 1.8 V, n1 follows the supply} 440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MND L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 2 0 {name=l68 lab=vcn}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 420 1330 2 0 {name=l70 lab=yn}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l71 lab=VSS}
T {2 x 4 um: MN1C density} 460 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1600 0 0 {name=RN L=17 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 2 0 {name=l72 lab=yn}
C {devices/lab_pin.sym} 400 1630 2 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l74 lab=VSS}
T {4.2k: n1 near 0.34 V at 1.8 V, 0.27 V at 1.62 V} 440 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPG L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 2 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l100 lab=IBIAS}
C {devices/lab_pin.sym} 1620 730 2 0 {name=l101 lab=vbg}
C {devices/lab_pin.sym} 1620 700 2 0 {name=l102 lab=VDD}
T {one MPB finger: 50 uA to VBG} 1660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 2 0 {name=l103 lab=vbg}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l104 lab=vbg}
C {devices/lab_pin.sym} 1620 1030 2 0 {name=l105 lab=vr}
C {devices/lab_pin.sym} 1620 1000 2 0 {name=l106 lab=VSS}
T {1 x 1 um: dense diode, VBG - VGS(MN2) adds a PTAT part to the MN2 current} 1660 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 1300 0 0 {name=RBIAS1 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1270 2 0 {name=l107 lab=vr}
C {devices/lab_pin.sym} 1600 1330 2 0 {name=l108 lab=rbias1}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l109 lab=VSS}
T {RBIAS: two RT units, 2k} 1640 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 1300 0 0 {name=RBIAS2 L=7.52 model=res_high_po_2p85 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1270 2 0 {name=l110 lab=rbias1}
C {devices/lab_pin.sym} 1700 1330 2 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l112 lab=VSS}
T {RT unit} 1740 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1700 0 0 {name=CDN model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1670 2 0 {name=l113 lab=vcn}
C {devices/lab_pin.sym} 1600 1730 2 0 {name=l114 lab=VSS}
T {2 pF: cascode gate quiet at RF} 1640 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1700 0 0 {name=CDP model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1670 2 0 {name=l115 lab=vcp}
C {devices/lab_pin.sym} 2000 1730 2 0 {name=l116 lab=VSS}
T {2 pF} 2040 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1700 0 0 {name=CDB model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1670 2 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2400 1730 2 0 {name=l118 lab=IBIAS}
T {2 pF: VBP follows VDD} 2440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1700 0 0 {name=CDG model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1670 2 0 {name=l119 lab=vbg}
C {devices/lab_pin.sym} 2800 1730 2 0 {name=l120 lab=VSS}
T {2 pF} 2840 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 700 0 0 {name=RCT L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 670 2 0 {name=l600 lab=VDD}
C {devices/lab_pin.sym} 800 730 2 0 {name=l601 lab=vct}
C {devices/lab_pin.sym} 780 700 0 0 {name=l602 lab=VSS}
T {1k: with RCF sets MP1's room above saturation, about 0.3 V at every code} 840 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1000 0 0 {name=RCF L=18 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 2 0 {name=l603 lab=vct}
C {devices/lab_pin.sym} 800 1030 2 0 {name=l604 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l605 lab=VSS}
T {4.7k: a current in RCT that does not follow the bias code} 840 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MPC L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 2 0 {name=l606 lab=vct}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l607 lab=vcp}
C {devices/lab_pin.sym} 1120 730 2 0 {name=l608 lab=vcd}
C {devices/lab_pin.sym} 1120 700 2 0 {name=l609 lab=VDD}
T {1 x 1.5 um at MPCL's current, the density of MP1C, so vct - vcp is MP1C's VSG} 1160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MNCD L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 2 0 {name=l610 lab=vcd}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l611 lab=vcd}
C {devices/lab_pin.sym} 1120 1030 2 0 {name=l612 lab=VSS}
C {devices/lab_pin.sym} 1120 1000 2 0 {name=l613 lab=VSS}
T {4 x 5 um at L 0.25: a low VGS keeps MPC saturated} 1160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MNCE L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1270 2 0 {name=l614 lab=vce}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l615 lab=vcd}
C {devices/lab_pin.sym} 1120 1330 2 0 {name=l616 lab=VSS}
C {devices/lab_pin.sym} 1120 1300 2 0 {name=l617 lab=VSS}
T {copy of MNCD: MPC's current against MPCL's} 1160 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MPCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 2 0 {name=l618 lab=VDD}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l619 lab=IBIAS}
C {devices/lab_pin.sym} 820 1330 2 0 {name=l620 lab=vce}
C {devices/lab_pin.sym} 820 1300 2 0 {name=l621 lab=VDD}
T {1 um of MPB: a tenth of IBIAS, the current that MPC must carry} 860 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MPCO L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 2 0 {name=l622 lab=VDD}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l623 lab=vce}
C {devices/lab_pin.sym} 2020 730 2 0 {name=l624 lab=vcp}
C {devices/lab_pin.sym} 2020 700 2 0 {name=l625 lab=VDD}
T {2.5 x 0.5 um drives vcp with little gain, for the loop's phase margin} 2060 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RCS L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l626 lab=vcp}
C {devices/lab_pin.sym} 800 1630 2 0 {name=l627 lab=VSS}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l628 lab=VSS}
T {33k: the only path from vcp, because a transistor there has no room at ss and -40 C} 840 1550 0 0 0.2 0.2 {}

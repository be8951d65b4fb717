v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=IN0}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=IN1}
C {devices/ipin.sym} -300 -480 0 0 {name=p5 lab=IN2}
C {devices/ipin.sym} -300 -450 0 0 {name=p6 lab=IN3}
C {devices/ipin.sym} -300 -420 0 0 {name=p7 lab=IN4}
C {devices/ipin.sym} -300 -390 0 0 {name=p8 lab=IN5}
C {devices/ipin.sym} -300 -360 0 0 {name=p9 lab=IN6}
C {devices/ipin.sym} -300 -330 0 0 {name=p10 lab=IN7}
C {devices/ipin.sym} -300 -300 0 0 {name=p11 lab=IN8}
C {devices/ipin.sym} -300 -270 0 0 {name=p12 lab=IN9}
C {devices/ipin.sym} -300 -240 0 0 {name=p13 lab=SEL0}
C {devices/ipin.sym} -300 -210 0 0 {name=p14 lab=SEL1}
C {devices/ipin.sym} -300 -180 0 0 {name=p15 lab=SEL2}
C {devices/ipin.sym} -300 -150 0 0 {name=p16 lab=SEL3}
C {devices/ipin.sym} -300 -120 0 0 {name=p17 lab=SEL4}
C {devices/ipin.sym} -300 -90 0 0 {name=p18 lab=SEL5}
C {devices/ipin.sym} -300 -60 0 0 {name=p19 lab=SEL6}
C {devices/ipin.sym} -300 -30 0 0 {name=p20 lab=SEL7}
C {devices/ipin.sym} -300 0 0 0 {name=p21 lab=SEL8}
C {devices/ipin.sym} -300 30 0 0 {name=p22 lab=SEL9}
C {devices/ipin.sym} -300 60 0 0 {name=p23 lab=IDLE}
C {devices/opin.sym} -300 90 0 0 {name=p24 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MN0 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=IN0}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=SEL0}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 70 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MP0 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l5 lab=IN0}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l6 lab=SELB0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l8 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 70 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPI0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=SEL0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=SELB0}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 70 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=SELB0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=SEL0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MN1 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l17 lab=IN1}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l18 lab=SEL1}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l20 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 770 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -330 0 0 {name=MP1 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l21 lab=IN1}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l22 lab=SELB1}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l23 lab=OUT}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l24 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 770 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -160 0 0 {name=MPI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l26 lab=SEL1}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l27 lab=SELB1}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l28 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 770 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 lab=SELB1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 lab=SEL1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MN2 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l33 lab=IN2}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l34 lab=SEL2}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l36 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 1470 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -330 0 0 {name=MP2 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=l37 lab=IN2}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=l38 lab=SELB2}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l40 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 1470 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MPI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l42 lab=SEL2}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l43 lab=SELB2}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l44 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 1470 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l45 lab=SELB2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l46 lab=SEL2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l48 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 1470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MN3 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l49 lab=IN3}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l50 lab=SEL3}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l52 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 2170 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -330 0 0 {name=MP3 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -360 0 1 {name=l53 lab=IN3}
C {devices/lab_pin.sym} 2080 -330 0 0 {name=l54 lab=SELB3}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l56 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 2170 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -160 0 0 {name=MPI3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -190 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2080 -160 0 0 {name=l58 lab=SEL3}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l59 lab=SELB3}
C {devices/lab_pin.sym} 2120 -160 0 1 {name=l60 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 2170 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l61 lab=SELB3}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l62 lab=SEL3}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l64 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MN4 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l65 lab=IN4}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l66 lab=SEL4}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l67 lab=OUT}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l68 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 2870 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -330 0 0 {name=MP4 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l69 lab=IN4}
C {devices/lab_pin.sym} 2780 -330 0 0 {name=l70 lab=SELB4}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l72 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 2870 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=MPI4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -190 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l74 lab=SEL4}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l75 lab=SELB4}
C {devices/lab_pin.sym} 2820 -160 0 1 {name=l76 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 2870 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l77 lab=SELB4}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l78 lab=SEL4}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l80 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 2870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -500 0 0 {name=MN5 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -530 0 1 {name=l81 lab=IN5}
C {devices/lab_pin.sym} 3480 -500 0 0 {name=l82 lab=SEL5}
C {devices/lab_pin.sym} 3520 -470 0 1 {name=l83 lab=OUT}
C {devices/lab_pin.sym} 3520 -500 0 1 {name=l84 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 3570 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -330 0 0 {name=MP5 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -360 0 1 {name=l85 lab=IN5}
C {devices/lab_pin.sym} 3480 -330 0 0 {name=l86 lab=SELB5}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l88 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 3570 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -160 0 0 {name=MPI5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -190 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3480 -160 0 0 {name=l90 lab=SEL5}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l91 lab=SELB5}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l92 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 3570 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MNI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l93 lab=SELB5}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l94 lab=SEL5}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l96 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 3570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -500 0 0 {name=MN6 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -530 0 1 {name=l97 lab=IN6}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=l98 lab=SEL6}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=l100 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 4270 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -330 0 0 {name=MP6 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -360 0 1 {name=l101 lab=IN6}
C {devices/lab_pin.sym} 4180 -330 0 0 {name=l102 lab=SELB6}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l103 lab=OUT}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l104 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 4270 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -160 0 0 {name=MPI6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -190 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 4180 -160 0 0 {name=l106 lab=SEL6}
C {devices/lab_pin.sym} 4220 -130 0 1 {name=l107 lab=SELB6}
C {devices/lab_pin.sym} 4220 -160 0 1 {name=l108 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 4270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MNI6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l109 lab=SELB6}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l110 lab=SEL6}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l112 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 4270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -500 0 0 {name=MN7 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -530 0 1 {name=l113 lab=IN7}
C {devices/lab_pin.sym} 4880 -500 0 0 {name=l114 lab=SEL7}
C {devices/lab_pin.sym} 4920 -470 0 1 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 4920 -500 0 1 {name=l116 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 4970 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -330 0 0 {name=MP7 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -360 0 1 {name=l117 lab=IN7}
C {devices/lab_pin.sym} 4880 -330 0 0 {name=l118 lab=SELB7}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 4920 -330 0 1 {name=l120 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 4970 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -160 0 0 {name=MPI7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -190 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 4880 -160 0 0 {name=l122 lab=SEL7}
C {devices/lab_pin.sym} 4920 -130 0 1 {name=l123 lab=SELB7}
C {devices/lab_pin.sym} 4920 -160 0 1 {name=l124 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 4970 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=MNI7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l125 lab=SELB7}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l126 lab=SEL7}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l128 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 4970 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 -500 0 0 {name=MN8 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -530 0 1 {name=l129 lab=IN8}
C {devices/lab_pin.sym} 5580 -500 0 0 {name=l130 lab=SEL8}
C {devices/lab_pin.sym} 5620 -470 0 1 {name=l131 lab=OUT}
C {devices/lab_pin.sym} 5620 -500 0 1 {name=l132 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 5670 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -330 0 0 {name=MP8 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -360 0 1 {name=l133 lab=IN8}
C {devices/lab_pin.sym} 5580 -330 0 0 {name=l134 lab=SELB8}
C {devices/lab_pin.sym} 5620 -300 0 1 {name=l135 lab=OUT}
C {devices/lab_pin.sym} 5620 -330 0 1 {name=l136 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 5670 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -160 0 0 {name=MPI8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -190 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 5580 -160 0 0 {name=l138 lab=SEL8}
C {devices/lab_pin.sym} 5620 -130 0 1 {name=l139 lab=SELB8}
C {devices/lab_pin.sym} 5620 -160 0 1 {name=l140 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 5670 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=MNI8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l141 lab=SELB8}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l142 lab=SEL8}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l144 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 5670 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -500 0 0 {name=MN9 L=0.15 W=26 nf=13 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -530 0 1 {name=l145 lab=IN9}
C {devices/lab_pin.sym} 6280 -500 0 0 {name=l146 lab=SEL9}
C {devices/lab_pin.sym} 6320 -470 0 1 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 6320 -500 0 1 {name=l148 lab=VSS}
T {W 26 L 0.15: carries mid-rail inputs alone at -40 C, where MP is near threshold; 0.4 mV into the 1 Mohm tester at tt} 6370 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -330 0 0 {name=MP9 L=0.2 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -360 0 1 {name=l149 lab=IN9}
C {devices/lab_pin.sym} 6280 -330 0 0 {name=l150 lab=SELB9}
C {devices/lab_pin.sym} 6320 -300 0 1 {name=l151 lab=OUT}
C {devices/lab_pin.sym} 6320 -330 0 1 {name=l152 lab=VDD}
T {W 96 L 0.2: at L 0.15 a channel leaked 2 uA with its input at VDD and SENSE_EN low at ff and 85 C; carries the upper inputs alone} 6370 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -160 0 0 {name=MPI9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -190 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 6280 -160 0 0 {name=l154 lab=SEL9}
C {devices/lab_pin.sym} 6320 -130 0 1 {name=l155 lab=SELB9}
C {devices/lab_pin.sym} 6320 -160 0 1 {name=l156 lab=VDD}
T {W 2 L 0.15: static select, sets only the switching time} 6370 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=MNI9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l157 lab=SELB9}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l158 lab=SEL9}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l160 lab=VSS}
T {W 1 L 0.15: static select, minimum width} 6370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -500 0 0 {name=MNG L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7020 -530 0 1 {name=l161 lab=OUT}
C {devices/lab_pin.sym} 6980 -500 0 0 {name=l162 lab=IDLE}
C {devices/lab_pin.sym} 7020 -470 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 7020 -500 0 1 {name=l164 lab=VSS}
T {W 1 L 0.5: grounds the 10 pF pin in tens of ns, long to cut its leakage into OUT} 7070 -520 0 0 0.2 0.2 {}

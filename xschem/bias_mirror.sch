v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ISENSE}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=LEG0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=LEG1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=LEG2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=LEG3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=SENSE_EN}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=SENSE_GND}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=SENSE_VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF L=4 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {20 units of W 4 L 4: diode for 100 uA, L 4 for matching and low DIBL} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBASE L=4 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=tail_base}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {14 units: base leg, 70 uA} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=SBASE L=0.15 W=14 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l11 lab=tail_base}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSS}
T {always on, matches the drop of the leg switches} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MLEG0 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l13 lab=tail0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 lab=VSS}
T {3 units: leg 0, 15 uA} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=SLEG0 L=0.15 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l17 lab=IBIAS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 lab=LEG0}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l19 lab=tail0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l20 lab=VSS}
T {drain-side switch, 1 um a unit keeps the drop equal in every leg} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLEG1 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 lab=tail1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
T {3 units: leg 1, 15 uA} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=SLEG1 L=0.15 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l25 lab=IBIAS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l26 lab=LEG1}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l27 lab=tail1}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l28 lab=VSS}
T {drain-side switch, 1 um a unit keeps the drop equal in every leg} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLEG2 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l29 lab=tail2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=IREF}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l32 lab=VSS}
T {3 units: leg 2, 15 uA} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=SLEG2 L=0.15 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l33 lab=IBIAS}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l34 lab=LEG2}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l35 lab=tail2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l36 lab=VSS}
T {drain-side switch, 1 um a unit keeps the drop equal in every leg} 1660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MLEG3 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l37 lab=tail3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 lab=IREF}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l40 lab=VSS}
T {3 units: leg 3, 15 uA} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=SLEG3 L=0.15 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l41 lab=IBIAS}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l42 lab=LEG3}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l43 lab=tail3}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l44 lab=VSS}
T {drain-side switch, 1 um a unit keeps the drop equal in every leg} 2060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MSENSE L=4 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l45 lab=tail_sense}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l48 lab=VSS}
T {20 units: sensor leg, 100 uA for the whole copy of MPB} 2460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=SSENSE L=0.15 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l49 lab=ISENSE}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l50 lab=SENSE_EN}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l51 lab=tail_sense}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l52 lab=VSS}
T {power-down switch, 1 um a unit} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MSGND L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l53 lab=SENSE_GND}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l54 lab=SENSE_EN}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l56 lab=VSS}
T {5 x 4 um: ground of the sensor's resistor strings, 1 mV at 55 uA; open with SENSE_EN low so the sensor draws nothing} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l58 lab=SENSE_EN}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l59 lab=ISENSE}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l60 lab=VDD}
T {1 x 1 um: holds VBP_S at VDD with SENSE_EN low; the off leg's leakage alone, copied 12 times into MP1_S, left 6 uA at ff and 85 C} 2860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MPI L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -330 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l62 lab=SENSE_EN}
C {devices/lab_pin.sym} 3220 -270 0 1 {name=l63 lab=sense_off}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l64 lab=VDD}
T {local inverter for the header} 3260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l65 lab=sense_off}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l66 lab=SENSE_EN}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MPHEAD L=0.25 W=320 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l70 lab=sense_off}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l71 lab=SENSE_VDD}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l72 lab=VDD}
T {64 x 5 um at L 0.25: supply of the sensor's strings and cascode bias, under 2 mV at 150 uA; L 0.15 leaked 0.6 uA with SENSE_EN low at ff and 85 C} 3660 -360 0 0 0.2 0.2 {}

kit devices inside one subcircuit, output noise by device
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
vin in 0 dc 0.9 ac 1
rs in gate 50
xamp gate drain vdd amp

.subckt amp gate drain vdd
xm1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 vdd drain 0 sky130_fd_pr__res_high_po_0p35 l=3.5
.ends

.control
noise v(drain) vin lin 2 100meg 200meg 1
write kit_noise.raw noise1.all noise2.all
.endc
.end

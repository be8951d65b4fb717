* Eisel top level

.subckt eisel_top VDD VSS RFIN OUTP OUTN IREF
+ BIAS_CODE0 BIAS_CODE1 BIAS_CODE2 RF_CODE0 RF_CODE1 RF_CODE2
+ SENSE_EN SENSE_SEL0 SENSE_SEL1 SENSE_SEL2 SENSE_SEL3 SENSE_OUT

* TRIM AND MUX DECODE
xctrl VDD VSS BIAS_CODE0 BIAS_CODE1 BIAS_CODE2 RF_CODE0 RF_CODE1 RF_CODE2
+ SENSE_EN SENSE_SEL0 SENSE_SEL1 SENSE_SEL2 SENSE_SEL3
+ leg0 leg1 leg2 leg3 short0 short1 short2 short3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 idle sense_on eisel_ctrl

* BIAS
xmirror VDD VSS IREF ibias vr_s leg0 leg1 leg2 leg3 sense_on sense_gnd sense_vdd bias_mirror

* DRAWN CORE: LNA, FEEDBACK BANK AND REPLICA SENSOR
xdrawn VDD VSS RFIN OUTP OUTN ibias short0 short1 short2 short3
+ rfin_s outp_s outn_s n1_s p1_s vbp_s vbg_s vcn_s vcp_s vr_s sense_gnd sense_vdd eisel_core

* TEST MUX
xmux VDD VSS rfin_s outp_s outn_s n1_s p1_s vbp_s vbg_s vcn_s vcp_s vr_s
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 idle SENSE_OUT sense_mux

.ends eisel_top

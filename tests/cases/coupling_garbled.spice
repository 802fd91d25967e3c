* richold_core, extracted by Magic
.subckt richold_core A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS
X0 xtrim_b5 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 X xtrim_b5 8.6e-1S
.ends richold_core

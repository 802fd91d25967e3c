* richold_core
.include richold_chan.spice
.include richold_hold.spice
.include richold_trim.spice

.subckt richold_core A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 VDD VSS
XCH0 VIN0 A SEL0 PRE0 PH1 VDD VSS richold_chan
XCHREF VREF A SEL16 PRE16 PH1 VDD VSS richold_chan
XHOLD A X OUT PH1E VDD VSS richold_hold
XTRIM X CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PH2 VREF VDD VSS richold_trim
.ends richold_core

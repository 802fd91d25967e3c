* richold_hold
.subckt richold_hold A X OUT PH1E VDD VSS

* HOLD CAPACITOR
* 16 units of 11.17 um square make 3.02 pF with their edges, which with the
* 2.17 fF trim unit at VREF = 0.55 V gives a 0.394 mV step; X is the top plate
XCH0  X A cap_cmim w=11.17u l=11.17u
XCH1  X A cap_cmim w=11.17u l=11.17u
XCH2  X A cap_cmim w=11.17u l=11.17u
XCH3  X A cap_cmim w=11.17u l=11.17u
XCH4  X A cap_cmim w=11.17u l=11.17u
XCH5  X A cap_cmim w=11.17u l=11.17u
XCH6  X A cap_cmim w=11.17u l=11.17u
XCH7  X A cap_cmim w=11.17u l=11.17u
XCH8  X A cap_cmim w=11.17u l=11.17u
XCH9  X A cap_cmim w=11.17u l=11.17u
XCH10 X A cap_cmim w=11.17u l=11.17u
XCH11 X A cap_cmim w=11.17u l=11.17u
XCH12 X A cap_cmim w=11.17u l=11.17u
XCH13 X A cap_cmim w=11.17u l=11.17u
XCH14 X A cap_cmim w=11.17u l=11.17u
XCH15 X A cap_cmim w=11.17u l=11.17u

* BOTTOM-PLATE SWITCH S_AZ
* X always sits at VREF plus offset, so an NMOS serves; 4 um keeps it near
* 9 kOhm at ss and 0 C, inside the track loop. Its charge injection is the
* same for every channel, and the trim array takes it out.
XMAZ OUT PH1E X VSS sg13_lv_nmos w=4u l=0.13u

* half-size dummy on X, turned on as S_az opens, cancels about half of
* the channel charge
XMDN X PH1E_B X VSS sg13_lv_nmos w=2u l=0.13u

* PH1E INVERTER
XMIN PH1E_B PH1E VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMIP PH1E_B PH1E VDD VDD sg13_lv_pmos w=0.6u l=0.13u

.ends richold_hold

* richold_hold
.subckt richold_hold A X OUT PH1E VDD VSS

* HOLD CAPACITOR
* 16 units of 11.82 um square make 3.38 pF with their edges. Each drawn
* trim unit adds about 0.27 fF of fringe onto X to its 2.17 fF, so the step
* is 0.394 mV at VREF = 0.55 V on the extracted core and only about 0.35 mV
* with the schematic trim array. X is the top plate.
XCH0  X A cap_cmim w=11.82u l=11.82u
XCH1  X A cap_cmim w=11.82u l=11.82u
XCH2  X A cap_cmim w=11.82u l=11.82u
XCH3  X A cap_cmim w=11.82u l=11.82u
XCH4  X A cap_cmim w=11.82u l=11.82u
XCH5  X A cap_cmim w=11.82u l=11.82u
XCH6  X A cap_cmim w=11.82u l=11.82u
XCH7  X A cap_cmim w=11.82u l=11.82u
XCH8  X A cap_cmim w=11.82u l=11.82u
XCH9  X A cap_cmim w=11.82u l=11.82u
XCH10 X A cap_cmim w=11.82u l=11.82u
XCH11 X A cap_cmim w=11.82u l=11.82u
XCH12 X A cap_cmim w=11.82u l=11.82u
XCH13 X A cap_cmim w=11.82u l=11.82u
XCH14 X A cap_cmim w=11.82u l=11.82u
XCH15 X A cap_cmim w=11.82u l=11.82u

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

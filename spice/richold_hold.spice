* richold_hold
.subckt richold_hold A X OUT PH1E VDD VSS

* HOLD CAPACITOR
* 16 units of 10.66 um square make 2.75 pF with their edges. The drawn
* core adds 0.62 pF of X to A in metal plates under the units, and about
* 0.26 fF of fringe onto X to each 2.17 fF trim unit. Neither follows the
* cap corner, so the step is 0.394 mV at VREF = 0.55 V on the extracted core
* at every corner. This schematic alone gives about 0.43 mV. X is the top
* plate.
XCH0  X A cap_cmim w=10.66u l=10.66u
XCH1  X A cap_cmim w=10.66u l=10.66u
XCH2  X A cap_cmim w=10.66u l=10.66u
XCH3  X A cap_cmim w=10.66u l=10.66u
XCH4  X A cap_cmim w=10.66u l=10.66u
XCH5  X A cap_cmim w=10.66u l=10.66u
XCH6  X A cap_cmim w=10.66u l=10.66u
XCH7  X A cap_cmim w=10.66u l=10.66u
XCH8  X A cap_cmim w=10.66u l=10.66u
XCH9  X A cap_cmim w=10.66u l=10.66u
XCH10 X A cap_cmim w=10.66u l=10.66u
XCH11 X A cap_cmim w=10.66u l=10.66u
XCH12 X A cap_cmim w=10.66u l=10.66u
XCH13 X A cap_cmim w=10.66u l=10.66u
XCH14 X A cap_cmim w=10.66u l=10.66u
XCH15 X A cap_cmim w=10.66u l=10.66u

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

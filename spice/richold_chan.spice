* richold_chan
.subckt richold_chan VIN BUS SEL PRE PH VDD VSS

* MAIN SWITCH
XMS VIN GATE BUS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; Ron under 1 kOhm at 0.8 V, ss, 85 C

* BOOST CAPACITOR
XCB TOP BOTTOM cap_cmim w=11u l=11u ; 183 fF, keeps Ron within 1 kOhm with the wiring on GATE, TOP and PASS

* PH GATED BY SEL
* PH enters only at the drain of XMG, so no node of an idle cell follows
* it. ON and OFF form a latch that XMG sets and resets. XMGP completes ON
* from SEL rather than PH, so with SEL low the latch has no second state,
* and an operating point with PH high cannot leave an idle cell on.
XMG ON SEL PH VSS sg13_lv_nmos w=0.6u l=0.13u     ; lifts ON only to VDD - Vth, about 0.5 V at ss_cold
XMGP ON OFF SEL TOP sg13_lv_pmos w=0.15u l=0.13u  ; narrow, XMG must pull ON below the trip point against it
XMKEEP ON VDD VSS VSS sg13_lv_nmos w=0.15u l=8u   ; always on, so ON never floats at power-up, and weak, so XMG lifts ON past the trip point
XMNP OFF ON VDD TOP sg13_lv_pmos w=0.15u l=1u     ; trip point below 0.45 V at ss_cold
XMNN OFF ON VSS VSS sg13_lv_nmos w=1u l=0.13u     ; wide for the low trip point

* GATE DRIVE
* The PMOS have their wells on TOP, which rises to VIN + VDD while the
* switch is on, so a well on VDD would forward bias.
XMPASS TOP PASS GATE TOP sg13_lv_pmos w=0.15u l=0.13u ; narrow, drains little of TOP while PASS rises at turn-off
XMPC VDD GATE TOP TOP sg13_lv_pmos w=0.3u l=0.5u      ; long L for leakage, tops up in 50 ns
XMPH VDD ON PASS TOP sg13_lv_pmos w=0.3u l=0.13u      ; PASS to VDD within 1 ns of ON falling
XMKP PASS ON BOTTOM VSS sg13_lv_nmos w=0.6u l=0.13u   ; wide enough to overpower XMPH while ON rises
XMIN VIN GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u  ; BOTTOM onto VIN in 2 ns

* GATE CLAMP
* The clamp sinks into ON through XMG and is gated by PASS, so PASS is
* already leaving BOTTOM when GATE starts to fall.
XMCC GATE PASS ON VSS sg13_lv_nmos w=0.15u l=1.5u ; weak, GATE falls no faster than BOTTOM and TOP at turn-off

* BOTTOM PLATE
* BOTTOM is pulled to VSS while the switch is off and the cell is on SEL or
* PRE, and SEL is still high through every turn-off. The reset runs at the
* same time as the clamp, so TOP falls back to VDD with BOTTOM instead of
* draining through XMPASS. In an idle cell XMREL holds BOTTOM on PASS at
* VDD, so the boost capacitor is released.
XMRS BOTTOM SEL SINK VSS sg13_lv_nmos w=0.3u l=0.13u
XMRP BOTTOM PRE SINK VSS sg13_lv_nmos w=0.15u l=4u   ; slow, so XMPC holds TOP within 0.1 V of VDD when PRE rises
XMRB SINK OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMREL BOTTOM SEL PASS TOP sg13_lv_pmos w=0.15u l=10u ; weak, leaves BOTTOM within 70 mV of VSS on PRE

.ends richold_chan

* richold_chan with estimated wiring, used until the cell is drawn
* The estimates reach the inner nodes by their flattened names
* (XCELL.GATE), which ngspice joins to the node inside XCELL.
.subckt richold_chan_wired VIN BUS SEL PRE PH VDD VSS
XCELL VIN BUS SEL PRE PH VDD VSS richold_chan

* WIRE ESTIMATES
XWG XCELL.GATE VSS cap_cmim w=1.6u l=1.6u     ; 4 fF, 25 um of Metal1 and Metal2 to both fingers of XMS, XMPC and the clamp
XWT XCELL.TOP VSS cap_cmim w=1.4u l=1.4u      ; 3 fF, via stack from the MIM top plate and 15 um to the PMOS
XWN XCELL.TOP VSS cap_cmim w=2.4u l=2.4u      ; 9 fF, n-well of the six PMOS to substrate, 26 um2 and 42 um of edge as drawn
XWB XCELL.BOTTOM VSS cap_cmim w=1.6u l=1.6u   ; 4 fF, Metal5 bottom plate of XCB to substrate and 15 um of wire
XWP XCELL.PASS VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, 10 um of Metal1 to seven devices
XWO XCELL.ON VSS cap_cmim w=1.15u l=1.15u     ; 2 fF, 10 um of Metal1 to seven devices
XWF XCELL.OFF VSS cap_cmim w=1.15u l=1.15u    ; 2 fF, 10 um of Metal1 to five devices
XWK XCELL.SINK VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, 8 um of Metal1 to three devices
.ends richold_chan_wired

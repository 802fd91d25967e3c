* richold_chan
.subckt richold_chan VIN BUS SEL PRE PH VDD VSS

* MAIN SWITCH
XMS VIN GATE BUS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; Ron under 1 kOhm at 0.8 V, ss, 85 C

* BOOST CAPACITOR
XCB TOP BOTTOM cap_cmim w=11u l=11u ; 183 fF, keeps Ron within 1 kOhm with 16 fF of wiring on GATE, TOP and SHADOW

* GATE DRIVE
* The PMOS below have their wells on TOP, which rises to VIN + VDD
* while the switch is on, so a well on VDD would forward bias.
* SHADOW follows GATE on a node of a few fF. It drives every device that
* holds BOTTOM on VIN and PASS on BOTTOM, so its own clamp lets BOTTOM go
* before the gate clamp has moved GATE.
XMPASS TOP PASS GATE TOP sg13_lv_pmos w=0.15u l=0.13u ; narrow, GATE rises only after SHADOW has put BOTTOM on VIN
XMPS TOP PASS SHADOW TOP sg13_lv_pmos w=0.3u l=0.13u   ; SHADOW rises ahead of GATE
XMUP TOP SHADOW PASS TOP sg13_lv_pmos w=0.15u l=0.6u   ; weak, the start-up path must win
XMPH VDD PH PASS TOP sg13_lv_pmos w=0.3u l=0.13u       ; PASS to VDD within 1 ns of PH falling
XMPC VDD GATE TOP TOP sg13_lv_pmos w=0.3u l=0.5u       ; long L for leakage, tops up in 50 ns
XMIN VIN SHADOW BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u ; BOTTOM onto VIN in 2 ns
XMPB PASS SHADOW BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u ; keeps PASS on BOTTOM once on

* The start-up path pulls PASS to BOTTOM and never to VSS, to keep the
* pass device within the stored voltage. The PH device sits next to PASS,
* so the node between the two is not pushed below VSS each time PH falls.
XMKP PASS PH CHAIN VSS sg13_lv_nmos w=0.6u l=0.13u ; wide enough to overpower XMUP
XMKS CHAIN SEL BOTTOM VSS sg13_lv_nmos w=0.6u l=0.13u

* GATE AND SHADOW CLAMPS
XMCC GATE VDD CLAMP VSS sg13_lv_nmos w=0.6u l=0.13u     ; cascode, GATE reaches VIN + VDD
XMCL CLAMP OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; narrow for leakage at ff, 85 C
XMSC SHADOW VDD SCLAMP VSS sg13_lv_nmos w=0.15u l=0.13u ; cascode, minimum for leakage
XMSL SCLAMP OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; overpowers XMPS once PASS is at VDD

* BOTTOM PLATE RESET
* BOTTOM is held at VSS while the switch is off and the channel is on SEL
* or PRE, so the next channel precharges its boost capacitor while the
* current one tracks, and an idle channel's boost capacitor is released.
* SEL is still high through every turn-off, so BOTTOM is held then too.
XMRB BOTTOM OFF SINK VSS sg13_lv_nmos w=0.3u l=0.13u ; wider injects more charge at turn-on and leaks VIN away at ff, 85 C
XMRP SINK PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRS SINK SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INPUT GATE
* minimum size, drives only the clamps and the bottom reset
XMNP OFF SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNQ OFF PH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNH OFF PH STACK VSS sg13_lv_nmos w=0.3u l=0.13u
XMNS STACK SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends richold_chan

* richold_chan with estimated wiring, used until the cell is drawn
* The estimates reach the inner nodes by their flattened names
* (XCELL.GATE), which ngspice joins to the node inside XCELL.
.subckt richold_chan_wired VIN BUS SEL PRE PH VDD VSS
XCELL VIN BUS SEL PRE PH VDD VSS richold_chan

* WIRE ESTIMATES
XWG XCELL.GATE VSS cap_cmim w=1.6u l=1.6u     ; 4 fF, 25 um of Metal1 and Metal2 to both fingers of XMS, XMPC and the clamp
XWT XCELL.TOP VSS cap_cmim w=1.4u l=1.4u      ; 3 fF, via stack from the MIM top plate and 15 um to the PMOS
XWN XCELL.TOP VSS cap_cmim w=2u l=2u          ; 6 fF, n-well of the five PMOS to substrate, about 20 um2 and 18 um of edge
XWB XCELL.BOTTOM VSS cap_cmim w=1.6u l=1.6u   ; 4 fF, Metal5 bottom plate of XCB to substrate and 15 um of wire
XWP XCELL.PASS VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, 10 um of Metal1 to six devices
XWS XCELL.SHADOW VSS cap_cmim w=1.15u l=1.15u ; 2 fF, 10 um of Metal1 to five devices
.ends richold_chan_wired

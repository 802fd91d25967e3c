* richold_chan
.subckt richold_chan VIN BUS SEL PRE PH VDD VSS

* MAIN SWITCH
XMS VIN GATE BUS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; Ron under 1 kOhm at 0.8 V, ss, 0 C

* BOOST CAPACITOR
XCB TOP BOTTOM cap_cmim w=11u l=11u ; 183 fF, keeps Ron within 1 kOhm with 10 fF of wiring

* GATE DRIVE
* The three PMOS below have their wells on TOP, which rises to VIN + VDD
* while the switch is on, so a well on VDD would forward bias.
XMPASS TOP PASS GATE TOP sg13_lv_pmos w=0.6u l=0.13u ; GATE up in under 1 ns
XMUP TOP GATE PASS TOP sg13_lv_pmos w=0.15u l=0.6u   ; weak, the start-up path must win
XMPC VDD GATE TOP TOP sg13_lv_pmos w=0.3u l=0.5u     ; long L for leakage, tops up in 50 ns
XMIN VIN GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.13u ; BOTTOM onto VIN in 2 ns
XMPB PASS GATE BOTTOM VSS sg13_lv_nmos w=0.3u l=0.13u ; keeps PASS on BOTTOM once on

* The start-up path pulls PASS to BOTTOM and never to VSS, to keep the
* pass device within the stored voltage. The PH device sits next to
* BOTTOM because SEL drops in hold and would otherwise leave its channel
* charge on the released BOTTOM.
XMKS PASS SEL CHAIN VSS sg13_lv_nmos w=0.6u l=0.13u ; wide enough to overpower XMUP
XMKP CHAIN PH BOTTOM VSS sg13_lv_nmos w=0.6u l=0.13u

* GATE CLAMP
XMCC GATE VDD CLAMP VSS sg13_lv_nmos w=0.6u l=0.13u ; cascode, GATE reaches VIN + VDD
XMCL CLAMP OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; narrow for leakage at ff, 85 C

* BOTTOM PLATE RESET
* BOTTOM is released while neither SEL nor PRE is high, and an idle
* channel then draws no precharge current. The reset devices are kept at
* minimum width because their channel charge pushes the released BOTTOM
* below VSS, which adds to the stored voltage.
XMRB BOTTOM OFF SINK VSS sg13_lv_nmos w=0.15u l=0.13u
XMRP SINK PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMRS SINK SEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* INPUT GATE
* minimum size, drives only XMCL and XMRB
XMNP OFF SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNQ OFF PH VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMNS OFF SEL STACK VSS sg13_lv_nmos w=0.3u l=0.13u
XMNH STACK PH VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends richold_chan

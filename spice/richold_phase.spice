* richold_phase
.subckt richold_phase CLK CALEN PH1 PH1E PH2 STROBE VDD VSS

* HOLD RAMP
* One ramp times every edge but the sampling instant. It falls through a
* starved NMOS after CLK rises (hold end, then track start) and rises
* through a milder PMOS after CLK falls (PH1 fall, then PH2 rise).
* The capacitor centres the hold end in 5 to 15 ns, 6.0 ns at ff_hot to
* 13.4 ns at ss_hot.
XMRN RAMP CLK VSS VSS sg13_lv_nmos w=0.15u l=4u
XMRP RAMP CLK VDD VDD sg13_lv_pmos w=0.15u l=0.35u
XCR RAMP VSS cap_cmim w=6.3u l=6.3u

* THRESHOLDS
* Two inverters skewed to the ends of the ramp order the phases. TRACK
* switches near the NMOS threshold and HOLDB near VDD less the PMOS
* threshold, and their weak devices add delay in the direction of each
* gap. The thresholds close up at 1.14 V and 0 C, which the extreme
* ratios are for.
XMTN TRACK RAMP VSS VSS sg13_lv_nmos w=2u l=0.13u
XMTP TRACK RAMP VDD VDD sg13_lv_pmos w=0.15u l=0.6u
XMHN HOLDB RAMP VSS VSS sg13_lv_nmos w=0.15u l=4u
XMHP HOLDB RAMP VDD VDD sg13_lv_pmos w=4u l=0.13u

* PH2
* PH2 waits for PH1 as well as for the ramp
XM2N1 HOLD HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2N2 HOLD PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2P1 HOLDM HOLDB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM2P2 HOLD PH1 HOLDM VDD sg13_lv_pmos w=1.2u l=0.13u
XM2AN PH2B HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2AP PH2B HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u
* drives S_fb, the trim drivers and the logic clock
XM2N PH2 PH2B VSS VSS sg13_lv_nmos w=2u l=0.13u
XM2P PH2 PH2B VDD VDD sg13_lv_pmos w=4u l=0.13u

* PH1
XM1AN TRACKB TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM1AP TRACKB TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u
* drives 17 channel cells and their wiring
XM1N PH1 TRACKB VSS VSS sg13_lv_nmos w=2u l=0.13u
XM1P PH1 TRACKB VDD VDD sg13_lv_pmos w=4u l=0.13u

* PH1E
* CLK opens S_az directly, so the sampling instant has no ramp in it
XMEN1 SAMPB CLK SAMPM VSS sg13_lv_nmos w=0.6u l=0.13u
XMEN2 SAMPM TRACK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMEP1 SAMPB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMEP2 SAMPB TRACK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* drives S_az and its dummy inverter
XMEN PH1E SAMPB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMEP PH1E SAMPB VDD VDD sg13_lv_pmos w=2u l=0.13u

* STROBE
* CALEN breaks the ramp's pull-down, so D3 rests at VDD and never moves
* outside calibration. CALEN follows PH2's rising edge, while CLK is low
* and D3 is held high, so the first pulse after it rises is whole.
* Starved delay into 214 fF sets the pulse width, 22.1 ns at ff, 1.26 V,
* 0 C to 45.1 ns at ss_hot, centred in 20 to 50 ns.
XMSN D3 CLK D3M VSS sg13_lv_nmos w=0.15u l=4u
XMSC D3M CALEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMSP D3 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCS D3 VSS cap_cmim w=11.9u l=11.9u
XMS2N1 SN CALEN SN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N2 SN1 CLK SN2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N3 SN2 D3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2P1 SN CALEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS2P2 SN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS2P3 SN D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* The STROBE driver is weak on purpose. Its edges of 1.2 to 2.7 ns match
* the 2 ns STROBE under which the comparator bench characterises the
* comparator, and an edge of 0.2 ns, which the step control cannot see
* coming 20 to 45 ns after the clock's last breakpoint, was met by a
* Newton step of 2.5 ns across the NAND, STROBE and the StrongARM's reset.
XMS3N STROBE SN VSS VSS sg13_lv_nmos w=0.15u l=0.8u ; fall 1.5 ns at tt into the comparator
XMS3P STROBE SN VDD VDD sg13_lv_pmos w=0.2u l=0.4u  ; rise 1.6 ns at tt

* WIRE ESTIMATES
* about 1 fF on a stack node and 2 fF on a gate output
XWTR TRACK VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, to XM1A and the PH1E NAND
XWHB HOLDB VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, to the PH2 NOR
XWHO HOLD VSS cap_cmim w=1.15u l=1.15u    ; 2 fF
XWHM HOLDM VSS cap_cmim w=0.8u l=0.8u     ; 1 fF, stack node
XWPB PH2B VSS cap_cmim w=1.15u l=1.15u    ; 2 fF, to the PH2 driver
XWTB TRACKB VSS cap_cmim w=1.15u l=1.15u  ; 2 fF, to the PH1 driver
XWSB SAMPB VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, to the PH1E driver
XWSM SAMPM VSS cap_cmim w=0.8u l=0.8u     ; 1 fF, stack node
XWDM D3M VSS cap_cmim w=0.8u l=0.8u       ; 1 fF, stack node
XWSN SN VSS cap_cmim w=1.15u l=1.15u      ; 2 fF, to the STROBE inverter
XWS1 SN1 VSS cap_cmim w=0.8u l=0.8u       ; 1 fF, stack node
XWS2 SN2 VSS cap_cmim w=0.8u l=0.8u       ; 1 fF, stack node
XWST STROBE VSS cap_cmim w=1.6u l=1.6u    ; 4 fF, 20 um to the comparator

.ends richold_phase

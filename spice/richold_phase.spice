* richold_phase
.subckt richold_phase CLK CALEN PH1 PH1E PH2 STROBE VDD VSS

* CLOCK INPUT
XMI0N CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI0P CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMI1N CLKP CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P CLKP CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* HOLD EXTENSION
* starved pull-down into 52 fF delays the rising CLK, so PH2 stays high
* past the SAR's sampling edge; the falling CLK passes at once through the
* NOR. The delay runs 6.5 ns at ff_hot to 11.8 ns at ss_hot, centred in
* the 5 to 15 ns window by the capacitor.
XMD1N D1 CLKP VSS VSS sg13_lv_nmos w=0.15u l=4u
XMD1P D1 CLKP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCD1 D1 VSS cap_cmim w=5.8u l=5.8u
XMLN1 CLKL CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLN2 CLKL D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLP1 CLKL_M CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMLP2 CLKL D1 CLKL_M VDD sg13_lv_pmos w=1.2u l=0.13u

* PH2
XM2N1 P2N CLKL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2N2 P2N PH1D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2P1 P2M CLKL VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM2P2 P2N PH1D P2M VDD sg13_lv_pmos w=1.2u l=0.13u
XM2B1N P2B P2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM2B1P P2B P2N VDD VDD sg13_lv_pmos w=1u l=0.13u
* drives S_fb, the trim drivers and the logic clock
XM2B2N PH2 P2B VSS VSS sg13_lv_nmos w=2u l=0.13u
XM2B2P PH2 P2B VDD VDD sg13_lv_pmos w=4u l=0.13u

* PH2 DELAYED
* long-L pair gives the 2 ns gap before PH1E may rise
XMG1N G1 PH2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XMG1P G1 PH2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XCG1 G1 VSS cap_cmim w=3.6u l=3.6u
XMG2N PH2D G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMG2P PH2D G1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* PH1E
XM1N1 P1N CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM1N2 P1N PH2D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM1P1 P1M CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XM1P2 P1N PH2D P1M VDD sg13_lv_pmos w=1.2u l=0.13u
XME1N P1B P1N VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XME1P P1B P1N VDD VDD sg13_lv_pmos w=1u l=0.13u
* drives S_az and its dummy inverter
XME2N PH1E P1B VSS VSS sg13_lv_nmos w=1u l=0.13u
XME2P PH1E P1B VDD VDD sg13_lv_pmos w=2u l=0.13u

* PH1
* long-L first stage opens the channel switches at least 1 ns after S_az
XMH1N H1 PH1E VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XMH1P H1 PH1E VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XCH1 H1 VSS cap_cmim w=3.5u l=3.5u
XMH2N PH1 H1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMH2P PH1 H1 VDD VDD sg13_lv_pmos w=4u l=0.13u

* PH1 DELAYED
XMK1N K1 PH1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XMK1P K1 PH1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XCK1 K1 VSS cap_cmim w=3.6u l=3.6u
XMK2N PH1D K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMK2P PH1D K1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* STROBE
* starved delay into 204 fF sets the pulse width, 23 ns at ff_hot to
* 42 ns at ss_hot, centred in 20 to 50 ns; CALEN gates it
XMS1N D3 CLKP VSS VSS sg13_lv_nmos w=0.15u l=4u
XMS1P D3 CLKP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XCS1 D3 VSS cap_cmim w=11.6u l=11.6u
XMS2N1 SN CALEN SN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N2 SN1 CLKP SN2 VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2N3 SN2 D3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMS2P1 SN CALEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS2P2 SN CLKP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS2P3 SN D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMS3N STROBE SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS3P STROBE SN VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends richold_phase

* richold_trim
.subckt richold_trim X CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PH2 VREF VDD VSS

* PH2 COMPLEMENT
XMPIN PH2B PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPIP PH2B PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* FIXED ARRAY DRIVER
* bottom plates at VSS in track and VREF in hold; NMOS to VREF because a
* PMOS from 0.55 V has almost no gate drive at ss and 0 C
XMFG BF PH2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMFR BF PH2 VREF VSS sg13_lv_nmos w=0.6u l=0.13u

* BIT 5 DRIVER
* NAND of PH2 and the bit; a set bit takes its bottom plates to VSS in hold
XMA5N1 N5 PH2 NM5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA5N2 NM5 CODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA5P1 N5 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA5P2 N5 CODE5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI5N G5 N5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI5P G5 N5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB5G B5 G5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB5R B5 N5 VREF VSS sg13_lv_nmos w=0.6u l=0.13u

* BIT 4 DRIVER
XMA4N1 N4 PH2 NM4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA4N2 NM4 CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA4P1 N4 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA4P2 N4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI4N G4 N4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI4P G4 N4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB4G B4 G4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMB4R B4 N4 VREF VSS sg13_lv_nmos w=0.4u l=0.13u

* BIT 3 DRIVER
XMA3N1 N3 PH2 NM3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA3N2 NM3 CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA3P1 N3 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA3P2 N3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI3N G3 N3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI3P G3 N3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB3G B3 G3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB3R B3 N3 VREF VSS sg13_lv_nmos w=0.3u l=0.13u

* BIT 2 DRIVER
XMA2N1 N2 PH2 NM2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA2N2 NM2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA2P1 N2 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA2P2 N2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI2N G2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI2P G2 N2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB2G B2 G2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB2R B2 N2 VREF VSS sg13_lv_nmos w=0.3u l=0.13u

* BIT 1 DRIVER
XMA1N1 N1 PH2 NM1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA1N2 NM1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA1P1 N1 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA1P2 N1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI1N G1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI1P G1 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB1G B1 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB1R B1 N1 VREF VSS sg13_lv_nmos w=0.3u l=0.13u

* BIT 0 DRIVER
XMA0N1 N0 PH2 NM0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMA0N2 NM0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA0P1 N0 PH2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMA0P2 N0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMI0N G0 N0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMI0P G0 N0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMB0G B0 G0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB0R B0 N0 VREF VSS sg13_lv_nmos w=0.3u l=0.13u

* UNIT CAPACITORS
* 1.15 um square cap_cmim, 2.17 fF, 0.394 mV of OUT per unit against Ch
XCF1 X BF cap_cmim w=1.15u l=1.15u
XCF2 X BF cap_cmim w=1.15u l=1.15u
XCF3 X BF cap_cmim w=1.15u l=1.15u
XCF4 X BF cap_cmim w=1.15u l=1.15u
XCF5 X BF cap_cmim w=1.15u l=1.15u
XCF6 X BF cap_cmim w=1.15u l=1.15u
XCF7 X BF cap_cmim w=1.15u l=1.15u
XCF8 X BF cap_cmim w=1.15u l=1.15u
XCF9 X BF cap_cmim w=1.15u l=1.15u
XCF10 X BF cap_cmim w=1.15u l=1.15u
XCF11 X BF cap_cmim w=1.15u l=1.15u
XCF12 X BF cap_cmim w=1.15u l=1.15u
XCF13 X BF cap_cmim w=1.15u l=1.15u
XCF14 X BF cap_cmim w=1.15u l=1.15u
XCF15 X BF cap_cmim w=1.15u l=1.15u
XCF16 X BF cap_cmim w=1.15u l=1.15u
XCF17 X BF cap_cmim w=1.15u l=1.15u
XCF18 X BF cap_cmim w=1.15u l=1.15u
XCF19 X BF cap_cmim w=1.15u l=1.15u
XCF20 X BF cap_cmim w=1.15u l=1.15u
XCF21 X BF cap_cmim w=1.15u l=1.15u
XCF22 X BF cap_cmim w=1.15u l=1.15u
XCF23 X BF cap_cmim w=1.15u l=1.15u
XCF24 X BF cap_cmim w=1.15u l=1.15u
XCF25 X BF cap_cmim w=1.15u l=1.15u
XCF26 X BF cap_cmim w=1.15u l=1.15u
XCF27 X BF cap_cmim w=1.15u l=1.15u
XCF28 X BF cap_cmim w=1.15u l=1.15u
XCF29 X BF cap_cmim w=1.15u l=1.15u
XCF30 X BF cap_cmim w=1.15u l=1.15u
XCF31 X BF cap_cmim w=1.15u l=1.15u
XCF32 X BF cap_cmim w=1.15u l=1.15u
XC5_1 X B5 cap_cmim w=1.15u l=1.15u
XC5_2 X B5 cap_cmim w=1.15u l=1.15u
XC5_3 X B5 cap_cmim w=1.15u l=1.15u
XC5_4 X B5 cap_cmim w=1.15u l=1.15u
XC5_5 X B5 cap_cmim w=1.15u l=1.15u
XC5_6 X B5 cap_cmim w=1.15u l=1.15u
XC5_7 X B5 cap_cmim w=1.15u l=1.15u
XC5_8 X B5 cap_cmim w=1.15u l=1.15u
XC5_9 X B5 cap_cmim w=1.15u l=1.15u
XC5_10 X B5 cap_cmim w=1.15u l=1.15u
XC5_11 X B5 cap_cmim w=1.15u l=1.15u
XC5_12 X B5 cap_cmim w=1.15u l=1.15u
XC5_13 X B5 cap_cmim w=1.15u l=1.15u
XC5_14 X B5 cap_cmim w=1.15u l=1.15u
XC5_15 X B5 cap_cmim w=1.15u l=1.15u
XC5_16 X B5 cap_cmim w=1.15u l=1.15u
XC5_17 X B5 cap_cmim w=1.15u l=1.15u
XC5_18 X B5 cap_cmim w=1.15u l=1.15u
XC5_19 X B5 cap_cmim w=1.15u l=1.15u
XC5_20 X B5 cap_cmim w=1.15u l=1.15u
XC5_21 X B5 cap_cmim w=1.15u l=1.15u
XC5_22 X B5 cap_cmim w=1.15u l=1.15u
XC5_23 X B5 cap_cmim w=1.15u l=1.15u
XC5_24 X B5 cap_cmim w=1.15u l=1.15u
XC5_25 X B5 cap_cmim w=1.15u l=1.15u
XC5_26 X B5 cap_cmim w=1.15u l=1.15u
XC5_27 X B5 cap_cmim w=1.15u l=1.15u
XC5_28 X B5 cap_cmim w=1.15u l=1.15u
XC5_29 X B5 cap_cmim w=1.15u l=1.15u
XC5_30 X B5 cap_cmim w=1.15u l=1.15u
XC5_31 X B5 cap_cmim w=1.15u l=1.15u
XC5_32 X B5 cap_cmim w=1.15u l=1.15u
XC4_1 X B4 cap_cmim w=1.15u l=1.15u
XC4_2 X B4 cap_cmim w=1.15u l=1.15u
XC4_3 X B4 cap_cmim w=1.15u l=1.15u
XC4_4 X B4 cap_cmim w=1.15u l=1.15u
XC4_5 X B4 cap_cmim w=1.15u l=1.15u
XC4_6 X B4 cap_cmim w=1.15u l=1.15u
XC4_7 X B4 cap_cmim w=1.15u l=1.15u
XC4_8 X B4 cap_cmim w=1.15u l=1.15u
XC4_9 X B4 cap_cmim w=1.15u l=1.15u
XC4_10 X B4 cap_cmim w=1.15u l=1.15u
XC4_11 X B4 cap_cmim w=1.15u l=1.15u
XC4_12 X B4 cap_cmim w=1.15u l=1.15u
XC4_13 X B4 cap_cmim w=1.15u l=1.15u
XC4_14 X B4 cap_cmim w=1.15u l=1.15u
XC4_15 X B4 cap_cmim w=1.15u l=1.15u
XC4_16 X B4 cap_cmim w=1.15u l=1.15u
XC3_1 X B3 cap_cmim w=1.15u l=1.15u
XC3_2 X B3 cap_cmim w=1.15u l=1.15u
XC3_3 X B3 cap_cmim w=1.15u l=1.15u
XC3_4 X B3 cap_cmim w=1.15u l=1.15u
XC3_5 X B3 cap_cmim w=1.15u l=1.15u
XC3_6 X B3 cap_cmim w=1.15u l=1.15u
XC3_7 X B3 cap_cmim w=1.15u l=1.15u
XC3_8 X B3 cap_cmim w=1.15u l=1.15u
XC2_1 X B2 cap_cmim w=1.15u l=1.15u
XC2_2 X B2 cap_cmim w=1.15u l=1.15u
XC2_3 X B2 cap_cmim w=1.15u l=1.15u
XC2_4 X B2 cap_cmim w=1.15u l=1.15u
XC1_1 X B1 cap_cmim w=1.15u l=1.15u
XC1_2 X B1 cap_cmim w=1.15u l=1.15u
XC0_1 X B0 cap_cmim w=1.15u l=1.15u

.ends richold_trim

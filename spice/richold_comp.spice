* richold_comp
.subckt richold_comp INP INN SWAP EN STROBE NBIAS COMP VDD VSS

* SWAP DECODE
* a path closes only while EN is high, so with EN low both inputs see
* nothing but junction and overlap capacitance
XMSWI_N SWAP_B SWAP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSWI_P SWAP_B SWAP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

XMSTA_NA STRAIGHT_B EN STRAIGHT_X VSS sg13_lv_nmos w=0.5u l=0.13u
XMSTA_NB STRAIGHT_X SWAP_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSTA_PA STRAIGHT_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSTA_PB STRAIGHT_B SWAP_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSTI_N STRAIGHT STRAIGHT_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMSTI_P STRAIGHT STRAIGHT_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

XMCRA_NA CROSS_B EN CROSS_X VSS sg13_lv_nmos w=0.5u l=0.13u
XMCRA_NB CROSS_X SWAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCRA_PA CROSS_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMCRA_PB CROSS_B SWAP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMCRI_N CROSS CROSS_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCRI_P CROSS CROSS_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SWAP PAIR
* small transmission gates, because they only charge the preamplifier
* gates and their junctions load OUT even when open
XMSP_N INP STRAIGHT PRE_P VSS sg13_lv_nmos w=0.5u l=0.13u
XMSP_P INP STRAIGHT_B PRE_P VDD sg13_lv_pmos w=0.5u l=0.13u
XMSN_N INN STRAIGHT PRE_N VSS sg13_lv_nmos w=0.5u l=0.13u
XMSN_P INN STRAIGHT_B PRE_N VDD sg13_lv_pmos w=0.5u l=0.13u
XMXP_N INN CROSS PRE_P VSS sg13_lv_nmos w=0.5u l=0.13u
XMXP_P INN CROSS_B PRE_P VDD sg13_lv_pmos w=0.5u l=0.13u
XMXN_N INP CROSS PRE_N VSS sg13_lv_nmos w=0.5u l=0.13u
XMXN_P INP CROSS_B PRE_N VDD sg13_lv_pmos w=0.5u l=0.13u

* PREAMPLIFIER TAIL
* two mirror units of 1.25 uA, cut by EN below the pair
XMT0 MIRROR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT1 MIRROR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMTE TAIL EN MIRROR VSS sg13_lv_nmos w=1u l=0.13u

* PREAMPLIFIER INPUT PAIR
* 30 um2 each for 1.0 mV of pair offset, in weak inversion for gain
XMIP PRE_OUTN PRE_P TAIL VSS sg13_lv_nmos w=10u l=3u ng=2
XMIN PRE_OUTP PRE_N TAIL VSS sg13_lv_nmos w=10u l=3u ng=2

* PREAMPLIFIER LOAD
* diode plus half-size cross-coupled PMOS roughly doubles the gain of
* a plain diode load and stays far from latching under mismatch
XMLDN PRE_OUTN PRE_OUTN VDD VDD sg13_lv_pmos w=2u l=4u
XMLXN PRE_OUTN PRE_OUTP VDD VDD sg13_lv_pmos w=1u l=4u
XMLDP PRE_OUTP PRE_OUTP VDD VDD sg13_lv_pmos w=2u l=4u
XMLXP PRE_OUTP PRE_OUTN VDD VDD sg13_lv_pmos w=1u l=4u

* STRONGARM
* input pair of 4 um2 and latch of L = 0.4 um, so that behind the
* preamplifier gain of about 6 the StrongARM adds little offset
XMSAT SA_TAIL STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMSAIP SA_DN PRE_OUTP SA_TAIL VSS sg13_lv_nmos w=4u l=1u
XMSAIN SA_DP PRE_OUTN SA_TAIL VSS sg13_lv_nmos w=4u l=1u
XMSANN SA_OUTN SA_OUTP SA_DN VSS sg13_lv_nmos w=1u l=0.4u
XMSANP SA_OUTP SA_OUTN SA_DP VSS sg13_lv_nmos w=1u l=0.4u
XMSAPN SA_OUTN SA_OUTP VDD VDD sg13_lv_pmos w=1u l=0.4u
XMSAPP SA_OUTP SA_OUTN VDD VDD sg13_lv_pmos w=1u l=0.4u

* STRONGARM RESET
XMSRON SA_OUTN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSROP SA_OUTP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSRDN SA_DN STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSRDP SA_DP STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* equal inverters keep the StrongARM load independent of the latch
* state, because a latch input here adds about 0.5 mV of hysteresis
XMBON SET SA_OUTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBOP SET SA_OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBPN RESET SA_OUTP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMBPP RESET SA_OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR LATCH
* NOR pair, SET high (PRE_P above PRE_N) drives COMP high
XMLAN_A COMP RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLAN_B COMP COMP_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLAP_A COMP RESET LATCH_XA VDD sg13_lv_pmos w=1u l=0.13u
XMLAP_B LATCH_XA COMP_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMLBN_A COMP_B SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLBN_B COMP_B COMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMLBP_A COMP_B SET LATCH_XB VDD sg13_lv_pmos w=1u l=0.13u
XMLBP_B LATCH_XB COMP VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
* about 2 fF on every fast StrongARM and latch node, estimated before
* layout
XWON SA_OUTN VSS cap_cmim w=1.14u l=1.14u
XWOP SA_OUTP VSS cap_cmim w=1.14u l=1.14u
XWDN SA_DN VSS cap_cmim w=1.14u l=1.14u
XWDP SA_DP VSS cap_cmim w=1.14u l=1.14u
XWT SA_TAIL VSS cap_cmim w=1.14u l=1.14u
XWS SET VSS cap_cmim w=1.14u l=1.14u
XWR RESET VSS cap_cmim w=1.14u l=1.14u
XWQB COMP_B VSS cap_cmim w=1.14u l=1.14u
XWXA LATCH_XA VSS cap_cmim w=1.14u l=1.14u
XWXB LATCH_XB VSS cap_cmim w=1.14u l=1.14u

.ends richold_comp

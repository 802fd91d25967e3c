* richold_tgchan
.subckt richold_tgchan VIN BUS SEL PRE PH VDD VSS

* MAIN SWITCH
* Sized to the on-resistance limit of the bootstrapped channel, 1 kOhm over
* 0.3 to 0.8 V at tt (931 Ohm at 0.55 V), because a gate of XMS's own width
* has 2.1 kOhm there and would compare track bandwidth, not switch type.
XMN VIN ON BUS VSS sg13_lv_nmos w=4u l=0.13u ng=4    ; 1 um fingers, as in XMS
XMP VIN ONB BUS VDD sg13_lv_pmos w=16u l=0.13u ng=8  ; four times the NMOS, balanced at mid-scale

* GATE DRIVE
* PRE is a port only so that the cell drops in for richold_chan. A
* transmission gate has nothing to precharge, so PRE is left unconnected.
XMAP ONB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBP ONB PH VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMBN ONB PH STACK VSS sg13_lv_nmos w=0.6u l=0.13u
XMAN STACK SEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMIP ON ONB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMIN ON ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* WIRE ESTIMATES
XWON ON VSS cap_cmim w=1.15u l=1.15u   ; 2 fF, 10 um of Metal1 to four NMOS fingers
XWONB ONB VSS cap_cmim w=1.4u l=1.4u   ; 3 fF, 15 um of Metal1 to eight PMOS fingers
.ends richold_tgchan

* richold_ota
.subckt richold_ota INP INN OUT NBIAS VDD VSS

* TAIL
* 20 units of NBIAS, 24 uA
XMT0  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT1  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT2  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT3  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT4  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT5  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT6  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT7  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT8  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT9  TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT10 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT11 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT12 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT13 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT14 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT15 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT16 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT17 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT18 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT19 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* INPUT PAIR
XMIP DRAINP INP TAIL VSS sg13_lv_nmos w=48u l=1u ng=8 ; gm/Id near 25, 48 um2 against flicker noise
XMIN DRAINN INN TAIL VSS sg13_lv_nmos w=48u l=1u ng=8

* BLEED SOURCES
* Most of the pair current comes from here, so the folding sources carry
* little more than the output branch. They have 0.6 V to spare and run in
* strong inversion, where their noise is low.
XMLP DRAINP VBL VDD VDD sg13_lv_pmos w=6u l=6u ng=4 ; 10 uA at gm/Id 4
XMLN DRAINN VBL VDD VDD sg13_lv_pmos w=6u l=6u ng=4

* INPUT CASCODES
XMKP FOLDP VCN DRAINP VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; small, it loads the folding node
XMKN FOLDN VCN DRAINN VSS sg13_lv_nmos w=4u l=0.5u ng=2

* FOLDING SOURCES
XMSP FOLDP VBP VDD VDD sg13_lv_pmos w=88u l=4u ng=8 ; 6.4 uA in weak inversion for 0.17 V of headroom, long L for output resistance
XMSN FOLDN VBP VDD VDD sg13_lv_pmos w=88u l=4u ng=8

* PMOS CASCODES
XMCP MIRROR VBPC FOLDP VDD sg13_lv_pmos w=20u l=1u ng=2 ; 20 um2, keeps the folding pole above 100 MHz
XMCN OUT    VBPC FOLDN VDD sg13_lv_pmos w=20u l=1u ng=2

* NMOS MIRROR
* The input side has no cascode, because at ff and 85 C the mirror gate
* sits too low to keep one saturated. The drain voltage difference gives
* an offset of a few mV, which the autozero removes.
XMNP  MIRROR MIRROR VSS VSS sg13_lv_nmos w=12u l=2u ng=2 ; 24 um2, mirror pole near 60 MHz
XMNN  SINK   MIRROR VSS VSS sg13_lv_nmos w=12u l=2u ng=2
XMNCN OUT    VBNC   SINK VSS sg13_lv_nmos w=24u l=2u ng=4 ; weak inversion for 0.15 V of headroom

* COMPENSATION
XCC OUT VSS cap_cmim w=36.5u l=36.5u ; 2 pF, holds the light loops near 10 MHz

* CASCODE BOOSTER
* The kit NMOS gives a cascode gain of only 20 to 30 with 0.15 V across it,
* so at OUT = 0.3 V and 85 C the plain NMOS side held the gain near 63 dB.
* A PMOS pair holds SINK at TRIODE and drives the cascode gate. Its input
* sits near 0.15 V, which only a PMOS pair can take.
XMGT BTAIL VBP VDD VDD sg13_lv_pmos w=16.5u l=4u ; 1.2 uA
XMGA VBNC SINK BTAIL VDD sg13_lv_pmos w=1u l=2u
XMGB BLD TRIODE BTAIL VDD sg13_lv_pmos w=1u l=2u
XMGL BLD BLD VSS VSS sg13_lv_nmos w=1u l=2u
XMGM VBNC BLD VSS VSS sg13_lv_nmos w=1u l=2u

* VBP REPLICA
* A quarter-size copy of one half of the input stage, with its own pair,
* bleed, input cascode, folding source and cascode at matched drain
* voltages. It carries four NBIAS units, so the folding and bleed sources
* together carry four times that less the VCN current, and the output
* branch is what is left over the pair current (4.2 to 4.9 uA over the
* corners) without depending on a small difference of large currents.
XMR0 TR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMR1 TR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMR2 TR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMR3 TR NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMRI DR INP TR VSS sg13_lv_nmos w=18u l=1u ng=3 ; pair density, so TR follows TAIL
XMRL DR VBL VDD VDD sg13_lv_pmos w=1.5u l=6u
XMRK VBP VCN DR VSS sg13_lv_nmos w=3.2u l=0.5u ng=2 ; input cascode density
XMRS SOURCEB VBP VDD VDD sg13_lv_pmos w=22u l=4u ng=2
XMRC VBP VBPC SOURCEB VDD sg13_lv_pmos w=7.3u l=1u ; PMOS cascode density

* VBL
XMBL0 VBL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMBL1 VBL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMBLD VBL VBL VDD VDD sg13_lv_pmos w=1.5u l=6u

* VCN
* The diode stands on TR, so the cascode gates follow the input common
* mode at every corner. Its current comes from VBL and not from VBP, which
* would leave the replica a state with no current.
XMBS VCN VBL VDD VDD sg13_lv_pmos w=1.5u l=22u ; 0.7 uA
XMBU VCN VCN TR VSS sg13_lv_nmos w=0.3u l=6u ; narrow and long, 0.55 V

* VBPC
* A diode at the cascode density over a triode device sets the folding
* sources 0.16 to 0.19 V below VDD.
XMB2 VBPC NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMBD VBPC VBPC P1 VDD sg13_lv_pmos w=5.9u l=1u
XMBT P1 VBPC VDD VDD sg13_lv_pmos w=1u l=2u

* TRIODE
* the same arrangement in NMOS sets the booster target, SINK near 0.15 V
XMBQ BIASN VBP VDD VDD sg13_lv_pmos w=12u l=4u ; 0.8 uA
XMBR VBNR VBPC BIASN VDD sg13_lv_pmos w=1.5u l=1u
XMBN VBNR VBNR TRIODE VSS sg13_lv_nmos w=8u l=4u
XMBY TRIODE VBNR VSS VSS sg13_lv_nmos w=0.35u l=0.8u

* WIRE LOADS
* estimates before layout: the folding nodes run from the wide folding
* source to both cascodes, MIRROR spans both mirror gates, TAIL the 20 units
XWFP FOLDP VSS cap_cmim w=3u l=3u
XWFN FOLDN VSS cap_cmim w=3u l=3u
XWM MIRROR VSS cap_cmim w=2.5u l=2.5u
XWS SINK VSS cap_cmim w=2u l=2u
XWDP DRAINP VSS cap_cmim w=2u l=2u
XWDN DRAINN VSS cap_cmim w=2u l=2u
XWT TAIL VSS cap_cmim w=2.5u l=2.5u

.ends richold_ota

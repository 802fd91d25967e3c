* richold_ota
.subckt richold_ota INP INN OUT NBIAS VDD VSS

* TAIL
* 24 units of NBIAS, 29 uA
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
XMT20 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT21 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT22 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMT23 TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* INPUT PAIR
XMIP DRAINP INP TAIL VSS sg13_lv_nmos w=24u l=1u ng=4 ; gm/Id about 21, 24 um2 against flicker noise
XMIN DRAINN INN TAIL VSS sg13_lv_nmos w=24u l=1u ng=4

* INPUT CASCODES
* The output conductance of the pair alone would cap the gain near 60 dB.
* The cascodes hold its drains about 0.18 V above TAIL.
XMKP FOLDP VCN DRAINP VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; kept small because it loads the folding node
XMKN FOLDN VCN DRAINN VSS sg13_lv_nmos w=4u l=0.5u ng=2

* FOLDING SOURCES
XMSP FOLDP VBP VDD VDD sg13_lv_pmos w=80u l=2u ng=8 ; 15.6 uA at gm/Id 16, long L for output resistance
XMSN FOLDN VBP VDD VDD sg13_lv_pmos w=80u l=2u ng=8

* PMOS CASCODES
XMCP MIRROR VBPC FOLDP VDD sg13_lv_pmos w=16u l=1u ng=4 ; 2 uA in weak inversion, saturated at 0.13 V
XMCN OUT    VBPC FOLDN VDD sg13_lv_pmos w=16u l=1u ng=4

* NMOS MIRROR
* The input side has no cascode, because at ff and 85 C the mirror gate
* sits too low to keep one saturated. The drain voltage difference gives
* an offset of about 1 mV, which the autozero removes.
XMNP  MIRROR MIRROR VSS VSS sg13_lv_nmos w=6u l=2u       ; gm/Id about 20, saturated at 0.13 V
XMNN  SINK   MIRROR VSS VSS sg13_lv_nmos w=6u l=2u
XMNCN OUT    VBNC   SINK VSS sg13_lv_nmos w=12u l=2u ng=2 ; long L because the kit NMOS has little intrinsic gain

* COMPENSATION
XCC OUT VSS cap_cmim w=36.5u l=36.5u ; 2 pF, holds the light loops below 11 MHz

* VBP
* two units, 2.9 uA into a replica of one folding branch
XMB0 VBP NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMB1 VBP NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMBP SOURCEB VBP VDD VDD sg13_lv_pmos w=15.6u l=2u
XMBC VBP VBPC SOURCEB VDD sg13_lv_pmos w=3.9u l=1u

* VBPC
XMB2 VBPC NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMBD VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=2.8u ; leaves 0.2 V on the folding sources

* VBNC
* A triode device under a cascode replica sets SINK near 0.15 V, and the
* drop follows temperature like the saturation voltage of the mirror.
XMBQ BIASN VBP VDD VDD sg13_lv_pmos w=7.8u l=2u ; half a replica branch, 1.5 uA
XMBR VBNC VBPC BIASN VDD sg13_lv_pmos w=1.95u l=1u
XMBN VBNC VBNC TRIODE VSS sg13_lv_nmos w=9u l=2u ; cascode current density
XMBY TRIODE VBNC VSS VSS sg13_lv_nmos w=0.5u l=0.8u ; W/L 7 times below XMBN sets the 0.15 V

* VCN
* The diode stands on TAIL, so the cascode gates follow the input common
* mode at every corner. Its 1.5 uA is taken from the pair.
XMBS VCN VBP VDD VDD sg13_lv_pmos w=7.8u l=2u
XMBU VCN VCN TAIL VSS sg13_lv_nmos w=0.3u l=4u ; narrow and long, 0.6 V at 1.5 uA

.ends richold_ota

* Small-signal fixture of the stability and noise benches: the idle main
* switches on bus A, the OTA with its bias and the nodesets that let its
* operating point converge directly, and the static controls of the core.

* IDLE SWITCHES ON BUS A
* off main switches of the 14 channels outside the core that do not
* track, each input behind its own 5 kOhm
.subckt idle_switch A VSS
VIN IN VSS 0.55
RIN IN CHIN 5k
XMS CHIN VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=2
.ends idle_switch

.subckt idle_bus A VSS
XI0 A VSS idle_switch
XI1 A VSS idle_switch
XI2 A VSS idle_switch
XI3 A VSS idle_switch
XI4 A VSS idle_switch
XI5 A VSS idle_switch
XI6 A VSS idle_switch
XI7 A VSS idle_switch
XI8 A VSS idle_switch
XI9 A VSS idle_switch
XI10 A VSS idle_switch
XI11 A VSS idle_switch
XI12 A VSS idle_switch
XI13 A VSS idle_switch
.ends idle_bus

* BIASED OTA
* The kit's PSP model has no voltage limiting, and from the default start
* Newton does not converge on the OTA, so each operating point took about
* 1600 iterations of gmin stepping. Nodesets on every inner node, centred
* over the corners, let it converge directly in about 50.
.subckt biased_ota INP INN OUT NBIAS VDD VSS
IBIAS VDD IB 5u
XBIAS IB NBIAS VDD VSS richold_bias
XOTA INP INN OUT NBIAS VDD VSS richold_ota
.nodeset v(ib)=0.34 v(nbias)=0.34
.nodeset v(xota.tail)={vdd-0.88} v(xota.tr)={vdd-0.88} v(xota.drainp)={vdd-0.68}
.nodeset v(xota.drainn)={vdd-0.68} v(xota.dr)={vdd-0.70} v(xota.foldp)={vdd-0.17}
.nodeset v(xota.foldn)={vdd-0.17} v(xota.sourceb)={vdd-0.17} v(xota.p1)={vdd-0.18}
.nodeset v(xota.biasn)={vdd-0.13} v(xota.vbp)={vdd-0.40} v(xota.vbpc)={vdd-0.59}
.nodeset v(xota.vbl)={vdd-0.84} v(xota.vcn)=0.83 v(xota.mirror)=0.25 v(xota.sink)=0.15
.nodeset v(xota.triode)=0.16 v(xota.vbnc)=0.37 v(xota.vbnr)=0.36 v(xota.bld)=0.29
.nodeset v(xota.btail)=0.73
.ends biased_ota

* CORE CONTROLS
* phases held in one state, both channel cells of the core idle, and the
* neutral trim code 32
.subckt core_controls PH1 PH1E PH2 SEL0 PRE0 SEL16 PRE16 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 VIN0 VDD VSS params: track=1
VTRACK TRACKSRC VSS {track*vdd}
VHOLD HOLDSRC VSS {(1-track)*vdd}
RPH1 TRACKSRC PH1 1k
RPH1E TRACKSRC PH1E 1k
RPH2 HOLDSRC PH2 1k
RSEL0 VSS SEL0 1k
RPRE0 VSS PRE0 1k
RSEL16 VSS SEL16 1k
RPRE16 VSS PRE16 1k
RCODE5 VDD CODE5 1k
RCODE4 VSS CODE4 1k
RCODE3 VSS CODE3 1k
RCODE2 VSS CODE2 1k
RCODE1 VSS CODE1 1k
RCODE0 VSS CODE0 1k
VIN VINSRC VSS 0.55
RIN VINSRC VIN0 5k
.ends core_controls

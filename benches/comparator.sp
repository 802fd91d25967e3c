richold comparator threshold against the OTA follower, both swap states

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
XBIAS ibias nbias vdd 0 richold_bias

* TIMING
.param tslot=1562.5n tfirst=1562.5n tramp=10n tpulse=30n tread=770n
.param ndecision=9 span=40m kickspan=2.5m
.param tswap={tfirst + (ndecision - 0.5)*tslot}
.csparam tslot=tslot
.csparam tfirst=tfirst
.csparam tramp=tramp
.csparam tread=tread
.csparam ndecision=ndecision
.csparam span=span
.csparam kickspan=kickspan
.csparam supply=vdd

* STAIRCASE
* the control section rewrites this PWL before every decision
VSTAIR stair 0 pwl(0 0.55 1u 0.55)
RSTAIR stair stair_in 5k

* OUT FROM THE OTA FOLLOWER
XOTA stair_in inp inp nbias vdd 0 richold_ota
* OUT's load at the strobe during calibration: S_fb still closed onto bus A
* and Ch, the DAC off. An AC run of the stability bench's hold loop without
* its OTA gives 0.66 pF at tt, which this capacitor matches.
XCOUT inp 0 cap_cmim w=20.9u l=20.9u

* REFERENCE
VREF vref_source 0 0.55
RREF vref_source inn 200

* CONTROLS
* STROBE rises in 2 ns. The corners every 50 ps over its first 3 ns are
* breakpoints, which hold the time step to 50 ps through the StrongARM's
* race. At the project's reltol of 1e-4 without them, a decision 0.04 mV
* from the threshold of seed 24 came out wrong and its threshold moved by
* two search steps against reltol 1e-6.
VSTROBE strobe_source 0 pwl(0 0 0.05n {0.025*vdd} 0.10n {0.05*vdd} 0.15n {0.075*vdd}
+ 0.20n {0.1*vdd} 0.25n {0.125*vdd} 0.30n {0.15*vdd} 0.35n {0.175*vdd} 0.40n {0.2*vdd}
+ 0.45n {0.225*vdd} 0.50n {0.25*vdd} 0.55n {0.275*vdd} 0.60n {0.3*vdd}
+ 0.65n {0.325*vdd} 0.70n {0.35*vdd} 0.75n {0.375*vdd} 0.80n {0.4*vdd}
+ 0.85n {0.425*vdd} 0.90n {0.45*vdd} 0.95n {0.475*vdd} 1n {0.5*vdd} 1.05n {0.525*vdd}
+ 1.10n {0.55*vdd} 1.15n {0.575*vdd} 1.20n {0.6*vdd} 1.25n {0.625*vdd} 1.30n {0.65*vdd}
+ 1.35n {0.675*vdd} 1.40n {0.7*vdd} 1.45n {0.725*vdd} 1.50n {0.75*vdd}
+ 1.55n {0.775*vdd} 1.60n {0.8*vdd} 1.65n {0.825*vdd} 1.70n {0.85*vdd}
+ 1.75n {0.875*vdd} 1.80n {0.9*vdd} 1.85n {0.925*vdd} 1.90n {0.95*vdd}
+ 1.95n {0.975*vdd} 2n {vdd} 2.05n {vdd} 2.10n {vdd} 2.15n {vdd} 2.20n {vdd}
+ 2.25n {vdd} 2.30n {vdd} 2.35n {vdd} 2.40n {vdd} 2.45n {vdd} 2.50n {vdd} 2.55n {vdd}
+ 2.60n {vdd} 2.65n {vdd} 2.70n {vdd} 2.75n {vdd} 2.80n {vdd} 2.85n {vdd} 2.90n {vdd}
+ 2.95n {vdd} 3n {vdd} {tpulse+2n} {vdd} {tpulse+4n} 0 {tslot} 0) r=0 td={tfirst}
RSTROBE strobe_source strobe 500
* EN is high from the start, because with EN low the preamplifier gates
* float and the operating point falls back to a transient one
VEN en_source 0 {vdd}
REN en_source en 1k
VSWAP swap_source 0 pwl(0 0 {tswap} 0 {tswap + 2n} {vdd})
RSWAP swap_source swap 1k

* COMPARATOR
XCOMP inp inn swap en strobe nbias comp vdd 0 richold_comp
XCLOAD comp 0 cap_cmim w=2.55u l=2.55u

* OPERATING POINT
* From the default start Newton converges on neither the OTA nor the SR
* latch, and gmin stepping leaves the latch balanced near 0.64 V until the
* first strobe. The nodesets put the latch in its COMP low state and every
* bias node near its level, centred over the corners. VBPC is the tight
* one, and 40 mV off it sends ss_hot back to gmin stepping.
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(inp)=0.55
.nodeset v(xota.tail)={vdd-0.89} v(xota.tr)={vdd-0.89} v(xota.drainp)={vdd-0.68}
.nodeset v(xota.drainn)={vdd-0.68} v(xota.dr)={vdd-0.69} v(xota.foldp)={vdd-0.17}
.nodeset v(xota.foldn)={vdd-0.17} v(xota.sourceb)={vdd-0.17} v(xota.p1)={vdd-0.18}
.nodeset v(xota.biasn)={vdd-0.13} v(xota.vbp)={vdd-0.41} v(xota.vbpc)={vdd-0.60}
.nodeset v(xota.vbl)={vdd-0.84} v(xota.vcn)=0.83 v(xota.mirror)=0.25 v(xota.sink)=0.15
.nodeset v(xota.triode)=0.16 v(xota.vbnc)=0.37 v(xota.vbnr)=0.36 v(xota.bld)=0.29
.nodeset v(xota.btail)=0.73
.nodeset v(xcomp.mirror)=0.30 v(xcomp.tail)=0.30 v(xcomp.sa_tail)={vdd-0.47}
.nodeset v(xcomp.pre_outn)={vdd-0.54} v(xcomp.pre_outp)={vdd-0.53}
.nodeset v(comp)=0 v(xcomp.comp_b)={vdd} v(xcomp.latch_xa)=0.19 v(xcomp.latch_xb)={vdd}

.control
set num_threads=1
save v(inp) v(inn) v(comp)

.endc
.include $ROOT/benches/comparator_search.ctl

.end

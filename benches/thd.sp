richold thd: 0.5 Vpp 15 kHz on channel 3 in single-channel mode, 128 held values

* In single-channel mode the logic holds channel 3 on SEL and PRE, the
* neutral code and CAL_DONE, and none of it switches, so static levels stand
* in for it here. Each of the 14 idle channels outside the core is reduced
* to what bus A sees of it: the main switch with its gate clamp and the
* estimated gate wiring. Every other device of richold_top is kept.

.param slot=1562.5n
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/clock.inc

* IDLE CHANNEL
* the main switch, gate clamp and gate wiring of richold_chan_wired with
* SEL and PRE low, so OFF is high
.subckt idle_channel VIN BUS VDD VSS
XMS VIN GATE BUS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMCC GATE VDD CLAMP VSS sg13_lv_nmos w=0.6u l=0.13u
XMCL CLAMP VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XWG GATE VSS cap_cmim w=1.6u l=1.6u
.ends idle_channel

* SUPPLY, REFERENCE, BIAS
VGND VSS 0 0
VDD VDD 0 PWL(0 0 100n {vdd})
VREFS REFS 0 0.55
RREF REFS VREF 200
IBIAS VDD IBIAS 5u

* LOGIC LEVELS
VSEL3 SEL3 0 {vdd}
VPRE3 PRE3 0 {vdd}
VIDLE IDLELOW 0 0
VTRIM5 TRIM5 0 {vdd}
VTRIM4 TRIM4 0 0
VTRIM3 TRIM3 0 0
VTRIM2 TRIM2 0 0
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0
VDONE CAL_DONE 0 PWL(0 0 {1.25*slot} 0 {1.25*slot+2n} {vdd})
VCMPEN CMPEN 0 0
VSWAP SWAP 0 0
VCHAN3 CHAN3 0 0
VCHAN2 CHAN2 0 0
VCHAN1 CHAN1 0 {vdd}
VCHAN0 CHAN0 0 {vdd}

* INPUTS THROUGH 5 KOHM
* 15 kHz is 3 cycles in 128 samples at 640 kS/s
VS3 SRC3 0 SIN(0.55 0.25 15k 0 0 30)
RS3 SRC3 VIN3 5k
VS0 SRC0 0 0.55
RS0 SRC0 VIN0 5k
VS1 SRC1 0 0.55
RS1 SRC1 VIN1 5k
VS2 SRC2 0 0.55
RS2 SRC2 VIN2 5k
VS4 SRC4 0 0.55
RS4 SRC4 VIN4 5k
VS5 SRC5 0 0.55
RS5 SRC5 VIN5 5k
VS6 SRC6 0 0.55
RS6 SRC6 VIN6 5k
VS7 SRC7 0 0.55
RS7 SRC7 VIN7 5k
VS8 SRC8 0 0.55
RS8 SRC8 VIN8 5k
VS9 SRC9 0 0.55
RS9 SRC9 VIN9 5k
VS10 SRC10 0 0.55
RS10 SRC10 VIN10 5k
VS11 SRC11 0 0.55
RS11 SRC11 VIN11 5k
VS12 SRC12 0 0.55
RS12 SRC12 VIN12 5k
VS13 SRC13 0 0.55
RS13 SRC13 VIN13 5k
VS14 SRC14 0 0.55
RS14 SRC14 VIN14 5k
VS15 SRC15 0 0.55
RS15 SRC15 VIN15 5k

* BLOCKS OF RICHOLD_TOP
XBIAS IBIAS NBIAS VDD VSS richold_bias
XPHASE CLK CMPEN PH1 PH1E PH2 STROBE VDD VSS richold_phase
XCORE A X OUT VIN0 VREF IDLELOW IDLELOW IDLELOW IDLELOW PH1 PH1E PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDD VSS richold_core
XCH3 VIN3 A SEL3 PRE3 PH1 VDD VSS richold_chan_wired
XFB OUT A VDD VDD PH2 VDD VSS richold_chan_wired
XOTA VREF X OUT NBIAS VDD VSS richold_ota
XCOMP OUT VREF SWAP CMPEN STROBE NBIAS COMP VDD VSS richold_comp
XWA A VSS cap_cmim w=9.4u l=9.4u
XWO OUT VSS cap_cmim w=5.7u l=5.7u
XWP1 PH1 VSS cap_cmim w=8u l=8u
XWP2 PH2 VSS cap_cmim w=4u l=4u
XWPE PH1E VSS cap_cmim w=2.5u l=2.5u

* IDLE CHANNELS
XI1 VIN1 A VDD VSS idle_channel
XI2 VIN2 A VDD VSS idle_channel
XI4 VIN4 A VDD VSS idle_channel
XI5 VIN5 A VDD VSS idle_channel
XI6 VIN6 A VDD VSS idle_channel
XI7 VIN7 A VDD VSS idle_channel
XI8 VIN8 A VDD VSS idle_channel
XI9 VIN9 A VDD VSS idle_channel
XI10 VIN10 A VDD VSS idle_channel
XI11 VIN11 A VDD VSS idle_channel
XI12 VIN12 A VDD VSS idle_channel
XI13 VIN13 A VDD VSS idle_channel
XI14 VIN14 A VDD VSS idle_channel
XI15 VIN15 A VDD VSS idle_channel

* SAR LOAD
VSARC SARC 0 PULSE(0 {vdd} 11n 2n 2n {slot/2-14n} {slot})
XSAR OUT SARC CAL_DONE VDD VSS sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 10n 209375.00n 0 20n uic
wrdata thd.txt v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

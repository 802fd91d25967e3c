richold_chan bench: precharge, single-channel tracking, steps, hold switch, idle

.param slot=1562.5n half=781.25n

* SUPPLY
* Full supply from t = 0 with every control low, so the operating point is
* the idle state and every inner node of the cells is driven.
VDD VDD 0 {vdd}
VDDC VDD VDDC 0
VDDF VDD VDDF 0
VDDP VDD VDDP 0

* PHASES
* PH1 is high from 10 ns to 782 ns of each slot and PH2 from 784 ns to
* 5 ns into the next slot. SEL and PRE move 10 ns after CLK falls.
VPH1 PH1S 0 PULSE(0 {vdd} 9n 2n 2n 771.25n {slot})
VPH2 PH2S 0 PULSE(0 {vdd} 784.25n 2n 2n 780.25n {slot})
RPH1 PH1S PH1 500
RPH2 PH2S PH2 500

* CHANNEL CONTROLS
VPRE PRES 0 PWL(0 0 {half+9n} 0 {half+11n} {vdd} {slot+half+9n} {vdd} {slot+half+11n} 0)
VSEL SELS 0 PWL(0 0 {slot+half+9n} 0 {slot+half+11n} {vdd} {5*slot+half+9n} {vdd} {5*slot+half+11n} 0)
RPRE PRES PRE 500
RSEL SELS SEL 500

* INPUT
* tracks 0.3 V in slot 2, then steps of +0.5, -0.5 and +0.25 V into slots 3 to 5
VSRC SRC 0 PWL(0 0.3 {2*slot+half+9n} 0.3 {2*slot+half+11n} 0.8 {3*slot+half+9n} 0.8
+ {3*slot+half+11n} 0.3 {4*slot+half+9n} 0.3 {4*slot+half+11n} 0.55)
RSRC SRC VIN 5k

* OTA OUTPUT DURING HOLD
* OUT returns to the X level in track and holds the last tracked level in hold
VOUT OUTS 0 PWL(0 0.55 {2*slot+half+3n} 0.55 {2*slot+half+8n} 0.3 {3*slot+3n} 0.3 {3*slot+8n} 0.55
+ {3*slot+half+3n} 0.55 {3*slot+half+8n} 0.8 {4*slot+3n} 0.8 {4*slot+8n} 0.55
+ {4*slot+half+3n} 0.55 {4*slot+half+8n} 0.3 {5*slot+3n} 0.3 {5*slot+8n} 0.55)
ROUT OUTS OUT 100

* CHANNEL UNDER TEST AND S_FB
XCH VIN BUS SEL PRE PH1 VDDC 0 richold_chan_wired
XFB OUT BUS VDDF VDDF PH2 VDDF 0 richold_chan_wired

* BUS LOAD
* Ch on the X node, which the OTA holds near VREF in track
XCH0 XTOP BUS cap_cmim w=44.8u l=44.8u
VX XS 0 0.55
RX XS XTOP 100
XWIRE BUS 0 cap_cmim w=14.1u l=14.1u ; 0.3 pF of bus wiring

* the other 16 channel switches, off, with their inputs near mid-scale
XOFF BUS 0 OTHER 0 sg13_lv_nmos w=32u l=0.13u ng=32
VOTHER OTHERS 0 0.55
ROTHER OTHERS OTHER 5k

* RON PROBES
* Three more channels at 0.3, 0.55 and 0.8 V each sink about 3 uA from
* their BUS through 25 kOhm to 0.1 V below the input.
VP1 P1S 0 0.3
VP2 P2S 0 0.55
VP3 P3S 0 0.8
RP1 P1S P1IN 5k
RP2 P2S P2IN 5k
RP3 P3S P3IN 5k
XP1 P1IN P1BUS SEL PRE PH1 VDDP 0 richold_chan_wired
XP2 P2IN P2BUS SEL PRE PH1 VDDP 0 richold_chan_wired
XP3 P3IN P3BUS SEL PRE PH1 VDDP 0 richold_chan_wired
VL1 L1S 0 0.2
VL2 L2S 0 0.45
VL3 L3S 0 0.7
RL1 P1BUS L1S 25k
RL2 P2BUS L2S 25k
RL3 P3BUS L3S 25k

* INITIAL STATE
* Bus A sees only off switches, whose leakage at ss_cold is too small for
* the operating point to converge, and a nodeset does not help. It starts
* at mid-scale instead, as S_fb leaves it.
.ic v(BUS)=0.55
* In an idle cell with SEL and PRE low, BOTTOM and SINK are held by leakage
* alone, and at tt and ss_cold the operating point search folds there (gmin
* stepping stalls at 6.4e-12 S) even from nodesets at the leakage solution.
* They start at VSS, where the cell's turn-off leaves them.
.ic v(xch.xcell.BOTTOM)=0 v(xch.xcell.SINK)=0 v(xp1.xcell.BOTTOM)=0 v(xp1.xcell.SINK)=0
.ic v(xp2.xcell.BOTTOM)=0 v(xp2.xcell.SINK)=0 v(xp3.xcell.BOTTOM)=0 v(xp3.xcell.SINK)=0

.options method=gear reltol=1e-5 trtol=7 vntol=1e-7

.control
set num_threads=1
save v(VDD) v(SRC) v(BUS) v(OUT) v(VIN) v(SEL) v(PRE) v(PH1) v(PH2) i(VDDC)
+ v(P1IN) v(P1BUS) v(P2IN) v(P2BUS) v(P3IN) v(P3BUS)
+ v(xch.xcell.GATE) v(xch.xcell.TOP) v(xch.xcell.BOTTOM) v(xch.xcell.PASS) v(xch.xcell.SHADOW)
+ v(xch.xcell.CHAIN) v(xch.xcell.CLAMP) v(xch.xcell.SCLAMP) v(xch.xcell.OFF) v(xch.xcell.STACK)
+ v(xfb.xcell.GATE) v(xfb.xcell.TOP) v(xfb.xcell.BOTTOM) v(xfb.xcell.PASS) v(xfb.xcell.SHADOW)
+ v(xfb.xcell.CHAIN) v(xfb.xcell.CLAMP) v(xfb.xcell.SCLAMP) v(xfb.xcell.OFF) v(xfb.xcell.STACK)
tran 5n 10937.5n

.endc
.include $ROOT/benches/chan_figures.ctl

.end

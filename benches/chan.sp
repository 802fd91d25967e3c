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

let slot = 1562.5e-9
let half = 781.25e-9
let failed = 0
define vmax(a, b) (a + b + abs(a - b)) / 2
define vmin(a, b) (a + b - abs(a - b)) / 2

* meas prints its result as name = value, which would read as a figure,
* so every meas writes to measures.log instead

* TRACKING ERROR AT THE SAMPLING INSTANT
let track_error = v(BUS) - v(SRC)
let settle = 0
let k = 2
while k < 6
  let when = k * slot + half
  let error = -1
  meas tran error FIND track_error AT=$&when >> measures.log
  if error = -1
    let failed = 1
  end
  let settle = vmax(settle, abs(error))
  let k = k + 1
end

* HOLD SWITCH ERROR AT THE END OF HOLD
let hold_error = v(BUS) - v(OUT)
let hold_settle = 0
let k = 2
while k < 6
  let when = (k + 1) * slot - 0.5e-9
  let error = -1
  meas tran error FIND hold_error AT=$&when >> measures.log
  if error = -1
    let failed = 1
  end
  let hold_settle = vmax(hold_settle, abs(error))
  let k = k + 1
end

* RON FROM THE PROBES
let when = 4 * slot + half
let ron_max = 0
let ron_p1 = (v(P1IN) - v(P1BUS)) * 25e3 / (v(P1BUS) - 0.2)
let ron_p2 = (v(P2IN) - v(P2BUS)) * 25e3 / (v(P2BUS) - 0.45)
let ron_p3 = (v(P3IN) - v(P3BUS)) * 25e3 / (v(P3BUS) - 0.7)
foreach probe ron_p1 ron_p2 ron_p3
  let ron = -1
  meas tran ron FIND $probe AT=$&when >> measures.log
  if ron = -1
    let failed = 1
  end
  let ron_max = vmax(ron_max, ron)
end

* JUNCTIONS AT TURN-OFF
* Slots 1 to 6 hold four turn-offs of the channel and six of S_fb.
let start = slot
let stop = 7 * slot
let top_min = 1
let bottom_min = 1
foreach cell xch xfb
  let top_margin = v({$cell}.xcell.TOP) - v(VDD)
  let low = 1
  meas tran low MIN top_margin FROM=$&start TO=$&stop >> measures.log
  if low = 1
    let failed = 1
  end
  let top_min = vmin(top_min, low)
  let low = 1
  meas tran low MIN v({$cell}.xcell.BOTTOM) FROM=$&start TO=$&stop >> measures.log
  if low = 1
    let failed = 1
  end
  let bottom_min = vmin(bottom_min, low)
end

* OXIDE VOLTAGES
* gate to source and gate to drain of every device, and the boost
* capacitor, in both cells
let oxide = 0
foreach cell xch xfb
  let gate = v({$cell}.xcell.GATE)
  let top = v({$cell}.xcell.TOP)
  let bottom = v({$cell}.xcell.BOTTOM)
  let pass = v({$cell}.xcell.PASS)
  let shadow = v({$cell}.xcell.SHADOW)
  let clamp = v({$cell}.xcell.CLAMP)
  let sclamp = v({$cell}.xcell.SCLAMP)
  let off = v({$cell}.xcell.OFF)
  let oxide = vmax(oxide, abs(top - bottom))
  let oxide = vmax(oxide, abs(pass - top))
  let oxide = vmax(oxide, abs(pass - gate))
  let oxide = vmax(oxide, abs(pass - shadow))
  let oxide = vmax(oxide, abs(shadow - top))
  let oxide = vmax(oxide, abs(shadow - bottom))
  let oxide = vmax(oxide, abs(gate - top))
  let oxide = vmax(oxide, abs(gate - v(VDD)))
  let oxide = vmax(oxide, abs(v(VDD) - clamp))
  let oxide = vmax(oxide, abs(v(VDD) - shadow))
  let oxide = vmax(oxide, abs(v(VDD) - sclamp))
  let oxide = vmax(oxide, abs(off - clamp))
  let oxide = vmax(oxide, abs(off - sclamp))
  let oxide = vmax(oxide, abs(off - bottom))
  let oxide = vmax(oxide, abs(off))
end

* the devices on the ports, whose nodes differ between the two cells
let oxide = vmax(oxide, abs(v(xch.xcell.GATE) - v(VIN)))
let oxide = vmax(oxide, abs(v(xch.xcell.GATE) - v(BUS)))
let oxide = vmax(oxide, abs(v(xch.xcell.SHADOW) - v(VIN)))
let oxide = vmax(oxide, abs(v(PH1) - v(VDD)))
let oxide = vmax(oxide, abs(v(PH1) - v(xch.xcell.PASS)))
let oxide = vmax(oxide, abs(v(PH1) - v(xch.xcell.CHAIN)))
let oxide = vmax(oxide, abs(v(PH1) - v(xch.xcell.OFF)))
let oxide = vmax(oxide, abs(v(PH1) - v(xch.xcell.STACK)))
let oxide = vmax(oxide, abs(v(SEL) - v(xch.xcell.CHAIN)))
let oxide = vmax(oxide, abs(v(SEL) - v(xch.xcell.BOTTOM)))
let oxide = vmax(oxide, abs(v(SEL) - v(xch.xcell.OFF)))
let oxide = vmax(oxide, abs(v(SEL) - v(xch.xcell.STACK)))
let oxide = vmax(oxide, abs(v(SEL) - v(VDD)))
let oxide = vmax(oxide, abs(v(SEL)))
let oxide = vmax(oxide, abs(v(xfb.xcell.GATE) - v(OUT)))
let oxide = vmax(oxide, abs(v(xfb.xcell.GATE) - v(BUS)))
let oxide = vmax(oxide, abs(v(xfb.xcell.SHADOW) - v(OUT)))
let oxide = vmax(oxide, abs(v(PH2) - v(VDD)))
let oxide = vmax(oxide, abs(v(PH2) - v(xfb.xcell.PASS)))
let oxide = vmax(oxide, abs(v(PH2) - v(xfb.xcell.CHAIN)))
let oxide = vmax(oxide, abs(v(PH2) - v(xfb.xcell.OFF)))
let oxide = vmax(oxide, abs(v(PH2) - v(xfb.xcell.STACK)))
let oxide = vmax(oxide, abs(v(VDD) - v(xfb.xcell.CHAIN)))
let oxide = vmax(oxide, abs(v(VDD) - v(xfb.xcell.BOTTOM)))
let oxide = vmax(oxide, abs(v(VDD) - v(xfb.xcell.OFF)))
let oxide = vmax(oxide, abs(v(VDD) - v(xfb.xcell.STACK)))

* Steady windows are the last 100 ns of each track and hold interval
* after the first precharge.
let vox = 0
let k = 0
while k < 7
  let start = (k + 1) * slot - 100e-9
  let stop = (k + 1) * slot - 2e-9
  let peak = -1
  meas tran peak MAX oxide FROM=$&start TO=$&stop >> measures.log
  if peak = -1
    let failed = 1
  end
  let vox = vmax(vox, peak)
  if k > 0
    let start = k * slot + half - 100e-9
    let stop = k * slot + half - 1e-9
    let peak = -1
    meas tran peak MAX oxide FROM=$&start TO=$&stop >> measures.log
    if peak = -1
      let failed = 1
    end
    let vox = vmax(vox, peak)
  end
  let k = k + 1
end

* IDLE CURRENT
* one whole slot after SEL has dropped, so the PH edges average out
let start = 6 * slot
let stop = 7 * slot
let idle = -1
meas tran idle AVG i(VDDC) FROM=$&start TO=$&stop >> measures.log
if idle = -1
  let failed = 1
end

if failed = 0
  echo "ron_max_ohm = $&ron_max"
  let settle_uv = settle * 1e6
  let hold_settle_uv = hold_settle * 1e6
  let idle_ua = abs(idle) * 1e6
  echo "settle_uv = $&settle_uv"
  echo "hold_settle_uv = $&hold_settle_uv"
  echo "top_min_v = $&top_min"
  echo "bottom_min_v = $&bottom_min"
  echo "vox_max_v = $&vox"
  echo "idle_ua = $&idle_ua"
else
  echo "chan bench: a measurement failed"
end
.endc

.end

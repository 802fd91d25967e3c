* Reads the channel bench's nodes (SRC, BUS, OUT, the Ron probes, VDDC and
* the inner nodes of xch and xfb) after its transient over seven slots.
.control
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

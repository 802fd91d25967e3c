richold OTA loop gain, track and hold

* The channel switch and S_fb are bootstrapped, so their gates have no DC
* state. Each is replaced here by a device of the same size as the main
* switch of richold_chan, with its gate held 0.94 vdd above its input by a
* floating source, which is the on state that the boost capacitor gives
* (183 fF against about 12 fF on GATE). The loop is broken at the OTA
* inverting input and measured by the two injections of Tian's method.

.param vinject=1 iinject=0
.param vboost={0.94*vdd}

* TRACK LOOP
* The DAC is off OUT and reset to VREF, and the channel drives bus A.
.subckt track_loop CHIN VREF OUT VDD VSS
IBIAS VDD IB 5u
XBIAS IB NBIAS VDD VSS richold_bias
VREFS VREFSRC VSS 0.55
RREF VREFSRC VREF 200
XOTA VREF INN OUT NBIAS VDD VSS richold_ota
VPROBE X INN dc 0 ac {vinject}
IPROBE VSS X dc 0 ac {iinject}
VPH1E PH1ESRC VSS {vdd}
RPH1E PH1ESRC PH1E 1k
XHOLD A X OUT PH1E VDD VSS richold_hold
XTRIM X VDD VSS VSS VSS VSS VSS VSS VREF VDD VSS richold_trim
XCX X VSS cap_cmim w=8.1u l=8.1u      ; X wiring estimate, 0.1 pF
XCA A VSS cap_cmim w=14.1u l=14.1u    ; idle switches and bus wiring, 0.3 pF
VBOOST GATE CHIN {vboost}
XMCH CHIN GATE A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMFB OUT VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCO OUT VSS cap_cmim w=18.2u l=18.2u  ; OUT wiring and switches, 0.5 pF
XDAC OUT VREF VSS VDD VDD VSS sar_load_static
.ends track_loop

* HOLD LOOP
* X has no DC path in hold. A noiseless 1 GOhm ties it to OUT shifted by
* the held level, which sets the operating point and acts below 60 Hz only.
.subckt hold_loop OUT VREF VDD VSS params: vhold=0.55
IBIAS VDD IB 5u
XBIAS IB NBIAS VDD VSS richold_bias
VREFS VREFSRC VSS 0.55
RREF VREFSRC VREF 200
XOTA VREF INN OUT NBIAS VDD VSS richold_ota
VPROBE X INN dc 0 ac {vinject}
IPROBE VSS X dc 0 ac {iinject}
RDC X LEVEL 1G noisy=0
VLEVEL LEVEL OUT {0.55-vhold}
VPH1E PH1ESRC VSS 0
RPH1E PH1ESRC PH1E 1k
XHOLD A X OUT PH1E VDD VSS richold_hold
XTRIM X VDD VSS VSS VSS VSS VSS VDD VREF VDD VSS richold_trim
XCX X VSS cap_cmim w=8.1u l=8.1u      ; X wiring estimate, 0.1 pF
XCA A VSS cap_cmim w=14.1u l=14.1u    ; idle switches and bus wiring, 0.3 pF
VCHIN CHSRC VSS {vhold}
RCHIN CHSRC CHIN 5k
XMCH CHIN VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=2
VBOOST GATE OUT {vboost}
XMFB OUT GATE A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XCO OUT VSS cap_cmim w=18.2u l=18.2u  ; OUT wiring and switches, 0.5 pF
.ends hold_loop

.include $ROOT/benches/sar_load_static.inc

VDD vdd 0 {vdd}

* TRACK CASES
* light: a channel through 5 kOhm, comparator idle
* heavy: the reference channel on the 200 Ohm VREF, comparator enabled
VIN1 in1 0 0.55
RIN1 in1 chin1 5k
XTRACK_LIGHT chin1 vref1 out1 vdd 0 track_loop
XTRACK_HEAVY vref2 vref2 out2 vdd 0 track_loop
XCMP2 out2 0 cap_cmim w=8.1u l=8.1u   ; comparator input estimate, 0.1 pF

* HOLD CASES
* light: no DAC, heavy: DAC and comparator, each at both ends of the range
XHOLD_LIGHT_LOW out3 vref3 vdd 0 hold_loop vhold=0.3
XHOLD_LIGHT_HIGH out4 vref4 vdd 0 hold_loop vhold=0.8
XHOLD_HEAVY_LOW out5 vref5 vdd 0 hold_loop vhold=0.3
XDAC5 out5 vref5 vdd 0 vdd 0 sar_load_static
XCMP5 out5 0 cap_cmim w=8.1u l=8.1u
XHOLD_HEAVY_HIGH out6 vref6 vdd 0 hold_loop vhold=0.8
XDAC6 out6 vref6 vdd 0 vdd 0 sar_load_static
XCMP6 out6 0 cap_cmim w=8.1u l=8.1u

.control
set num_threads=1
save v(xtrack_light.x) v(xtrack_heavy.x) v(xhold_light_low.x) v(xhold_light_high.x)
save v(xhold_heavy_low.x) v(xhold_heavy_high.x)
save i(v.xtrack_light.vprobe) i(v.xtrack_heavy.vprobe) i(v.xhold_light_low.vprobe)
save i(v.xhold_light_high.vprobe) i(v.xhold_heavy_low.vprobe) i(v.xhold_heavy_high.vprobe)
ac dec 40 10k 1g
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 10k 1g

* LOOP GAIN AND MARGIN
* first fall of the loop gain through unity, interpolated on the log scale;
* meas is not used because it prints its own result lines
let frequency_hz = real(frequency)
let points = length(frequency_hz)
let pm_deg = 180
foreach loop track_light track_heavy hold_light_low hold_light_high hold_heavy_low hold_heavy_high
  let vx1 = ac1.v(x{$loop}.x)
  let ix1 = ac1.i(v.x{$loop}.vprobe)
  let vx2 = v(x{$loop}.x)
  let ix2 = i(v.x{$loop}.vprobe)
  let loopgain = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
  let gain_db = db(loopgain)
  let gain_phase = 180 + cph(loopgain)*180/pi
  let margin = -1
  let crossover_mhz = -1
  let index = 0
  while index < points - 1
    let above = gain_db[index]
    let below = gain_db[index + 1]
    if above >= 0 and below < 0
      let share = above/(above - below)
      let margin = gain_phase[index] + share*(gain_phase[index + 1] - gain_phase[index])
      let crossover_mhz = frequency_hz[index]*(frequency_hz[index + 1]/frequency_hz[index])^share/1e6
      break
    end
    let index = index + 1
  end
  if crossover_mhz < 0
    echo "loop $loop never crosses unity gain"
  end
  echo "pm_{$loop}_deg = $&margin"
  echo "ugf_{$loop}_mhz = $&crossover_mhz"
  if margin < pm_deg
    let pm_deg = margin
  end
end
echo "pm_deg = $&pm_deg"
.endc
.end

richold held-output noise estimate

* ngspice has no periodic noise analysis, so the held-output noise is an
* estimate from two .noise runs. In track the error that S_az freezes is
* the charge Ch (X - A) + Cx X, which the noiseless probe SAMPLED forms with
* Cx/Ch = 0.13. The source, channel switch and S_az resistances are in that
* run, so the kT/C of Ch is part of track_uv and is not added again. In hold
* the OTA, S_fb and trim noise is read at OUT with the DAC connected. Both
* are integrated from 100 kHz, because slower OTA noise is held on X in
* track and cancels in hold. The bootstrapped switches are devices of the
* size of the richold_chan main switch, with the gate held 0.94 vdd above
* the input.

.param vboost={0.94*vdd}

.include $ROOT/benches/sar_load_static.inc

VDD vdd 0 {vdd}

* TRACK
IBIAS1 vdd ib1 5u
XBIAS1 ib1 nbias1 vdd 0 richold_bias
VREF1 vrefsrc1 0 0.55
RREF1 vrefsrc1 vref1 200
XOTA1 vref1 x1 out1 nbias1 vdd 0 richold_ota
VPH1E1 ph1esrc1 0 {vdd}
RPH1E1 ph1esrc1 ph1e1 1k
XHOLD1 a1 x1 out1 ph1e1 vdd 0 richold_hold
XTRIM1 x1 vdd 0 0 0 0 0 0 vref1 vdd 0 richold_trim
XCX1 x1 0 cap_cmim w=8.1u l=8.1u        ; X wiring estimate, 0.1 pF
XCA1 a1 0 cap_cmim w=14.1u l=14.1u      ; idle switches and bus wiring, 0.3 pF
VIN1 in1 0 dc 0.55 ac 1
RIN1 in1 chin1 5k
VBOOST1 gate1 chin1 {vboost}
XMCH1 chin1 gate1 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMFB1 out1 0 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XCO1 out1 0 cap_cmim w=18.2u l=18.2u    ; OUT wiring and switches, 0.5 pF
XDAC1 out1 vref1 0 vdd vdd 0 sar_load_static
ECHARGE charge 0 x1 a1 1
ESAMPLED sampled charge x1 0 0.13

* HOLD
* X has no DC path in hold, so a noiseless 1 GOhm sets its operating point
IBIAS2 vdd ib2 5u
XBIAS2 ib2 nbias2 vdd 0 richold_bias
VREF2 vrefsrc2 0 dc 0.55 ac 1
RREF2 vrefsrc2 vref2 200
XOTA2 vref2 x2 out2 nbias2 vdd 0 richold_ota
RDC2 x2 level2 1G noisy=0
VLEVEL2 level2 out2 0
VPH1E2 ph1esrc2 0 0
RPH1E2 ph1esrc2 ph1e2 1k
XHOLD2 a2 x2 out2 ph1e2 vdd 0 richold_hold
XTRIM2 x2 vdd 0 0 0 0 0 vdd vref2 vdd 0 richold_trim
XCX2 x2 0 cap_cmim w=8.1u l=8.1u
XCA2 a2 0 cap_cmim w=14.1u l=14.1u
VIN2 in2 0 0.55
RIN2 in2 chin2 5k
XMCH2 chin2 0 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
VBOOST2 gate2 out2 {vboost}
XMFB2 out2 gate2 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
XCO2 out2 0 cap_cmim w=18.2u l=18.2u
XDAC2 out2 vref2 vdd 0 vdd 0 sar_load_static

.control
set num_threads=1

* TRACK
* ngspice reports the integrated noise as an rms value
noise v(sampled) vin1 dec 20 100k 10g
let track_uv = noise2.onoise_total*1e6

* HOLD
noise v(out2) vref2 dec 20 100k 10g
let hold_uv = noise4.onoise_total*1e6

let estimate_uv = sqrt(noise2.track_uv^2 + hold_uv^2)
echo "track_uv = $&noise2.track_uv"
echo "hold_uv = $&hold_uv"
echo "estimate_uv = $&estimate_uv"
.endc
.end

richold held-output noise estimate

* ngspice has no periodic noise analysis, so the held-output noise is an
* estimate from two .noise runs. In track the error that S_az freezes is
* the charge Ch (X - A) + Cx X, which the noiseless probe SAMPLED forms.
* Cx/Ch = 0.11 is the trim array (0.21 pF), the input gate of the OTA
* (about 0.09 pF), S_az with its dummy and the X wiring, against 3.02 pF.
* The source, channel switch and S_az resistances are in that run, so the
* kT/C of Ch is part of track_uv and is not added again. In hold the OTA,
* S_fb and trim noise is read at OUT with the DAC connected, and again on
* the DAC plate, where the DAC switch adds its own kT/C. Both runs are
* integrated from 100 kHz, because slower OTA noise is held on X in track
* and cancels in hold. The bootstrapped switches are devices of the size of
* the richold_chan main switch, with the gate held 0.94 vdd above the input.

.param vboost={0.94*vdd}

* IDLE SWITCHES ON BUS A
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
XI14 A VSS idle_switch
XI15 A VSS idle_switch
.ends idle_bus

.include $ROOT/benches/sar_load_static.inc

* The idle comparator adds only the junctions of its open swap pair, a few
* fF, and no noise. It is left out, because its released preamplifier gates
* and stack nodes have no DC path and the operating point would then fall
* back to a transient start.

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
VIN1 in1 0 dc 0.55 ac 1
RIN1 in1 chin1 5k
VBOOST1 gate1 chin1 {vboost}
XMCH1 chin1 gate1 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMFB1 out1 0 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE1 a1 0 idle_bus
XDAC1 out1 vref1 0 vdd vdd 0 sar_load_static
XWA1 a1 0 cap_cmim w=10u l=10u
XWO1 out1 0 cap_cmim w=5.7u l=5.7u
XWX1 x1 0 cap_cmim w=2.5u l=2.5u
ECHARGE charge 0 x1 a1 1
ESAMPLED sampled charge x1 0 0.11

* HOLD
* X has no DC path in hold. A 1 GH inductor, noiseless and resonating
* with X near 3 kHz, ties it to OUT against the gate leakage of the input
* pair.
IBIAS2 vdd ib2 5u
XBIAS2 ib2 nbias2 vdd 0 richold_bias
VREF2 vrefsrc2 0 dc 0.55 ac 1
RREF2 vrefsrc2 vref2 200
XOTA2 vref2 x2 out2 nbias2 vdd 0 richold_ota
LDC2 x2 level2 1e9
VLEVEL2 level2 out2 0
VPH1E2 ph1esrc2 0 0
RPH1E2 ph1esrc2 ph1e2 1k
XHOLD2 a2 x2 out2 ph1e2 vdd 0 richold_hold
XTRIM2 x2 vdd 0 0 0 0 0 vdd vref2 vdd 0 richold_trim
VIN2 in2 0 0.55
RIN2 in2 chin2 5k
XMCH2 chin2 0 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
VBOOST2 gate2 out2 {vboost}
XMFB2 out2 gate2 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE2 a2 0 idle_bus
XDAC2 out2 vref2 vdd 0 vdd 0 sar_load_static
XWA2 a2 0 cap_cmim w=10u l=10u
XWO2 out2 0 cap_cmim w=5.7u l=5.7u
XWX2 x2 0 cap_cmim w=2.5u l=2.5u

.control
set num_threads=1

* TRACK
* ngspice reports the integrated noise as an rms value
noise v(sampled) vin1 dec 20 100k 10g
let track_uv = noise2.onoise_total*1e6

* HOLD AT OUT
noise v(out2) vref2 dec 20 100k 10g
let hold_uv = noise4.onoise_total*1e6

* HOLD ON THE DAC PLATE
noise v(xdac2.dac) vref2 dec 20 100k 10g
let hold_dac_uv = noise6.onoise_total*1e6

let estimate_uv = sqrt(noise2.track_uv^2 + noise4.hold_uv^2)
let dac_estimate_uv = sqrt(noise2.track_uv^2 + hold_dac_uv^2)
echo "track_uv = $&noise2.track_uv"
echo "hold_uv = $&noise4.hold_uv"
echo "hold_dac_uv = $&hold_dac_uv"
echo "estimate_uv = $&estimate_uv"
echo "dac_estimate_uv = $&dac_estimate_uv"
.endc
.end

richold held-output noise estimate

* ngspice has no periodic noise analysis, so the held-output noise is an
* estimate from two .noise runs. In track the error that S_az freezes is
* the charge Ch (X - A) + Cx X, which the noiseless probe SAMPLED forms.
* Cx/Ch = 0.11 is the trim array with its fringe (0.23 pF), the wiring of X
* (0.05 pF), the input gate of the OTA (about 0.09 pF) and S_az with its
* dummy, against 3.38 pF of Ch, all but the OTA from the extracted core.
* The source, channel switch and S_az resistances are in that run, so the
* kT/C of Ch is part of track_uv and is not added again. In hold the OTA,
* S_fb and trim noise is read at OUT with the DAC connected, and again on
* the DAC plate, where the DAC switch adds its own kT/C. Both runs are
* integrated from 100 kHz, because slower OTA noise is held on X in track
* and cancels in hold. The tracking channel and S_fb are devices of the size
* of the richold_chan main switch, with the gate held 0.94 vdd above the
* input.

.param vboost={0.94*vdd}

.include $ROOT/benches/small_signal.inc

.include $ROOT/benches/sar_load_static.inc

* The idle comparator adds only the junctions of its open swap pair, a few
* fF, and no noise. It is left out, because its released preamplifier gates
* and stack nodes have no DC path and the operating point would then fall
* back to a transient start.

VDD vdd 0 {vdd}

* TRACK
VREF1 vrefsrc1 0 0.55
RREF1 vrefsrc1 vref1 200
XAMP1 vref1 x1 out1 nbias1 vdd 0 biased_ota
XCORE1 a1 x1 out1 vin01 vref1 sel01 pre01 sel161 pre161 ph11 ph1e1 ph21 code51 code41 code31
+ code21 code11 code01 vdd 0 richold_core
XCONTROLS1 ph11 ph1e1 ph21 sel01 pre01 sel161 pre161 code51 code41 code31 code21 code11 code01
+ vin01 vdd 0 core_controls track=1
VIN1 in1 0 dc 0.55 ac 1
RIN1 in1 chin1 5k
VBOOST1 gate1 chin1 {vboost}
XMCH1 chin1 gate1 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMFB1 out1 0 a1 0 sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE1 a1 0 idle_bus
XDAC1 out1 vref1 0 vdd vdd 0 sar_load_static
XWA1 a1 0 cap_cmim w=9.4u l=9.4u
XWO1 out1 0 cap_cmim w=5.7u l=5.7u
ECHARGE charge 0 x1 a1 1
ESAMPLED sampled charge x1 0 0.11

* The idle channel cells in the core hold their inner nodes by leakage
* only. The names are those of the extraction.
.nodeset v(out1)=0.55 v(x1)=0.55 v(a1)=0.55
.nodeset v(xcore1.xch0_chain)={vdd-0.20} v(xcore1.xch0_stack)={vdd-0.24}
.nodeset v(xcore1.xch0_bottom)=0.06 v(xcore1.xch0_sink)=0.06
.nodeset v(xcore1.xchref_chain)={vdd-0.20} v(xcore1.xchref_stack)={vdd-0.24}
.nodeset v(xcore1.xchref_bottom)=0.06 v(xcore1.xchref_sink)=0.06

* HOLD
* X has no DC path in hold. A 1 GH inductor, noiseless and resonating
* with X near 3 kHz, ties it to OUT against the gate leakage of the input
* pair.
VREF2 vrefsrc2 0 dc 0.55 ac 1
RREF2 vrefsrc2 vref2 200
XAMP2 vref2 x2 out2 nbias2 vdd 0 biased_ota
LDC2 x2 level2 1e9
VLEVEL2 level2 out2 0
XCORE2 a2 x2 out2 vin02 vref2 sel02 pre02 sel162 pre162 ph12 ph1e2 ph22 code52 code42 code32
+ code22 code12 code02 vdd 0 richold_core
XCONTROLS2 ph12 ph1e2 ph22 sel02 pre02 sel162 pre162 code52 code42 code32 code22 code12 code02
+ vin02 vdd 0 core_controls track=0
VIN2 in2 0 0.55
RIN2 in2 chin2 5k
XMCH2 chin2 0 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
VBOOST2 gate2 out2 {vboost}
XMFB2 out2 gate2 a2 0 sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE2 a2 0 idle_bus
XDAC2 out2 vref2 vdd 0 vdd 0 sar_load_static
XWA2 a2 0 cap_cmim w=9.4u l=9.4u
XWO2 out2 0 cap_cmim w=5.7u l=5.7u

.nodeset v(out2)=0.55 v(x2)=0.55 v(a2)=0.55
.nodeset v(xcore2.xch0_chain)={vdd-1.10} v(xcore2.xch0_stack)=0.03
.nodeset v(xcore2.xch0_bottom)=0.05 v(xcore2.xch0_sink)=0.05
.nodeset v(xcore2.xchref_chain)={vdd-1.10} v(xcore2.xchref_stack)=0.03
.nodeset v(xcore2.xchref_bottom)=0.05 v(xcore2.xchref_sink)=0.05

* Node damping keeps a Newton step of the operating point search from
* throwing the PSP devices far out of range.
.options nodedamping

.control
set num_threads=1

.endc
.include $ROOT/benches/noise_sum.ctl
.end

richold OTA loop gain, track and hold

* The tracking channel and S_fb are bootstrapped, so their gates have no DC
* state. Each is replaced here by a device of the same size as the main
* switch of richold_chan, with its gate held 0.94 vdd above its input by a
* floating source, which is the on state that the boost capacitor gives
* (183 fF against about 12 fF on GATE). Ch, the trim array, S_az and the
* two idle channel cells are the drawn core. The loop is broken at the OTA
* inverting input and measured by the two injections of Tian's method.

.param vboost={0.94*vdd}

.include $ROOT/benches/small_signal.inc

* COMPARATOR LOAD
* The heavy cases have the comparator enabled, as during calibration. An
* idle comparator adds only the junctions of its open swap pair, a few fF,
* and is left out of the light cases, because its released preamplifier
* gates and stack nodes have no DC path. The nodesets pick one state of the
* SR latch and put the preamplifier near its state for an input at vin.
.subckt comparator_load OUT VREF NBIAS VDD VSS params: vin=0.55
VEN ENSRC VSS {vdd}
REN ENSRC EN 1k
XCOMP OUT VREF VSS EN VSS NBIAS COMP VDD VSS richold_comp
.nodeset v(comp)={vdd} v(xcomp.comp_b)=0 v(xcomp.latch_xa)={vdd} v(xcomp.latch_xb)={vdd-1.03}
.nodeset v(xcomp.pre_p)={vin} v(xcomp.pre_n)=0.55
.nodeset v(xcomp.pre_outn)={vin < 0.5 ? vdd : vin > 0.6 ? vdd-0.68 : vdd-0.52}
.nodeset v(xcomp.pre_outp)={vin > 0.6 ? vdd : vin < 0.5 ? vdd-0.68 : vdd-0.51}
.ends comparator_load

* TRACK LOOP
* The DAC is off OUT and reset to VREF, and the channel drives bus A.
.subckt track_loop CHIN VREF OUT NBIAS VDD VSS
VREFS VREFSRC VSS 0.55
RREF VREFSRC VREF 200
XAMP VREF INN OUT NBIAS VDD VSS biased_ota
VPROBE X INN dc 0 ac 1
IPROBE VSS X dc 0 ac 0
XCORE A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 VDD VSS richold_core
XCONTROLS PH1 PH1E PH2 SEL0 PRE0 SEL16 PRE16 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VIN0
+ VDD VSS core_controls track=1
VBOOST GATE CHIN {vboost}
XMCH CHIN GATE A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMFB OUT VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE A VSS idle_bus
XDAC OUT VREF VSS VDD VDD VSS sar_load_static
XWA A VSS cap_cmim w=9.4u l=9.4u
XWO OUT VSS cap_cmim w=5.7u l=5.7u

* The idle channel cells hold their inner nodes by leakage only. The
* names are those of the extraction.
.nodeset v(out)=0.55 v(x)=0.55 v(a)=0.55
.nodeset v(xcore.xch0_chain)={vdd-0.20} v(xcore.xch0_stack)={vdd-0.24}
.nodeset v(xcore.xch0_bottom)=0.06 v(xcore.xch0_sink)=0.06
.nodeset v(xcore.xchref_chain)={vdd-0.20} v(xcore.xchref_stack)={vdd-0.24}
.nodeset v(xcore.xchref_bottom)=0.06 v(xcore.xchref_sink)=0.06
.ends track_loop

* HOLD LOOP
* X has no DC path in hold. A 1 GH inductor ties it to OUT shifted by the
* held level. Unlike a large resistor it holds X there against the gate
* leakage of the input pair, which is nanoamperes while the operating point
* is searched with the output at a rail, and with X it resonates near
* 3 kHz, below the sweep.
.subckt hold_loop OUT VREF NBIAS VDD VSS params: vhold=0.55 connect=0
VREFS VREFSRC VSS 0.55
RREF VREFSRC VREF 200
XAMP VREF INN OUT NBIAS VDD VSS biased_ota
VPROBE X INN dc 0 ac 1
IPROBE VSS X dc 0 ac 0
LDC X LEVEL 1e9
VLEVEL LEVEL OUT {0.55-vhold}
XCORE A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 VDD VSS richold_core
XCONTROLS PH1 PH1E PH2 SEL0 PRE0 SEL16 PRE16 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VIN0
+ VDD VSS core_controls track=0
VCHIN CHSRC VSS {vhold}
RCHIN CHSRC CHIN 5k
XMCH CHIN VSS A VSS sg13_lv_nmos w=2u l=0.13u ng=2
VBOOST GATE OUT {vboost}
XMFB OUT GATE A VSS sg13_lv_nmos w=2u l=0.13u ng=2
XIDLE A VSS idle_bus
VCON CONSRC VSS {connect*vdd}
RCON CONSRC CONNECT 1k
VCONB CONBSRC VSS {(1-connect)*vdd}
RCONB CONBSRC CONNECTB 1k
XDAC OUT VREF CONNECT CONNECTB VDD VSS sar_load_static
XWA A VSS cap_cmim w=9.4u l=9.4u
XWO OUT VSS cap_cmim w=5.7u l=5.7u

.nodeset v(out)={vhold} v(x)=0.55 v(a)={vhold}
.nodeset v(xcore.xch0_chain)={vdd-1.10} v(xcore.xch0_stack)=0.03
.nodeset v(xcore.xch0_bottom)=0.05 v(xcore.xch0_sink)=0.05
.nodeset v(xcore.xchref_chain)={vdd-1.10} v(xcore.xchref_stack)=0.03
.nodeset v(xcore.xchref_bottom)=0.05 v(xcore.xchref_sink)=0.05
.ends hold_loop

.include $ROOT/benches/sar_load_static.inc

* A shunt of 100 GOhm on every node conditions the search for the
* operating point at ss_cold, where the comparator's weakly held stack
* nodes otherwise send it to the transient start. It moves no phase margin
* by more than 0.05 deg. Node damping keeps a Newton step of the search from
* throwing the PSP devices far out of range.
.options rshunt=1e11 nodedamping

VDD vdd 0 {vdd}

* TRACK CASES
* light: a channel through 5 kOhm, comparator idle
* heavy: the reference channel on the 200 Ohm VREF, comparator enabled
VIN1 in1 0 0.55
RIN1 in1 chin1 5k
XTRACK_LIGHT chin1 vref1 out1 nbias1 vdd 0 track_loop
XTRACK_HEAVY vref2 vref2 out2 nbias2 vdd 0 track_loop
XCMP2 out2 vref2 nbias2 vdd 0 comparator_load

* HOLD CASES
* light: DAC off and comparator idle, heavy: DAC on and comparator
* enabled, each at both ends of the range
XHOLD_LIGHT_LOW out3 vref3 nbias3 vdd 0 hold_loop vhold=0.3 connect=0
XHOLD_LIGHT_HIGH out4 vref4 nbias4 vdd 0 hold_loop vhold=0.8 connect=0
XHOLD_HEAVY_LOW out5 vref5 nbias5 vdd 0 hold_loop vhold=0.3 connect=1
XCMP5 out5 vref5 nbias5 vdd 0 comparator_load vin=0.3
XHOLD_HEAVY_HIGH out6 vref6 nbias6 vdd 0 hold_loop vhold=0.8 connect=1
XCMP6 out6 vref6 nbias6 vdd 0 comparator_load vin=0.8

.control
set num_threads=1
set loops = ( track_light track_heavy hold_light_low hold_light_high hold_heavy_low hold_heavy_high )
save v(xtrack_light.x) v(xtrack_heavy.x) v(xhold_light_low.x) v(xhold_light_high.x)
save v(xhold_heavy_low.x) v(xhold_heavy_high.x)
save i(v.xtrack_light.vprobe) i(v.xtrack_heavy.vprobe) i(v.xhold_light_low.vprobe)
save i(v.xhold_light_high.vprobe) i(v.xhold_heavy_low.vprobe) i(v.xhold_heavy_high.vprobe)
save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6)
ac dec 40 10k 1g

* The second injection changes only the probes' AC magnitudes, so the
* circuit is not reloaded and its operating point converges again from
* the same nodesets.
foreach loop $loops
  alter @v.x{$loop}.vprobe[acmag] = 0
  alter @i.x{$loop}.iprobe[acmag] = 1
end
ac dec 40 10k 1g

.endc
.include $ROOT/benches/loop_gain.ctl
.end

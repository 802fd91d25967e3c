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
VSTROBE strobe_source 0 pulse(0 {vdd} {tfirst} 2n 2n {tpulse} {tslot})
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

* A block bench keeps reltol 1e-5 and the usual truncation control, under
* which the thresholds agree with reltol 1e-6 within 0.1 uV. A vntol of
* 1e-7 stopped one of 30 mismatch samples with timestep too small at node
* IBIAS on a STROBE edge, so vntol stays at its default.
.options reltol=1e-5 trtol=7 vntol=1e-6

.control
set num_threads=1
save v(inp) v(inn) v(comp)

.endc
.include $ROOT/benches/comparator_search.ctl

.end

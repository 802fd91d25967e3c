richold OTA open-loop DC gain at the ends of the output range

* The OTA is loaded as in hold: S_fb and Ch back to its inverting input,
* the trim array on X and the DAC connected. The idle comparator is left
* out, because it adds only a few fF and its released nodes have no DC
* path. A 1 GH inductor and a level source close the loop at DC only, so
* that OUT sits at the held level, and the test signal enters through 1 F.
* The gain is read at 1 Hz, where the inductor leaves a loop gain under
* 1e-6. S_fb is a device of the size of the richold_chan
* main switch with its gate held 0.94 vdd above OUT, the on state that
* its boost capacitor gives.

.param vboost={0.94*vdd}

.include $ROOT/benches/sar_load_static.inc

.subckt open_loop OUT VDD VSS params: vhold=0.55
IBIAS VDD IB 5u
XBIAS IB NBIAS VDD VSS richold_bias
VREFS VREFSRC VSS 0.55
RREF VREFSRC VREF 200
XOTA VREF X OUT NBIAS VDD VSS richold_ota

* DC FEEDBACK AND TEST SIGNAL
LDC X LEVEL 1e9
VLEVEL LEVEL OUT {0.55-vhold}
VTEST TEST VSS dc 0 ac 1
CTEST TEST X 1

* HOLD LOAD
VPH1E PH1ESRC VSS 0
RPH1E PH1ESRC PH1E 1k
XHOLD A X OUT PH1E VDD VSS richold_hold
XTRIM X VDD VSS VSS VSS VSS VSS VDD VREF VDD VSS richold_trim
VBOOST GATE OUT {vboost}
XMFB OUT GATE A VSS sg13_lv_nmos w=2u l=0.13u ng=2
VCON CONSRC VSS {vdd}
RCON CONSRC CONNECT 1k
RCONB VSS CONNECTB 1k
XDAC OUT VREF CONNECT CONNECTB VDD VSS sar_load_static
XWA A VSS cap_cmim w=10u l=10u
XWO OUT VSS cap_cmim w=5.7u l=5.7u
XWX X VSS cap_cmim w=2.5u l=2.5u
.ends open_loop

VDD vdd 0 {vdd}
XLOW out_low vdd 0 open_loop vhold=0.3
XHIGH out_high vdd 0 open_loop vhold=0.8

.control
set num_threads=1
op

* OUTPUT BRANCH
* drain current of the output PMOS cascode, the lower of the two levels
let branch_low_ua = abs(@n.xlow.xota.xmcn.nsg13_lv_pmos[ids])*1e6
let branch_high_ua = abs(@n.xhigh.xota.xmcn.nsg13_lv_pmos[ids])*1e6
let branch_ua = branch_low_ua
if branch_high_ua < branch_ua
  let branch_ua = branch_high_ua
end

* OUT differs from its level by the offset of the OTA, a few mV. More than
* 20 mV means a wrong operating point, and the gains then fail.
let level_low_mv = (v(out_low) - 0.3)*1e3
let level_high_mv = (v(out_high) - 0.8)*1e3

ac lin 1 1 1
let gain_low_db = db(v(out_low)/(v(xlow.x) - v(xlow.vref)))
let gain_high_db = db(v(out_high)/(v(xhigh.x) - v(xhigh.vref)))
if abs(op1.level_low_mv) > 20
  echo "OUT is $&op1.level_low_mv mV off 0.3 V"
  let gain_low_db = 0
end
if abs(op1.level_high_mv) > 20
  echo "OUT is $&op1.level_high_mv mV off 0.8 V"
  let gain_high_db = 0
end
echo "gain_low_db = $&gain_low_db"
echo "gain_high_db = $&gain_high_db"
echo "branch_low_ua = $&op1.branch_low_ua"
echo "branch_high_ua = $&op1.branch_high_ua"
echo "branch_ua = $&op1.branch_ua"
echo "offset_low_mv = $&op1.level_low_mv"
echo "offset_high_mv = $&op1.level_high_mv"
.endc
.end

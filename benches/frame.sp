richold frame: one 16-channel scan at the neutral code, then single-channel mode

.param slot=1562.5n ramp=100n
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/whole.inc

* CONTROLS
* reset released in track, then single-channel mode on channel 5 and 9
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCAL CAL_EN 0 0
VMODE MODES 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd})
RMODE MODES MODE 1k
VCH3 CH3S 0 PWL(0 0 {24.25*slot} 0 {24.25*slot+2n} {vdd})
RCH3 CH3S CH3 1k
VCH2 CH2S 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd} {24.25*slot} {vdd} {24.25*slot+2n} 0)
RCH2 CH2S CH2 1k
VCH1 CH1 0 0
VCH0 CH0S 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd})
RCH0 CH0S CH0 1k

* INPUT LEVELS
* distinct levels in a scrambled order over 0.3 to 0.8 V
VS0 SRC0 0 0.3
VS1 SRC1 0 0.5333
VS2 SRC2 0 0.7667
VS3 SRC3 0 0.4667
VS4 SRC4 0 0.7
VS5 SRC5 0 0.4
VS6 SRC6 0 0.6333
VS7 SRC7 0 0.3333
VS8 SRC8 0 0.5667
VS9 SRC9 0 0.8
VS10 SRC10 0 0.5
VS11 SRC11 0 0.7333
VS12 SRC12 0 0.4333
VS13 SRC13 0 0.6667
VS14 SRC14 0 0.3667
VS15 SRC15 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15) i(vdd)
tran 10n 43125.00n 0 20n uic
meas tran iavg avg i(vdd) from=10937.50n to=35937.50n >> measures.log
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
wrdata frame.txt v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

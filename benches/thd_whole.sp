richold thd_whole: the THD bench's tone on the whole circuit, single-channel mode on channel 3, 128 held values

* The comparison for the THD fixture (benches/thd.sp): the same tone and record
* with every device of richold_top and the logic in d_cosim. It is not a CI
* bench; 'make thd-whole' runs it at one corner.

.param slot=1562.5n ramp=100n
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/whole.inc

* CONTROLS
* single-channel mode on channel 3 from reset, neutral code
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCAL CAL_EN 0 0
VMODES MODES 0 {vdd}
RMODE MODES MODE 1k
VCH3 CH3 0 0
VCH2 CH2 0 0
VCH1S CH1S 0 {vdd}
RCH1 CH1S CH1 1k
VCH0S CH0S 0 {vdd}
RCH0 CH0S CH0 1k

* INPUTS
* 15 kHz is 3 cycles in 128 samples at 640 kS/s
VS0 SRC0 0 0.55
VS1 SRC1 0 0.55
VS2 SRC2 0 0.55
VS3 SRC3 0 SIN(0.55 0.25 15k 0 0 30)
VS4 SRC4 0 0.55
VS5 SRC5 0 0.55
VS6 SRC6 0 0.55
VS7 SRC7 0 0.55
VS8 SRC8 0 0.55
VS9 SRC9 0 0.55
VS10 SRC10 0 0.55
VS11 SRC11 0 0.55
VS12 SRC12 0 0.55
VS13 SRC13 0 0.55
VS14 SRC14 0 0.55
VS15 SRC15 0 0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 10n 218125.00n 0 20n uic
wrdata thd.txt v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

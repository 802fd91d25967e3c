richold residual: two frames, each judged channel after a 0.5 V step or none

.param slot=1562.5n ramp=100n
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/whole.inc

* CONTROLS
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCAL CAL_EN 0 0
VMODE MODE 0 0
VCH3 CH3 0 0
VCH2 CH2 0 0
VCH1 CH1 0 0
VCH0 CH0 0 0

* INPUT LEVELS
* Even channels are judged and keep their level. Each odd channel, the
* one scanned before an even one, equals its successor in the first frame
* and sits 0.5 V away in the second; channels 7 and 15 stay put as the
* no-step case.
VS0 SRC0 0 0.3
VS1 SRC1 0 PWL(0 0.8 12890.62n 0.8 12892.62n 0.3)
VS2 SRC2 0 0.8
VS3 SRC3 0 PWL(0 0.3 16015.62n 0.3 16017.62n 0.8)
VS4 SRC4 0 0.3
VS5 SRC5 0 PWL(0 0.8 19140.62n 0.8 19142.62n 0.3)
VS6 SRC6 0 0.8
VS7 SRC7 0 PWL(0 0.3 22265.62n 0.3 22267.62n 0.3)
VS8 SRC8 0 0.3
VS9 SRC9 0 PWL(0 0.8 25390.62n 0.8 25392.62n 0.3)
VS10 SRC10 0 0.8
VS11 SRC11 0 PWL(0 0.3 28515.62n 0.3 28517.62n 0.8)
VS12 SRC12 0 0.3
VS13 SRC13 0 PWL(0 0.8 31640.62n 0.8 31642.62n 0.3)
VS14 SRC14 0 0.8
VS15 SRC15 0 PWL(0 0.3 34765.62n 0.3 34767.62n 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 10n 60312.50n 0 20n uic
wrdata residual.txt v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

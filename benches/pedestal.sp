richold pedestal: supply ramp, reset, calibration, every channel at 0.3, 0.55 and 0.8 V

.param slot=1562.5n ramp=2u
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/whole.inc

* CONTROLS
* reset held through the supply ramp and released in track
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCALS CALS 0 {vdd}
RCAL CALS CAL_EN 1k
VMODE MODE 0 0
VCH3 CH3 0 0
VCH2 CH2 0 0
VCH1 CH1 0 0
VCH0 CH0 0 0

* INPUT LEVELS
* each channel moves to its next level a quarter slot after its sample
VS0 SRC0 0 PWL(0 0.3 33203.12n 0.3 33205.12n 0.55 58203.12n 0.55 58205.12n 0.8)
VS1 SRC1 0 PWL(0 0.3 34765.62n 0.3 34767.62n 0.55 59765.62n 0.55 59767.62n 0.8)
VS2 SRC2 0 PWL(0 0.3 36328.12n 0.3 36330.12n 0.55 61328.12n 0.55 61330.12n 0.8)
VS3 SRC3 0 PWL(0 0.3 37890.62n 0.3 37892.62n 0.55 62890.62n 0.55 62892.62n 0.8)
VS4 SRC4 0 PWL(0 0.3 39453.12n 0.3 39455.12n 0.55 64453.12n 0.55 64455.12n 0.8)
VS5 SRC5 0 PWL(0 0.3 41015.62n 0.3 41017.62n 0.55 66015.62n 0.55 66017.62n 0.8)
VS6 SRC6 0 PWL(0 0.3 42578.12n 0.3 42580.12n 0.55 67578.12n 0.55 67580.12n 0.8)
VS7 SRC7 0 PWL(0 0.3 44140.62n 0.3 44142.62n 0.55 69140.62n 0.55 69142.62n 0.8)
VS8 SRC8 0 PWL(0 0.3 45703.12n 0.3 45705.12n 0.55 70703.12n 0.55 70705.12n 0.8)
VS9 SRC9 0 PWL(0 0.3 47265.62n 0.3 47267.62n 0.55 72265.62n 0.55 72267.62n 0.8)
VS10 SRC10 0 PWL(0 0.3 48828.12n 0.3 48830.12n 0.55 73828.12n 0.55 73830.12n 0.8)
VS11 SRC11 0 PWL(0 0.3 50390.62n 0.3 50392.62n 0.55 75390.62n 0.55 75392.62n 0.8)
VS12 SRC12 0 PWL(0 0.3 51953.12n 0.3 51955.12n 0.55 76953.12n 0.55 76955.12n 0.8)
VS13 SRC13 0 PWL(0 0.3 53515.62n 0.3 53517.62n 0.55 78515.62n 0.55 78517.62n 0.8)
VS14 SRC14 0 PWL(0 0.3 55078.12n 0.3 55080.12n 0.55 80078.12n 0.55 80080.12n 0.8)
VS15 SRC15 0 PWL(0 0.3 56640.62n 0.3 56642.62n 0.55 81640.62n 0.55 81642.62n 0.8)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(out) v(vref) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 10n 107187.50n 0 20n uic
wrdata pedestal.txt v(clk) v(out) v(vref) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

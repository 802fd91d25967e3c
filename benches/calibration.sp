richold calibration with a known pedestal added at X

.param slot=1562.5n ramp=2u
.csparam injection=injection
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.include $ROOT/benches/whole.inc

* CONTROLS
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCALS CALS 0 {vdd}
RCAL CALS CAL_EN 1k
VMODE MODE 0 0
VCH3 CH3 0 0
VCH2 CH2 0 0
VCH1 CH1 0 0
VCH0 CH0 0 0

* PEDESTAL INJECTION
* 14.2 fF against Ch of 3.38 pF (the drawn core's) moves OUT by 5 mV for
* each 1.2 V that the plate falls. The plate moves 3 ns after S_az opens and returns 20 ns into
* track, so the charge lands in every hold, calibration included.
VINJ INJS 0 PULSE({0.6 + 0.12*injection} {0.6 - 0.12*injection} 4n 2n 2n {slot/2 + 14n} {slot})
RINJ INJS INJ 1k
XINJ xdut.x INJ cap_cmim w=3.02u l=3.02u

* INPUT LEVELS
* channels 0 to 7 are held once each after CAL_DONE
VS0 SRC0 0 0.3
VS1 SRC1 0 0.7286
VS2 SRC2 0 0.4429
VS3 SRC3 0 0.8
VS4 SRC4 0 0.3714
VS5 SRC5 0 0.6571
VS6 SRC6 0 0.5143
VS7 SRC7 0 0.5857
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
save v(clk) v(out) v(vref) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
tran 10n 44921.88n 0 20n uic
wrdata calibration.txt v(clk) v(out) v(vref) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(rst_n) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

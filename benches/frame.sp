richold frame: one 16-channel scan at the neutral code, then single-channel mode

.param slot=1562.5n
.model richold_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/richold_ctrl_cosim.vvp"] delay=0.5n
.include $ROOT/spice/richold_top.spice
.include $ROOT/benches/sar_load.inc
.options method=gear reltol=1e-4

* SUPPLY, REFERENCE, BIAS
VDD VDD 0 PWL(0 0 100n {vdd})
VREFS REFS 0 0.55
RREF REFS VREF 200
IBIAS VDD IBIAS 5u

* CLOCK
* CLK is low (hold) for the first half slot and rises at (n + 0.5) slots
VCLK CLKS 0 PULSE(0 {vdd} {slot/2-1n} 2n 2n {slot/2-2n} {slot})
RCLK CLKS CLK 50

* CONTROLS
* reset released in track; single-channel mode on channel 5, then 9
VRST RSTS 0 PWL(0 0 {2.25*slot} 0 {2.25*slot+2n} {vdd})
RRST RSTS RST_N 1k
VCAL CAL_EN 0 0
VMODE MODES 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd})
RMODE MODES MODE 1k
VCH2 CH2S 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd} {24.25*slot} {vdd} {24.25*slot+2n} 0)
RCH2 CH2S CH2 1k
VCH1 CH1 0 0
VCH0 CH0S 0 PWL(0 0 {20.25*slot} 0 {20.25*slot+2n} {vdd})
RCH0 CH0S CH0 1k
VCH3X CH3X 0 PWL(0 0 {24.25*slot} 0 {24.25*slot+2n} {vdd})
RCH3 CH3X CH3 1k

* INPUTS
* distinct levels in a scrambled order over 0.3 to 0.8 V
VS0 SRC0 0 0.3
RS0 SRC0 VIN0 5k
VS1 SRC1 0 0.5333
RS1 SRC1 VIN1 5k
VS2 SRC2 0 0.7667
RS2 SRC2 VIN2 5k
VS3 SRC3 0 0.4667
RS3 SRC3 VIN3 5k
VS4 SRC4 0 0.7
RS4 SRC4 VIN4 5k
VS5 SRC5 0 0.4
RS5 SRC5 VIN5 5k
VS6 SRC6 0 0.6333
RS6 SRC6 VIN6 5k
VS7 SRC7 0 0.3333
RS7 SRC7 VIN7 5k
VS8 SRC8 0 0.5667
RS8 SRC8 VIN8 5k
VS9 SRC9 0 0.8
RS9 SRC9 VIN9 5k
VS10 SRC10 0 0.5
RS10 SRC10 VIN10 5k
VS11 SRC11 0 0.7333
RS11 SRC11 VIN11 5k
VS12 SRC12 0 0.4333
RS12 SRC12 VIN12 5k
VS13 SRC13 0 0.6667
RS13 SRC13 VIN13 5k
VS14 SRC14 0 0.3667
RS14 SRC14 VIN14 5k
VS15 SRC15 0 0.6
RS15 SRC15 VIN15 5k

* DEVICE UNDER TEST
XDUT VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VIN9 VIN10 VIN11 VIN12 VIN13 VIN14 VIN15 VREF IBIAS CLK RST_N CAL_EN MODE CH3 CH2 CH1 CH0 OUT
+ CHAN3 CHAN2 CHAN1 CHAN0 CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 richold_top

* SAR LOAD
VSARC SARC 0 PULSE(0 {vdd} 11n 2n 2n {slot/2-14n} {slot})
XSAR OUT SARC CAL_DONE VDD 0 sar_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15) i(vdd)
tran 10n 43125.00n
meas tran iavg avg i(vdd) from=10937.50n to=35937.50n >> measures.log
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
wrdata frame.txt v(clk) v(out) v(cal_done) v(chan3) v(chan2) v(chan1) v(chan0) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7) v(src8) v(src9) v(src10) v(src11) v(src12) v(src13) v(src14) v(src15)
.endc
.end

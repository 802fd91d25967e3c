* Whole-circuit fixture of the frame, residual, pedestal and thd benches.
* The deck sets slot and ramp, and drives SRC0..SRC15, RST_N, CAL_EN, MODE
* and CH3..CH0.

* SUPPLY, REFERENCE, BIAS
VDD VDD 0 PWL(0 0 {ramp} {vdd})
VREFS REFS 0 0.55
RREF REFS VREF 200
IBIAS VDD IBIAS 5u

* CLOCK
.include clock.inc

* INPUTS THROUGH 5 KOHM
RS0 SRC0 VIN0 5k
RS1 SRC1 VIN1 5k
RS2 SRC2 VIN2 5k
RS3 SRC3 VIN3 5k
RS4 SRC4 VIN4 5k
RS5 SRC5 VIN5 5k
RS6 SRC6 VIN6 5k
RS7 SRC7 VIN7 5k
RS8 SRC8 VIN8 5k
RS9 SRC9 VIN9 5k
RS10 SRC10 VIN10 5k
RS11 SRC11 VIN11 5k
RS12 SRC12 VIN12 5k
RS13 SRC13 VIN13 5k
RS14 SRC14 VIN14 5k
RS15 SRC15 VIN15 5k

* DEVICE UNDER TEST
XDUT VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VIN9 VIN10 VIN11 VIN12 VIN13 VIN14
+ VIN15 VREF IBIAS CLK RST_N CAL_EN MODE CH3 CH2 CH1 CH0 OUT CHAN3 CHAN2 CHAN1 CHAN0
+ CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 richold_top

* SAR LOAD
VSARC SARC 0 PULSE(0 {vdd} 11n 2n 2n {slot/2-14n} {slot})
XSAR OUT SARC CAL_DONE VDD 0 sar_load

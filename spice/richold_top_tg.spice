* richold_top, transmission-gate baseline
* The variant keeps the name richold_top, so the whole-circuit fixture takes
* it unchanged. Channel 0 is drawn inside the core, so the core's channel 0
* is left idle (SEL0 and PRE0 at VSS, input on VIN0, like any idle channel)
* and a transmission gate beside the core takes channel 0's SEL0 and PRE0.
* The core keeps Ch, the trim array, S_az and the bootstrapped reference
* channel, and S_fb stays bootstrapped.
.subckt richold_top VIN0 VIN1 VIN2 VIN3 VIN4 VIN5 VIN6 VIN7 VIN8 VIN9 VIN10 VIN11 VIN12
+ VIN13 VIN14 VIN15 VREF IBIAS CLK RST_N CAL_EN MODE CH3 CH2 CH1 CH0 OUT CHAN3 CHAN2
+ CHAN1 CHAN0 CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* BIAS AND PHASES
XBIAS IBIAS NBIAS VDD VSS richold_bias
XPHASE CLK CMPEN PH1 PH1E PH2 STROBE VDD VSS richold_phase

* CORE
* Ch, the trim array, S_az, the reference channel and channel 0, drawn
XCORE A X OUT VIN0 VREF VSS VSS SEL16 PRE16 PH1 PH1E PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ VDD VSS richold_core

* CHANNELS
XCH0 VIN0 A SEL0 PRE0 PH1 VDD VSS richold_tgchan
XCH1 VIN1 A SEL1 PRE1 PH1 VDD VSS richold_tgchan
XCH2 VIN2 A SEL2 PRE2 PH1 VDD VSS richold_tgchan
XCH3 VIN3 A SEL3 PRE3 PH1 VDD VSS richold_tgchan
XCH4 VIN4 A SEL4 PRE4 PH1 VDD VSS richold_tgchan
XCH5 VIN5 A SEL5 PRE5 PH1 VDD VSS richold_tgchan
XCH6 VIN6 A SEL6 PRE6 PH1 VDD VSS richold_tgchan
XCH7 VIN7 A SEL7 PRE7 PH1 VDD VSS richold_tgchan
XCH8 VIN8 A SEL8 PRE8 PH1 VDD VSS richold_tgchan
XCH9 VIN9 A SEL9 PRE9 PH1 VDD VSS richold_tgchan
XCH10 VIN10 A SEL10 PRE10 PH1 VDD VSS richold_tgchan
XCH11 VIN11 A SEL11 PRE11 PH1 VDD VSS richold_tgchan
XCH12 VIN12 A SEL12 PRE12 PH1 VDD VSS richold_tgchan
XCH13 VIN13 A SEL13 PRE13 PH1 VDD VSS richold_tgchan
XCH14 VIN14 A SEL14 PRE14 PH1 VDD VSS richold_tgchan
XCH15 VIN15 A SEL15 PRE15 PH1 VDD VSS richold_tgchan

* FLIP-AROUND SWITCH
XFB OUT A VDD VDD PH2 VDD VSS richold_chan_wired

* OTA AND COMPARATOR
XOTA VREF X OUT NBIAS VDD VSS richold_ota
XCOMP OUT VREF SWAP CMPEN STROBE NBIAS COMP VDD VSS richold_comp

* WIRE LOADS
* the same estimates as richold_top, bus A and PH1 now reaching 16
* transmission gates
XWA A VSS cap_cmim w=9.4u l=9.4u
XWO OUT VSS cap_cmim w=5.7u l=5.7u
XWP1 PH1 VSS cap_cmim w=8u l=8u
XWP2 PH2 VSS cap_cmim w=4u l=4u
XWPE PH1E VSS cap_cmim w=2.5u l=2.5u

* CONTROL LOGIC
* richold_ctrl runs in Icarus through d_cosim; the deck defines the model
* richold_ctrl_cosim with the path of the compiled design
ABRIN [PH2 RST_N CAL_EN MODE CH3 CH2 CH1 CH0 COMP]
+ [d_ph2 d_rst_n d_cal_en d_mode d_ch3 d_ch2 d_ch1 d_ch0 d_comp] richold_adc
ACTRL [d_ph2 d_rst_n d_cal_en d_mode d_ch3 d_ch2 d_ch1 d_ch0 d_comp]
+ [
+ d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6
+ d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_cal_done d_pre16 d_pre15 d_pre14 d_pre13 d_pre12 d_pre11 d_pre10 d_pre9 d_pre8
+ d_pre7 d_pre6 d_pre5 d_pre4 d_pre3 d_pre2 d_pre1 d_pre0 d_swap d_cmpen d_chan3 d_chan2
+ d_chan1 d_chan0
+ ] richold_ctrl_cosim
ABROUT [
+ d_sel16 d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6
+ d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_cal_done d_pre16 d_pre15 d_pre14 d_pre13 d_pre12 d_pre11 d_pre10 d_pre9 d_pre8
+ d_pre7 d_pre6 d_pre5 d_pre4 d_pre3 d_pre2 d_pre1 d_pre0 d_swap d_cmpen d_chan3 d_chan2
+ d_chan1 d_chan0
+ ]
+ [
+ SEL16 SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1
+ SEL0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE PRE16 PRE15 PRE14 PRE13 PRE12 PRE11
+ PRE10 PRE9 PRE8 PRE7 PRE6 PRE5 PRE4 PRE3 PRE2 PRE1 PRE0 SWAP CMPEN CHAN3 CHAN2 CHAN1
+ CHAN0
+ ] richold_dac

* a single threshold keeps the clock out of the unknown state, which
* Icarus would count as a second edge
.model richold_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model richold_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n

.ends richold_top

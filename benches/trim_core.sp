* TIMING
* Slots 0 to 2 warm up at code 0, and slot 3 + c holds code c.
.param slot=1562.5n

* SUPPLY, REFERENCE, BIAS
VDD VDD 0 PWL(0 0 100n {vdd})
VREFS REFS 0 0.55
RREF REFS VREF 200
IBIAS VDD IBIAS 5u

* CLOCK
.include clock.inc

* TRIM CODE
* Bit k is a square wave of 2^k slots high that rises at (2.75 + 2^k) slots,
* so each code is set a quarter slot into the track before its own hold.
VC0 C0S 0 PWL(0 0 1n {vdd} {1*slot} {vdd} {1*slot+1n} 0 {2*slot} 0) r=0 td={3.75*slot-1n}
VC1 C1S 0 PWL(0 0 1n {vdd} {2*slot} {vdd} {2*slot+1n} 0 {4*slot} 0) r=0 td={4.75*slot-1n}
VC2 C2S 0 PWL(0 0 1n {vdd} {4*slot} {vdd} {4*slot+1n} 0 {8*slot} 0) r=0 td={6.75*slot-1n}
VC3 C3S 0 PWL(0 0 1n {vdd} {8*slot} {vdd} {8*slot+1n} 0 {16*slot} 0) r=0 td={10.75*slot-1n}
VC4 C4S 0 PWL(0 0 1n {vdd} {16*slot} {vdd} {16*slot+1n} 0 {32*slot} 0) r=0 td={18.75*slot-1n}
VC5 C5S 0 PWL(0 0 1n {vdd} {32*slot} {vdd} {32*slot+1n} 0 {64*slot} 0) r=0 td={34.75*slot-1n}
RC0 C0S CODE0 1k
RC1 C1S CODE1 1k
RC2 C2S CODE2 1k
RC3 C3S CODE3 1k
RC4 C4S CODE4 1k
RC5 C5S CODE5 1k

* BIAS AND PHASES
XBIAS IBIAS NBIAS VDD 0 richold_bias
XPHASE CLK 0 PH1 PH1E PH2 STROBE VDD 0 richold_phase

* CORE
* The reference channel tracks in every slot and channel 0 stays idle,
* with its input at mid-scale through the source resistance.
VIN0S VIN0S 0 0.55
RIN0 VIN0S VIN0 5k
XCORE A X OUT VIN0 VREF 0 0 VDD VDD PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0
+ richold_core

* S_FB AND OTA
XFB OUT A VDD VDD PH2 VDD 0 richold_chan_wired
XOTA VREF X OUT NBIAS VDD 0 richold_ota

* WIRE LOADS
* A, X and PH1E are wired inside the core, whose extraction carries them.
XWO OUT 0 cap_cmim w=5.7u l=5.7u
XWP1 PH1 0 cap_cmim w=8u l=8u
XWP2 PH2 0 cap_cmim w=4u l=4u

* SAR LOAD
.include sar_load.inc
VSARC SARC 0 PULSE(0 {vdd} 11n 2n 2n {slot/2-14n} {slot})
XSAR OUT SARC VDD VDD 0 sar_load

.tran 1n 103925n 0 20n uic

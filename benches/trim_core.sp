* TIMING
* Slots 1 and 2 hold the reference channel at code 32, slots 3 to 5 hold
* channel 0 at code 32 from 0.3, 0.8 and 0.55 V, and slot 6 + c holds the
* reference channel at code c.
.param slot=1562.5n

* SUPPLY, REFERENCE, BIAS
VDD VDD 0 PWL(0 0 100n {vdd})
VREFS REFS 0 0.55
RREF REFS VREF 200
IBIAS VDD IBIAS 5u

* CLOCK
.include clock.inc

* TRIM CODE
* Bit k below 5 is a square wave of 2^k slots high that rises at
* (5.75 + 2^k) slots, so each code is set a quarter slot into the track
* before its own hold. Bit 5 is high until the sweep starts at code 0.
VC0 C0S 0 PWL(0 0 1n {vdd} {1*slot} {vdd} {1*slot+1n} 0 {2*slot} 0) r=0 td={6.75*slot-1n}
VC1 C1S 0 PWL(0 0 1n {vdd} {2*slot} {vdd} {2*slot+1n} 0 {4*slot} 0) r=0 td={7.75*slot-1n}
VC2 C2S 0 PWL(0 0 1n {vdd} {4*slot} {vdd} {4*slot+1n} 0 {8*slot} 0) r=0 td={9.75*slot-1n}
VC3 C3S 0 PWL(0 0 1n {vdd} {8*slot} {vdd} {8*slot+1n} 0 {16*slot} 0) r=0 td={13.75*slot-1n}
VC4 C4S 0 PWL(0 0 1n {vdd} {16*slot} {vdd} {16*slot+1n} 0 {32*slot} 0) r=0 td={21.75*slot-1n}
VC5 C5S 0 PWL(0 0 100n {vdd} {5.75*slot-1n} {vdd} {5.75*slot} 0 {37.75*slot-1n} 0 {37.75*slot} {vdd})
RC0 C0S CODE0 1k
RC1 C1S CODE1 1k
RC2 C2S CODE2 1k
RC3 C3S CODE3 1k
RC4 C4S CODE4 1k
RC5 C5S CODE5 1k

* BIAS AND PHASES
XBIAS IBIAS NBIAS VDD 0 richold_bias
XPHASE CLK 0 PH1 PH1E PH2 STROBE VDD 0 richold_phase

* CHANNEL CONTROLS
* As the logic drives them, a few ns after PH2 rises: PRE0 one slot ahead
* of SEL0, and PRE16 one slot ahead of the return to the reference channel.
VSEL0 SEL0S 0 PWL(0 0 {2*slot+12n} 0 {2*slot+14n} {vdd} {5*slot+12n} {vdd} {5*slot+14n} 0)
VPRE0 PRE0S 0 PWL(0 0 {1*slot+12n} 0 {1*slot+14n} {vdd} {4*slot+12n} {vdd} {4*slot+14n} 0)
VSEL16 SEL16S 0 PWL(0 0 100n {vdd} {2*slot+12n} {vdd} {2*slot+14n} 0 {5*slot+12n} 0 {5*slot+14n} {vdd})
VPRE16 PRE16S 0 PWL(0 0 100n {vdd} {1*slot+12n} {vdd} {1*slot+14n} 0 {4*slot+12n} 0 {4*slot+14n} {vdd})
RSEL0 SEL0S SEL0 300
RPRE0 PRE0S PRE0 300
RSEL16 SEL16S SEL16 300
RPRE16 PRE16S PRE16 300

* CHANNEL 0 INPUT
* Each step is made in the hold before the track that takes it. The last
* level is mid-scale, where the input stays, so the first hold of the sweep
* carries no residual of channel 0.
VIN0S VIN0S 0 PWL(0 0.3 {3*slot+30n} 0.3 {3*slot+32n} 0.8 {4*slot+30n} 0.8 {4*slot+32n} 0.55)
RIN0 VIN0S VIN0 5k

* CORE
XCORE A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0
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

.tran 1n 108612.5n 0 20n uic

known phases for the phase timing measurement
* CLK as in the phase bench: it rises at 781.25 ns and falls at 1562.5 ns.
* Every phase edge lies a known time from its CLK edge, and 1 uA flows from
* VDD.
.param slot=1562.5n vdd=1.2
VDD VDD 0 {vdd}
RLOAD VDD 0 1.2meg
VCLK CLK 0 PULSE(0 {vdd} {slot/2-1n} 2n 2n {slot/2-2n} {slot})
VPH1E PH1E 0 PWL(0 0 793.15n 0 793.35n {vdd} 1563.1n {vdd} 1563.3n 0)
VPH1 PH1 0 PWL(0 0 794.65n 0 794.85n {vdd} 1565.3n {vdd} 1565.5n 0)
VPH2 PH2 0 PWL(0 {vdd} 790.15n {vdd} 790.35n 0 1569.7n 0 1569.9n {vdd})
VSTROBE STROBE 0 PWL(0 0 781.65n 0 781.85n {vdd} 811.65n {vdd} 811.85n 0)
.control
save v(clk) v(ph1) v(ph1e) v(ph2) v(strobe) i(vdd)
tran 0.1n 3200n
.endc
.include PHASE_TIMING_CTL
.end

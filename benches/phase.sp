richold phase generator: event order at both CLK edges

.param slot=1562.5n

VDD VDD 0 {vdd}

.options reltol=1e-5 trtol=7
VCLK CLKS 0 PULSE(0 {vdd} {slot/2-1n} 2n 2n {slot/2-2n} {slot})
RCLK CLKS CLK 50
VCAL CALEN 0 {vdd}

XDUT CLK CALEN PH1 PH1E PH2 STROBE VDD 0 richold_phase

* LOADS
* PH1 reaches 17 channel cells, PH2 S_fb and the trim drivers
XL1 PH1 0 cap_cmim w=10u l=10u
XL2 PH2 0 cap_cmim w=6.3u l=6.3u
XLE PH1E 0 cap_cmim w=3.6u l=3.6u
XLS STROBE 0 cap_cmim w=3.6u l=3.6u

.control
set num_threads=1
save v(clk) v(ph1) v(ph1e) v(ph2) v(strobe) i(vdd)
tran 0.1n 3200n
.endc
.include $ROOT/benches/phase_timing.ctl
.end

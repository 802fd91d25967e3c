# richold datasheet

## Design

richold is a 16-to-1 bootstrapped sampling multiplexer and track-and-hold for the input of a 9-bit SAR ADC in a multichannel neural recording chip, on IHP SG13G2 at 1.2 V. It samples 16 channels at 40 kS/s each (640 kS/s in all) and drives the SAR's 2 pF DAC. A start-up calibration sets a 6-bit charge trim so that the held pedestal stays within 1 mV, about one LSB of the 0.5 V range. It replaces the transmission-gate multiplexer and buffer amplifier of the 128-channel recording IC of Chae et al. (ISSCC 2008, paper 7.6).

```
 VIN0 --------[richold_chan, channel 0]---+             S_fb (richold_chan, PH2)
 VIN1..VIN15 -[richold_chan x15]----------+ bus A --+----------/ ------------+
 VREF --------[richold_chan, reference]---+         | Ch 3.38 pF             |
                                                    X --+-- S_az (PH1E) -----+
                                trim array ---------+   |                    |
                                                VREF ---+ richold_ota ---- OUT --- SAR DAC 2 pF
 |<----------- richold_core, drawn ------------------>|                      |
                                               richold_comp (OUT vs VREF, swap)
 CLK -- richold_phase -- PH1 PH1E PH2 STROBE        richold_ctrl -- SEL PRE TRIM SWAP
```

CLK high is track and CLK low is hold. In track the selected channel charges Ch from its input while S_az holds X at VREF plus the OTA's offset. PH1E opens S_az as CLK falls, which freezes the charge on X and sets the same sampling instant for every channel (bottom-plate sampling). In hold S_fb closes the loop around Ch (flip-around), so OUT returns the sampled input with the OTA offset cancelled, and the trim array adds (code - 32) steps of about 0.394 mV. The SAR samples OUT at the rising edge of CLK. Only the tracking channel and the next one switch (sequential turn-on), and the next channel precharges its boost capacitor while the current one tracks. At each turn-off a copy of the gate (SHADOW) lets the boost capacitor's bottom plate go first, and the bottom plate is held at VSS, so no junction of the cell is driven forward.

At start-up the reference channel samples VREF, and the logic runs a binary search of the 6-bit trim code from its MSB, one decision a slot, so that the held output matches VREF at the comparator. The search runs once with the comparator inputs swapped and once without, the two codes are averaged (rounded half up), and CAL_DONE rises 18 to 19 clocks after the reset release. The comparator is biased only during calibration. After CAL_DONE the logic scans channels 0 to 15 in order, or stays on channel CH in single-channel mode, and CHAN names the channel held at each SAR edge.

The core, richold_core, is drawn: Ch (16 MIM units, common-centroid, in a ring of dummy units), the trim array (63 coded and 32 fixed units with their drivers), S_az beside its dummy, the reference channel and channel 0. Every whole-circuit bench, the trim bench and the stability and noise benches simulate its capacitance-only extraction. The other blocks (the 15 other channels, S_fb, OTA, comparator, phase generator and bias) are schematics with estimated wire loads, and the logic runs as RTL in Icarus through ngspice's d_cosim.

## Ports

| port | dir | description |
|---|---|---|
| VIN0..VIN15 | in | channel inputs, 0.3 to 0.8 V, each driven through 5 kOhm |
| VREF | in | mid-scale reference, 0.55 V, from a 200 Ohm source |
| IBIAS | in | bias current, 5 uA sunk into the IP, fed from VDD |
| CLK | in | sample clock, 640 kHz, 50% duty, high is track |
| RST_N | in | asynchronous reset, released through a two-stage synchroniser on PH2 |
| CAL_EN | in | taken at the PH2 edge that releases the reset synchroniser and ignored until the next reset; high runs the calibration, low keeps the neutral code 32 |
| MODE | in | 0 scans all channels, 1 stays on channel CH; change it while CLK is high |
| CH3..CH0 | in | channel for MODE = 1; change it while CLK is high |
| OUT | out | held output, valid at the rising edge of CLK |
| CHAN3..CHAN0 | out | channel held at that edge, and 0 while CAL_DONE is low (the reference channel during calibration) |
| CAL_DONE | out | the trim code is final and the sample at the next rising edge of CLK is the first valid one, from a scanned channel |
| TRIM5..TRIM0 | out | trim code in use |
| VDD, VSS | supply | 1.14 to 1.26 V |

The SAR must connect its DAC to OUT no earlier than 10 ns after CLK falls, when S_az is already open, and let go at the rising edge of CLK. While CAL_DONE is low it must keep the DAC disconnected, so that its switch does not move OUT while the comparator decides. Its DAC may hold any earlier sample when it connects. Every whole-circuit bench loads OUT this way (benches/sar_load.inc), and the phase bench holds PH1E's fall to within 10 ns of CLK falling at every corner.

Any change of channel puts the new channel on PRE for one slot before it is selected, so a change of MODE or CH takes effect two slots later and CHAN names the channel actually held. The first sample after a change of MODE or CH can still come from the old channel.

## Timing

Each slot is one period of CLK (1562.5 ns), hold in the low half and track in the high half. The phase generator derives every switch phase from CLK. PH1E falls straight from CLK, and every other phase edge is timed by one ramp that CLK charges and discharges. The STROBE ramp runs only while the comparator is enabled, and STROBE's edges take 1.2 to 2.7 ns, as in the comparator bench (10 to 90%, the phase bench's schematic at the four corners with the generator of commit 48efe1c, run outside CI).

| event | follows | at the four corners (phase bench) | limit |
|---|---|---|---|
| PH1E falls, S_az opens: the sampling instant | CLK falling | 0.27 to 0.70 ns | 10 ns max |
| PH1 falls, the channel switch opens | PH1E falling | 2.47 to 5.22 ns | 1 ns min |
| PH2 rises, S_fb closes the hold loop and the trim plates move | PH1 falling | 3.71 to 5.74 ns | 2 ns min |
| SAR DAC may connect to OUT | CLK falling | 10 ns or later | |
| SAR samples OUT, STROBE rises during calibration | CLK rising | | |
| PH2 falls, hold ends | CLK rising | 6.01 to 13.37 ns | 5 to 15 ns |
| PH1E and PH1 rise together, track starts | PH2 falling | 7.08 to 11.64 ns | 2 ns min |
| STROBE falls | STROBE rising | 24.9 to 45.1 ns | 20 to 50 ns |

The logic is clocked on PH2 rising. SEL, PRE and TRIM change there and settle within the hold, and the routed logic meets a 10 ns clock at its slow and fast corners (see The routed logic).

## Results

Every figure in this section comes from one run, unless its line names another: `.ci/run` on a clean clone of commit 48efe1c with an empty HOME on an 8-core machine (`signoff run` on signoff/richold.toml and signoff/core.toml). The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, wcs), ss_hot (ss, 1.14 V, 85 C, wcs) and ff_hot (ff, 1.26 V, 85 C, bcs). The mismatch runs are at tt with fixed seeds 1 to 10 (pedestal) and 1 to 30 (stability, comparator). The column "simulated" says what was: "core" is a bench that holds the extracted core, with every other block in it as its schematic; "schematic" is one block's schematic in its own bench; "core alone" is the core's own bench on its extraction; "core and model" compares the extracted core with the real-number model; "RTL and model" is the logic in Icarus around the model; "routed logic" is the logic's OpenROAD flow. The verdict is signoff's own status of the row.

The table is generated by doc/results_table.py from that run's output folders (build/signoff/richold and build/signoff/core: spec/values.csv and report.json).

The pedestal rows are read at the CLK crossing, inside the SAR switch's turn-off, and understate the held pedestal, which is up to 0.389 mV at the corners and 0.428 mV in the seeds read 2 ns before the crossing, while the SAR's switch is still fully on (third design review, D16: the pedestal bench in the CI of commit 3d96d60, whose phase generator came before the present one).

| row | figure | limit | unit | tt | ss_cold | ss_hot | ff_hot | mismatch | simulated | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| function_tt | Held-output error over one 16-channel frame, common offset removed (whole circuit) | 1 max | mV | 0.09026 |  |  |  |  | core | met |
| function | Held-output error over one 16-channel frame, common offset removed (whole circuit) | 1 max | mV | 0.09026 | 0.0489 | 0.04235 | 0.1279 |  | core | met |
| residual | Residual of the previous channel after a 0.5 V step at 640 kS/s | 0.5 max | mV | 0.005848 | 0.01027 | 0.006909 | 0.007819 |  | core | met |
| pedestal | Pedestal after trim, every channel at 0.3, 0.55 and 0.8 V | 1 max | mV | 0.1969 | 0.1939 | 0.1889 | 0.202 |  | core | met |
| pedestal_mismatch | Pedestal after trim, every channel at 0.3, 0.55 and 0.8 V, fixed-seed mismatch run | 1 max | mV |  |  |  |  | 0.1289 to 0.3535 (10 seeds) | core | met |
| pedestal_pretrim | Pre-trim pedestal at the neutral trim code, held from the reference channel during calibration, reported | reported | mV | 0.08091 | 0.07599 | 0.07559 | 0.07602 |  | core | reported |
| pedestal_pretrim_mismatch | Pre-trim pedestal at the neutral trim code in the fixed-seed mismatch run, reported | reported | mV |  |  |  |  | 0.0509 to 0.1254 (10 seeds) | core | reported |
| calibration | Sample clocks from reset release to a settled trim code (whole circuit and logic) | 32 max | clocks | 19 | 19 | 19 | 19 |  | core | met |
| thd | THD, 0.5 Vpp 15 kHz tone on one channel at 640 kS/s, coherent 128-point record | -60 max | dBc | -87.22 | -89.49 | -90.59 | -84.13 |  | core | met |
| noise | Held-output noise, an estimate from .noise plus kT/C | 120 max | uVrms | 88.52 | 84.84 | 96.99 | 102.8 |  | core | met |
| supply | Supply current at 640 kS/s, bias current included | 100 max | uA | 50.01 |  |  |  |  | core | met |
| model | Model pedestal against transistors at each of the 64 trim codes | 0.5 max | mV | 0.001801 | 0.001524 | 0.001405 | 0.002403 |  | core and model | met |
| trim_step | Largest output step between adjacent trim codes | 0.4 max | mV | 0.3953 | 0.3952 | 0.3954 | 0.395 |  | core | met |
| trim_range | Trim reach each way from the neutral code, the smaller of the two | 12 min | mV | 12.23 | 12.24 | 12.24 | 12.21 |  | core | met |
| comparator_offset | Comparator input-referred offset, one sigma over the fixed-seed mismatch run | 2 max | mV |  |  |  |  | sigma 1.589 (30 samples) | schematic | met |
| stability | Phase margin of the OTA loop, the lower of track and hold | 60 min | deg | 69.97 | 68.01 | 72.24 | 68.56 |  | core | met |
| logic_bench | Failures of the self-checking logic bench | 0 max |  | 0 |  |  |  |  | RTL and model | met |
| logic_reset | Unknown outputs after reset in Icarus | 0 max |  | 0 |  |  |  |  | RTL and model | met |
| flow_setup | Worst setup slack of the routed logic, slow and fast corners | 0 min | ns | 1.338 |  |  |  |  | routed logic | met |
| flow_hold | Worst hold slack of the routed logic, slow and fast corners | 0 min | ns | 0.1213 |  |  |  |  | routed logic | met |
| flow_violations | Routing and antenna violations of the routed logic | 0 max |  | 0 |  |  |  |  | routed logic | met |
| pedestal_stretch | Pedestal after trim within 0.5 mV (stretch) | 0.5 max (stretch) | mV | 0.1969 | 0.1939 | 0.1889 | 0.202 |  | core | stretch, gates nothing |
| thd_stretch | THD of -66 dBc (stretch) | -66 max (stretch) | dBc | -87.22 | -89.49 | -90.59 | -84.13 |  | core | stretch, gates nothing |
| phase_sampling_instant | CLK fall to PH1E fall; S_az must be open before the SAR's DAC connects, 10 ns after CLK falls | 10 max | ns | 0.442 | 0.695 | 0.642 | 0.267 |  | schematic | met |
| phase_channel_gap | PH1E fall to PH1 fall | 1 min | ns | 3.343 | 4.744 | 5.216 | 2.469 |  | schematic | met |
| phase_hold_gap | PH1 fall to PH2 rise | 2 min | ns | 3.711 | 4.073 | 5.74 | 4.31 |  | schematic | met |
| phase_hold_end | CLK rise to PH2 fall, so OUT is still held at the SAR's sampling edge | 5 to 15 | ns | 8.088 | 11.82 | 13.37 | 6.012 |  | schematic | met |
| phase_track_gap | PH2 fall to PH1E rise | 2 min | ns | 7.637 | 7.081 | 11.64 | 10.68 |  | schematic | met |
| phase_strobe | STROBE pulse width | 20 to 50 | ns | 26.91 | 35.1 | 45.12 | 24.9 |  | schematic | met |
| chan_ron | Channel switch on-resistance over 0.3 to 0.8 V | 1000 max | Ohm | 599.7 | 785.3 | 810.2 | 536.8 |  | schematic | met |
| chan_settle | Bus A against the input at the end of track | 20 max | uV | 0.2823 | 0.2359 | 0.33 | 6.781 |  | schematic | met |
| chan_oxide | Largest steady-state oxide voltage in the channel cell, at most VDD | 1.261 max | V | 1.2 | 1.14 | 1.14 | 1.26 |  | schematic | met |
| chan_top_junction | Lowest TOP - VDD in a channel and in S_fb over slots with their turn-offs, so the precharge PMOS drain junction into TOP's n-well stays off | -0.3 min | V | -0.151 | -0.1181 | -0.1105 | -0.1837 |  | schematic | met |
| chan_bottom_junction | Lowest BOTTOM in a channel and in S_fb over slots with their turn-offs, so the bottom-plate junctions stay off | -0.3 min | V | -0.06466 | -0.06717 | -0.05259 | -0.0248 |  | schematic | met |
| calibration_offset_code | Trim code against the code that the search aims at for the held pre-trim pedestal, with 5 mV of either sign added at X | 1 max |  | 0 (injection=-5), 1 (injection=5) |  |  |  |  | core | met |
| calibration_offset_pedestal | Pedestal after trim with 5 mV of either sign added at X | 1 max | mV | 0.09502 (injection=-5), 0.2883 (injection=5) |  |  |  |  | core | met |
| ota_gain_low | OTA open-loop DC gain with OUT held at 0.3 V, loaded as in hold | 66 min | dB | 85.02 | 86.27 | 78.85 | 78.78 |  | schematic | met |
| ota_gain_high | OTA open-loop DC gain with OUT held at 0.8 V, loaded as in hold | 66 min | dB | 80.5 | 78.75 | 68.98 | 78.13 |  | schematic | met |
| ota_branch | Current of the OTA output branch, the lower of OUT at 0.3 and 0.8 V | 4 to 5 | uA | 4.467 | 4.201 | 4.882 | 4.887 |  | schematic | met |
| stability_mismatch | Phase margin of the OTA loop, the lower of track and hold, fixed-seed mismatch run on the extracted core | 60 min | deg |  |  |  |  | 68.14 to 70.41 (30 seeds) | core | met |
| comparator_swap_residual | Comparator threshold averaged over both swap states | -0.1 to 0.1 | mV | 0.0156 | 0.00235 | -0.002 | 0.05865 |  | schematic | met |
| comparator_swap_residual_mismatch | Comparator threshold averaged over both swap states, fixed-seed mismatch run | -0.1 to 0.1 | mV |  |  |  |  | -0.03055 to 0.0496 (30 seeds) | schematic | met |
| comparator_kick | Largest kick on OUT or VREF from a decision near the threshold | 1 max | mV | 0.5502 | 0.1982 | 0.3361 | 1.03 |  | schematic | missed, pending |
| core_settle | Bus A against channel 0's source at the sampling instant after a 0.5 V step up or down (drawn core alone) | 20 max | uV | 0.3609 | 0.2449 | 0.4533 | 6.216 |  | core alone | met |

Notes on the table:
- The pre-trim pedestal is small (about 0.08 mV) because S_az's charge is the same for every channel and the autozero cancels the OTA's offset, so the calibration lands on code 31 (the four corners and four seeds) or 32 (six seeds). The calibration bench adds a known 5 mV of either sign at X through a 14.2 fF capacitor from a step source (the circuit itself is unchanged), and the search then lands on code 44 at -5 mV and code 18 at +5 mV, each the code that the search's rule aims at or one below it, and the pedestal after trim stays under 0.29 mV.
- The pedestal after trim at the CLK crossing is -0.06 to -0.16 mV at code 31 and +0.23 to +0.27 mV at code 32 (mean over the 48 samples of each run). The search lands one code below the nearest (third design review, D17). D16 and D17 are open, so this table still holds the reading at the crossing. The earlier explanation of the residue by the DAC being disconnected during calibration was wrong: a closed hold loop's DC level does not depend on that load.
- The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The row holds the estimate at OUT (`estimate_uv`). The noise bench prints the estimate on the SAR's DAC plate beside it (`dac_estimate_uv`, with the DAC switch's kT/C): 73.6 to 102.8 uVrms over the four corners, at most the OUT figure at each.
- The comparator bench loads OUT with 0.66 pF, its load in calibration when the strobe fires (S_fb closed onto bus A and Ch, the DAC off), from an AC run of the stability bench's hold loop without its OTA at tt. The kick at ff_hot, 1.030 mV, misses the project's 1 mV row and stays on signoff/pending. The kick lands while no sampling switch is closed, and its effect on the decision is in the swap-averaged threshold, which stays within 0.06 mV.
- The comparator bench's operating point converges directly at every corner and seed, from nodesets on the bias, the OTA, the preamplifier, SA_TAIL and the SR latch.
- The phase margin row is the lower of track and hold, each with the comparator idle and enabled. The stability bench prints the gain margin beside it (no row holds it), interpolated where the phase margin falls through zero: at least 19.56 dB over the four corners and the 30 seeds, with unity gain at 4.75 to 11.8 MHz. The OTA rows hold its gain with OUT at 0.3 and 0.8 V, loaded as in hold.

## Plots

doc/plots.py generated these (`python3 -m doc.plots --root build/signoff/richold --label ...`, which needs matplotlib). The first three come from the bench files of the results' run, the fourth from `make calibration` on the model, whose parameters are those of the CI of commit d0fb7a9. The layout pictures come from layout/render_png.py and flow/render_png.py.

![Pedestal after trim](held_error.png)

![Trim transfer](trim_transfer.png)

![THD spectrum](thd_spectrum.png)

![Calibration spread](calibration_spread.png)

## The drawn core

layout/richold_core.py draws richold_core in one KLayout Python script from the kit's PCells (cmim, nmos, pmos, taps), placed and wired by the script, and `make layout` writes build/gds/richold_core.gds. doc/richold_core.png is made from it by layout/render_png.py.

![richold_core](richold_core.png)

- 131.41 um by 79.98 um, 10 510 um2 (signoff's figure richold_core.area_um2 in the results' run).
- DRC: zero errors. LVS: matched against spice/richold_core.spice. Extraction: capacitance only. The core's own row holds bus A against channel 0's source at the sampling instant after 0.5 V steps: 0.36, 0.24, 0.45 and 6.2 uV at tt, ss_cold, ss_hot and ff_hot (at most 20 uV). All from the results' run (signoff/core.toml, SIGNOFF PASS).
- The planted layout fault (tests/faults/trim_plates_swapped.patch: trim bits 2 and 1 on each other's plate) fails LVS in the same run.
- Ch is 16 units of 10.66 um, common-centroid with a ring of dummies; metal plates under fourteen of them add about 0.62 pF from X to A, so that Ch holds the same share of edge and fringe as a trim unit and the trim step follows the cap corners with it. Bit 5 is interleaved with the fixed array and with bits 4 to 0, and the fixed array takes the outer ring. The two channel cells are the same drawing with the same route to bus A, and S_az sits beside its dummy in the same orientation.

Coupling onto X from each driven net, read from the extraction by `make coupling` at commit c0eade5, whose core is the one of the results' run (meas/coupling.py, target below 0.1 fF each):

| net | coupling onto X (fF) |
|---|---|
| OUT | 0.432 (misses the target: the facing drain and source strips of S_az's PCell) |
| PH1E_B (S_az dummy's gate) | 0.079 |
| PH1E | 0.037 |
| PH1, PH2, SEL0, PRE0, SEL16, PRE16 | 0 |
| channel 0 GATE and TOP, reference channel GATE and TOP | 0 |
| each coded trim unit's plate (the unit's own fringe, part of its step) | 0.255 a unit, bit to bit within 0.18% |
| each fixed trim unit's plate | 0.237 a unit |

The OUT coupling adds 0.43 fF to Ch in hold, a gain error of 1.3e-4; it stays listed as missed.

## The routed logic

flow/run.sh takes rtl/richold_ctrl.sv, as it stands at run time, through the stock OpenROAD flow scripts (`$FLOW_HOME`, default /opt/orfs/flow) on the ihp-sg13g2 platform with sg13g2_stdcell, on one thread. flow/config.mk is the design's configuration and flow/richold_ctrl.sdc its constraints. `make flow` runs it and prints the figures, and the command bench `flow` runs the same for signoff. The flow works in `$FLOW_WORK` if it is set, else in the bench's run folder under build/signoff, or in build/flow.

- The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in one session, with 5% early and late derates on every cell and net delay, and repairs hold to 0.1 ns.
- PH2 rises once a slot, but the block is closed at 10 ns, so that TRIM, SEL and PRE settle within a few nanoseconds of PH2 rising. Outputs get 5 ns. Inputs get 4 ns, because MODE and CH may change until CLK falls, about 4.5 ns before PH2 rises at ff_hot. RST_N is bounded at 5 ns with no hold check, since its synchroniser absorbs the release.
- Port delays count from the mean clock arrival at the registers (signoff's sdc.tcl), so the SDC is read again once the clock tree is built and timing is repaired after it (flow/post_cts.tcl).
- The clock tree keeps Liberty's fanout limit of 8 with clusters of 8 sinks and a buffer every 20 um. Routing tracks sit on the cells' grid of 0.48 by 0.42 um.
- meas/flow.py takes the worst slack of every path group at each corner from a report that the flow's last step writes (flow/final_report.tcl), checks it against the flow's own worst-slack metrics, and takes the violations from the flow's metrics: detailed-routing DRC errors, nets that break the antenna rule, and max slew, capacitance and fanout violations.

In the results' run, on the RTL of commit 48efe1c (unchanged since 818b2d6), the flow bench gave a worst setup slack of 1.338 ns, a worst hold slack of 0.1213 ns and no violations (the table of results). The figures by corner below are from `signoff sim signoff/richold.toml flow --corner tt` at commit 4096a1f, before CAL_EN got its own flop:

| figure | slow | fast | worst | limit |
|---|---|---|---|---|
| setup slack (ns) | 1.678 | 3.088 | 1.678 | 0 min |
| hold slack (ns) | 0.295 | 0.124 | 0.124 | 0 min |
| violations (routing, antenna, slew, capacitance, fanout) | | | 0 | 0 max |

The block is 157.3 um square with 429 cells, among them 74 flip-flops and 31 clock buffers. The run took 88 s of wall time and 91 s of CPU time (user 85.0 s, system 6.3 s), 40 s of it in detailed routing.

![richold_ctrl](richold_ctrl.png)

flow/render_png.py drew doc/richold_ctrl.png from that run's final GDS (results/ihp-sg13g2/richold_ctrl/base/6_final.gds in the work folder).

Two more results of the same layout, outside the bench:
- The platform's KLayout deck (sg13g2_minimal, the flow's `make drc`) reports 15 items, each a whole-die density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). The chip's fill sets these, so the bench does not run the deck.
- The flow's power report, at the 10 ns clock with its default activity, gives 0.93 mW at the slow corner and 1.41 mW at the fast one. Scaled to PH2's 640 kHz that is about 6 and 9 uW, or 5 to 7 uA. This is an estimate, and the supply row does not include it.

## Transmission-gate baseline

To show what the bootstrapped channel buys, `make baseline` runs the whole circuit again with its 16 signal channels as plain transmission gates and prints the figures beside richold's own. The baseline channel, richold_tgchan, is an NMOS of 4 um and a PMOS of 16 um at minimum length, switched by SEL and PH through a NAND gate and an inverter. It is sized to the channel switch's own on-resistance limit of 1 kOhm at tt, because a gate of XMS's width has 2.1 kOhm at tt and would compare track bandwidth rather than the switch. A DC sweep of the two devices alone with their gates at the rails, outside the project's benches, gave at most 931 Ohm at tt and 4.9 kOhm at ss_cold over 0.3 to 0.8 V, both at 0.55 V.

Everything else is richold's: the drawn core from its extraction (Ch, the trim array, S_az and the bootstrapped reference channel), S_fb, the OTA, comparator, phases, bias and the logic in d_cosim, with the same fixture, clock and SAR load. Channel 0 is drawn inside the core, so the top-level variant (spice/richold_top_tg.spice) leaves the core's channel 0 idle, with SEL0 and PRE0 at VSS and its input on VIN0, and a transmission gate beside the core serves as channel 0. Bus A therefore carries one more idle switch than in richold. The decks are benches/frame.sp, residual.sp and thd_whole.sp with the top level swapped, written under build/baseline with the configuration build/baseline.toml, so CI never runs them. THD uses the whole circuit, not the lighter CI fixture, whose idle channels are bootstrapped cells. richold's own figures come from the same three decks unchanged in the same target.

Both circuits from one `make baseline` at commit 6680cc8, twelve `signoff sim` runs one after another (table from build/baseline/results.md):

| figure | limit | corner | transmission gates | richold |
|---|---|---|---|---|
| frame error, common offset removed (frame error_mv, mV) | 1 max | tt | 0.08416 | 0.08898 |
| | | ss_cold | 0.04663 | 0.0482 |
| frame offset at the neutral code (frame pretrim_mv, mV) | reported | tt | 0.2526 | 0.2559 |
| | | ss_cold | 0.2282 | 0.2309 |
| residual (residual_mv, mV) | 0.5 max | tt | 0.005059 | 0.005191 |
| | | ss_cold | 0.01114 | 0.009839 |
| THD (thd_dbc, dBc) | -60 max | tt | -81.75 | -86.74 |
| | | ss_cold | -65.23 | -89.15 |

The frame error, the offset and the residual barely move, because S_az opens before any channel switch does and nothing that the switch injects afterwards reaches X. The bottom-plate hold alone gives these. The bootstrapped switch buys linearity: the transmission gate's on-resistance follows the input, so the tracking delay of the moving tone does too. Its THD is -81.8 dBc at tt and -65.2 dBc at ss_cold, which still meets the -60 dBc row but misses the -66 dBc stretch row, while richold gives -86.7 and -89.2 dBc. The runs took 150 to 697 s of wall time each with transmission gates and 210 to 1102 s for richold, 90 minutes for the whole target on a machine shared with other work.

## Model and logic records

The model (rtl/richold_model.sv) holds OUT = vin + p0 + g (vin - VREF) + (code - 32) s for the channel on SEL at each falling CLK edge, with optional kT/C and OTA noise of the rms that the noise bench estimates, and the comparator with its offset, noise and swap pair strobed at each rising CLK edge during calibration. The trim bench takes p0 from the reference channel at code 32, g from channel 0 at code 32 with inputs of 0.3, 0.8 and 0.55 V, and s = (P63 - P0) / 63 from codes 0 and 63, then runs the model in Icarus with them (sim/richold_model_trim.sv) and prints model_error_mv, the largest difference between the model's and the transistors' pedestal over all 64 codes (row model). The planted fault trim_bits_swapped wires trim bits 2 and 3 the wrong way round in both the core's schematic and its layout script, so LVS still matches, and only the model row sees it (1.579 mV at tt in a run of the trim bench on a patched copy, commit e86a273).

The logic bench (`make logic-bench`) runs richold_ctrl in Icarus around the real-number model with its noise off. Each calibration code must equal the code that the model's equations give, with pre-trim pedestals from -12 to +12 mV, comparator offsets up to 6 mV (3 sigma of 2 mV), both sides of every code boundary and the step limits of 0.388 and 0.400 mV. The bench also covers the scan order, single-channel mode, PRE before SEL on every change of channel, CAL_EN low, CAL_EN changed after CAL_DONE and one edge after the reset release, resets in mid-calibration and mid-scan, and changes of MODE and CH during the search and on its last clock. Every sample taken with CAL_DONE high must be the held value of the channel that CHAN names, and CAL_DONE must come within 32 clocks of the reset release. A failed case is printed by name and counted in the figure `failures`. Unknown outputs are counted at every edge from the power-up reset on, which is asserted with CLK stopped (figure `unknown_outputs`).

The records below are too long for CI and run the logic with the model. `make linearity`, `make spectrum` and `make calibration` write each record and a summary, with the source of every parameter, under build/model. The parameters are those of the clean-clone CI run of commit d0fb7a9 (pre-trim pedestal, trim step and noise rows per corner, comparator offset sigma of 1.589 mV), with a comparator noise of 190 uVrms (design review D2) and no gain error until the trim bench measures it. All figures are from commit 94abbc5.

| record | settings | result |
|---|---|---|
| linearity | 501 levels from 0.3 to 0.8 V on every channel, scan mode, noise off, tt | INL 1.1e-13 LSB (end-point line, LSB of 0.5 V / 512) |
| spectrum | 15 kHz tone of 0.5 Vpp on channel 3, single-channel mode, 1024 coherent points at 640 kS/s, noise on (seed 1), tt | THD -85.45 dBc, SFDR 84.24 dB |

The model has no nonlinear term, so the INL only confirms the record's path, and THD and SFDR are set by the sample noise in the harmonic bins.

The calibration spread draws a comparator offset for each of 10 000 runs a corner and calibrates with comparator and sample noise. The pedestal after trim is taken at the trimmed code without sample noise.

| corner | mean (mV) | sigma (mV) | worst (mV) | beyond 1 mV | codes reached |
|---|---|---|---|---|---|
| tt | -0.097 | 0.204 | 0.707 | 0 of 10 000 | 30 to 33 |
| ss_cold | -0.093 | 0.203 | 0.715 | 0 of 10 000 | 30 to 33 |
| ss_hot | -0.096 | 0.204 | 0.715 | 0 of 10 000 | 30 to 33 |
| ff_hot | -0.101 | 0.205 | 0.706 | 0 of 10 000 | 30 to 33 |

No run passes 1 mV at any corner. With 10 000 runs this bounds the fraction beyond 1 mV only to about 3e-4 (95% confidence), but the worst code is two steps from the reference level, still 0.29 mV inside the limit. Every calibration took 18 clocks.

The trim bench over the 10 fixed mismatch seeds at tt (`make trim-mismatch`, content of commit 14c1459, 32.5 CPU-minutes) gives the largest step between adjacent codes and the step from code 31 to 32 (design review D15):

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| largest step (mV) | 0.4012 | 0.3988 | 0.4192 | 0.4078 | 0.4190 | 0.4203 | 0.4072 | 0.4024 | 0.4002 | 0.4109 |
| step 31 to 32 (mV) | 0.3510 | 0.3767 | 0.4192 | 0.3896 | 0.3794 | 0.3904 | 0.4072 | 0.3864 | 0.3735 | 0.4075 |
| model error (mV) | 0.0453 | 0.0217 | 0.0284 | 0.0125 | 0.0305 | 0.0219 | 0.0276 | 0.0155 | 0.0289 | 0.0234 |

The largest step passes the 0.4 mV of the trim_step row in 9 of the 10 seeds, at several codes. The row holds at the four corners without mismatch, and no locked row holds it in mismatch, but a step of 0.3949 mV leaves too little room for the units' mismatch. The failure notes give the numbers. The model still agrees within 0.045 mV in every seed.

## Simulation settings and checks

Every whole-circuit bench and the trim bench run at `method=gear reltol=1e-4 vntol=1e-7 trtol=7`, with `set xtrtol=7` so that the logic's XSPICE devices do not force trtol to 1, a 20 ns step ceiling, and `uic` from power-up (no operating point). The bench clock (benches/clock.inc) has breakpoints every 1 ns from 3 to 24 ns after each edge: the boost capacitor and its nodes float for a moment in each switching transition, a Newton iteration across one with a step of 2 to 3.5 ns diverged, and the kit's PSP model, which has no voltage limiting, returned NaN, from which ngspice could not recover. The chan, phase and core benches keep reltol 1e-5, the comparator bench runs on the project's settings with a STROBE whose corners every 50 ps over its first 3 ns are breakpoints, and the comparator, noise, stability and chan benches find their operating point directly (nodesets and node damping; in the chan bench the idle cells' leakage-held nodes start at VSS). The failure notes (doc/failures.md) give each step and what was tried.

Each whole-circuit figure at tt and ss_hot, compared once with the earlier tolerance (reltol 1e-5, vntol 1e-7, trtol forced to 1 by the XSPICE devices; the trim bench has none, so its trtol was 7). The reference runs are `signoff sim` at that tolerance on the circuit of commit 2d45823; the new figures are from the clean-clone CI of commit d0fb7a9 on the same circuit, at today's tolerance. Each move is under a tenth of its margin to the limit.

| figure | limit | corner | reference tolerance | CI of d0fb7a9 | move | tenth of the margin |
|---|---|---|---|---|---|---|
| frame error (mV) | 1 max | tt | 0.08884 | 0.08898 | 0.00014 | 0.091 |
| | | ss_hot | 0.04137 | 0.04154 | 0.00017 | 0.096 |
| supply current (uA) | 100 max | tt | 50.2195 | 50.2197 | 0.0002 | 5.0 |
| | | ss_hot | 50.8221 | 50.8221 | 0.0000 | 4.9 |
| residual (mV) | 0.5 max | tt | 0.005167 | 0.005191 | 0.000024 | 0.0495 |
| | | ss_hot | 0.004621 | 0.004872 | 0.000251 | 0.0495 |
| pedestal after trim (mV) | 1 max | tt | 0.19315 | 0.19379 | 0.00064 | 0.081 |
| | | ss_hot | 0.18721 | 0.18768 | 0.00047 | 0.081 |
| pre-trim pedestal (mV) | reported | tt | 0.08298 | 0.08281 | 0.00017 | no limit |
| | | ss_hot | 0.07643 | 0.07635 | 0.00008 | no limit |
| calibration (clocks) | 32 max | tt, ss_hot | 19, 19 | 19, 19 | 0 | 1.3 |
| THD (dBc) | -60 max | tt | -86.789 | -86.728 | 0.061 | 2.7 |
| | | ss_hot | -90.560 | -90.546 | 0.014 | 3.1 |
| trim step (mV) | 0.4 max | tt | 0.39463 | 0.39486 | 0.00023 | 0.00054 |
| | | ss_hot | 0.39494 | 0.39531 | 0.00037 | 0.00051 |
| trim range (mV) | 12 min | tt | 12.2285 | 12.2284 | 0.0001 | 0.023 |
| | | ss_hot | 12.2396 | 12.2396 | 0.0000 | 0.024 |
| calibration at -5 mV: code, pedestal after trim (mV) | 1 code, 1 max | tt | 44, 0.09248 | 44, 0.09358 | 0, 0.0011 | 0.091 (pedestal) |
| calibration at +5 mV: code, pedestal after trim (mV) | 1 code, 1 max | tt | 18, 0.28556 | 18, 0.28648 | 0, 0.0009 | 0.071 (pedestal) |

The calibration rows are set at tt only. Their code error is 0 at -5 mV and 1 at +5 mV in both runs, by the rule that meas/calibration.py now applies to the printed pre-trim pedestal (the reference run printed an earlier definition). The trim step at ss_hot uses 72% of its allowance, the closest of all. The reference runs cost 749 s (frame, tt), 1112 s (residual, tt), 1879 s (pedestal, tt), 1156 s (THD, tt) and 331 s (trim, tt) of CPU, against 224, 305, 563, 516 and 155 s of wall time a run in the CI of d0fb7a9 with eight runs sharing the machine.

The THD bench runs on a lighter fixture (benches/thd.sp): the logic's static levels in single-channel mode stand in for the logic, and each of the 14 idle channels outside the core is its main switch with its gate clamp and gate wiring, while every device that the signal and the clock pass through, the SAR load and the rest of richold_top is kept. At tt it gives -86.728 dBc (CI of d0fb7a9); the whole circuit with the logic in d_cosim (benches/thd_whole.sp, `make thd-whole`, commit 27be16f, same circuit) gives -86.741 dBc, at 1254 s of CPU against 516 s of wall time for the fixture's run; they differ by 0.013 dB.

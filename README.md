# richold

richold is a 16-to-1 bootstrapped sampling multiplexer and track-and-hold for the input of a 9-bit SAR ADC in a multichannel neural recording chip, on IHP SG13G2 at 1.2 V. It samples 16 channels at 40 kS/s each (640 kS/s in all) and drives the SAR's 2 pF DAC. A start-up calibration sets a 6-bit charge trim so that the held pedestal stays within 1 mV, about one LSB of the 0.5 V range. It replaces the transmission-gate multiplexer and buffer amplifier of the 128-channel recording IC of Chae et al. (ISSCC 2008, paper 7.6).

## Main figures

The worst value of each main row over the four corners (tt, ss_cold, ss_hot, ff_hot) and the mismatch runs, from the clean-clone CI of commit 48efe1c, except the pedestal after trim, whose row names its run (doc/datasheet.md gives every row at every corner). The other held figures read OUT at the rising CLK edge, where the bench's SAR switch is already half off (design review D16, open).

| figure | limit | worst | from |
|---|---|---|---|
| pedestal after trim, every channel at 0.3, 0.55 and 0.8 V | 1 mV | 0.389 mV (corners), 0.428 mV (10 seeds), read 2 ns before the CLK crossing, while the SAR's switch is still fully on (third design review, D16: the pedestal bench in the CI of commit 3d96d60, whose phase generator came before the present one) | whole circuit, extracted core |
| residual of the previous channel after a 0.5 V step | 0.5 mV | 0.0103 mV | whole circuit, extracted core |
| held-output error over a 16-channel frame | 1 mV | 0.128 mV | whole circuit, extracted core |
| calibration time | 32 clocks | 19 clocks | whole circuit and logic |
| THD, 0.5 Vpp at 15 kHz, 128 points | -60 dBc | -84.1 dBc | THD fixture, extracted core |
| held-output noise (estimate) | 120 uVrms | 102.8 uVrms | .noise plus kT/C |
| supply current at tt | 100 uA | 50.0 uA | whole circuit |
| trim step, trim range | 0.4 mV, 12 mV | 0.3954 mV, 12.21 mV | extracted core |
| model against transistors over 64 codes | 0.5 mV | 0.0024 mV | extracted core and model |
| comparator offset sigma | 2 mV | 1.589 mV (30 seeds) | schematic |
| routed logic: setup, hold, violations | 0 ns, 0 ns, 0 | 1.338 ns, 0.121 ns, 0 | OpenROAD flow |

The core measures 131.41 by 79.98 um. Against a transmission-gate multiplexer in the same circuit, THD improves from -65.2 to -89.2 dBc at ss_cold (make baseline, on the circuit of commit 818b2d6, before the phase generator changed).

## Datasheet

doc/datasheet.md is the datasheet: the design and its operation, ports and timing, one table of results at every corner and in the mismatch runs, the plots, the drawn core, the routed logic, the model's records and the simulation settings.

## Use

On a fresh machine of the project's kind, from the top of the repository:

```
make sim-frame      # the whole circuit over one 16-channel frame at tt
make test           # pytest, then signoff run on each configuration in signoff/
```

`make sim-BENCH CORNER=ss_hot` runs any other bench at one corner (frame, residual, pedestal, calibration, thd, noise, stability, ota, comparator, trim, chan, phase), `make core` runs the drawn core's own bench, `make coupling` lists the couplings onto X from the core's extraction, `make thd-whole` runs the whole-circuit THD comparison, `make robust` runs the pedestal bench with two more sets of static input levels at every corner and at ss_hot with bcs passives (about 100 CPU-minutes), `make crossings BENCH=phase` runs a block bench at the corner crossings of benches/crossings.toml, `make baseline` runs the transmission-gate baseline beside richold (about 90 minutes), `make logic-bench` runs the logic testbench in Icarus, `make flow` runs the logic through the OpenROAD flow, and `make linearity`, `make spectrum` and `make calibration` run the model records. A missing tool, kit or d_cosim library stops `make` with a message that names it.

The tools are ngspice 45 with its d_cosim library for Icarus (ivlng), Icarus Verilog 13, KLayout's Python module (installed by `.ci/run` with pip), the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), OpenROAD, Yosys and the OpenROAD flow scripts with their ihp-sg13g2 platform (`$FLOW_HOME`, default /opt/orfs/flow), GNU time, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off, which the project needs and does not change. `signoff run` ends with one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a file: richold_chan (with its wired wrapper richold_chan_wired), richold_hold, richold_trim, richold_ota, richold_comp, richold_bias, richold_phase, the drawn core richold_core and the top level richold_top |
| layout/ | richold_core.py, the core's layout script, and render_png.py, which draws doc/richold_core.png from its GDS |
| rtl/richold_ctrl.sv | channel sequencer and trim search, synthesisable |
| sim/richold_ctrl_cosim.sv | the shell that ngspice's d_cosim loads |
| rtl/richold_model.sv | real-number model of the track-and-hold, comparator and phases |
| tb/richold_ctrl_tb.sv | self-checking logic testbench around the model, with the reset test |
| tb/richold_records_tb.sv | the model records' bench, run by meas/linearity.py, meas/spectrum.py and meas/calibration_spread.py |
| flow/ | the logic's OpenROAD flow: run.sh, the design configuration, the SDC, the flow's step scripts and render_png.py, which draws doc/richold_ctrl.png from the flow's GDS |
| benches/ | ngspice decks, one a bench; pedestal_static.py writes the pedestal deck with static levels for make robust, and crossings.toml holds the corner crossings; whole.inc, clock.inc and sar_load.inc are the shared whole-circuit fixture, clock and SAR load, and small_signal.inc and sar_load_static.inc the shared fixture and SAR load of the stability and noise benches; the .ctl files hold the measurements written in ngspice's control language, which tests/ also runs on decks with known answers (tests/cases) |
| meas/ | measurements read by the benches' post scripts, and the baseline's table (meas/baseline.py), tested under tests/ |
| tests/ | pytest tests, planted faults (tests/faults/) and garbled inputs (tests/cases/) |
| signoff/ | the configurations (richold.toml of kind models, core.toml of kind analog), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.md) with its plots, made by plots.py (which needs matplotlib) from one signoff run, results_table.py, which makes its results table, the design review table, the failure notes and the layout pictures of the core and the logic |

## Not done yet

signoff/pending lists what is open, and CI prints it: the comparator's kick of 1.030 mV at ff_hot against the project's 1 mV row. More findings are open and listed here, each with its numbers in doc/failures.md or the third design review:
- The CI budget (below): 247.9 CPU-minutes and 37 minutes against 150 and 30 (design review D19), and 446.7 CPU-minutes and 66 minutes in the clean-clone CI of commit 50876c0, on the same netlists.
- The held figures are read at the rising CLK edge, where the bench's SAR switch is half off, and the calibration lands one code below the nearest (design review D16 and D17); the main figures give the pedestal after trim as read before the SAR lets go. The earlier explanation of the residue by the DAC being disconnected during calibration was wrong.
- Design review D20 to D23: transient device stress over whole slots, the OTA branch at two corner crossings, the SAR's let-go window in the timing table, and a reset in track.
- A 16-MOS channel cell that holds every chan row and cuts the evaluation time of a whole-circuit iteration by about 15% stopped the pedestal bench at power-up (S_fb's latch flipping under a 20 ns step) and is not landed. It stays in the history of main (commit 4069bc4, merged and reverted).
- The largest trim step passes 0.4 mV in 9 of the 10 mismatch seeds (make trim-mismatch). No locked row holds the step in mismatch.
- The coupling of 0.43 fF from OUT onto X (target 0.1 fF).
- The comparator bench resolves a threshold to one search step (0.078 mV, 0.039 mV in the swap average) against a run at reltol 1e-6, and its kick reads 0.013 to 0.016 mV high.
- The model has no DNL term, and its records use the trim step and pre-trim pedestal of the CI of commit d0fb7a9.

## Robustness

The whole circuit stopped with "timestep too small" at the STROBE fall in 2 of 15 runs outside the benches (design review D18). The cause and its fix are in doc/failures.md: the STROBE fall, a 0.2 ns edge far from any breakpoint, met a 2.5 ns Newton step across the STROBE NAND, STROBE and the StrongARM's reset, and the kit's PSP model overflowed. The phase generator now drives STROBE with edges of 1.2 to 2.7 ns, as the comparator bench does, and carries estimated wiring on every inner node.

`make robust` ran once on the circuit of commit 48efe1c (commit 1585c60, which differs only in documents), the whole circuit with the extracted core and every other block as its schematic: the pedestal bench with the frame bench's 16 static levels and with 16 levels drawn from a fixed seed, at the four corners and at ss, 1.14 V, 85 C with bcs passives, where the first stop was reproduced. All 10 runs finished without a stop, with a pedestal after trim of 0.155 to 0.202 mV read at the CLK crossing, 19 calibration clocks and code 31 in every run. An earlier run of the same target with the 16-MOS channel cell stopped once (seeded levels, ss_cold, 1.83 us), which is why that cell is not landed. A study deck of the comparator with STROBE from the phase generator, at ss_hot and 150 input levels around the threshold, ran without a stop, where the earlier generator stopped one level in about 60.

`make crossings BENCH=phase` ran the phase bench (the generator's schematic, as landed in commit 48efe1c) at the five corner crossings (ss 1.14 V 85 C bcs, ff 1.26 V 0 C wcs, ff 1.14 V 85 C, sf 1.14 V 0 C, fs 1.14 V 85 C) on the same circuit. Every phase row holds there. The closest are the hold end at 6.02 ns (ff 1.26 V 0 C wcs, limit 5 to 15 ns) and STROBE at 22.09 ns (same crossing, limit 20 to 50 ns).

## Simulation cost

The phase generator was redesigned to switch less. It has 35 MOS and 2 ramps where it had 48 MOS and 5, every edge but the sampling instant is timed by one ramp on CLK, and the STROBE ramp runs only during calibration. On the frame bench at tt (whole circuit, extracted core, outside CI) this took the Newton iterations from 70 881 on the circuit of commit 3d96d60 to 63 545 on commit 28e2f0e, which has the new generator with its wiring but not yet the weak STROBE driver of the robustness fix. The landed circuit keeps the 21-MOS channel cell.

Each whole-circuit figure at tt and ss_hot, before (clean-clone CI of commit 818b2d6) and after (clean-clone CI of commit 48efe1c), every one from a bench that holds the extracted core with the other blocks as schematics (THD on its lighter fixture), with every held figure read at the CLK crossing as in the CI. Every row holds in both. The moves come from the new phase generator, whose PH2 now rises 7.5 to 11.6 ns after CLK falls and whose PH1E rises 15.7 to 25.0 ns after CLK rises, and from its slower STROBE edges.

| figure | limit | corner | before | after |
|---|---|---|---|---|
| frame error (mV) | 1 max | tt | 0.08898 | 0.09026 |
| | | ss_hot | 0.04154 | 0.04235 |
| supply current (uA) | 100 max | tt | 50.22 | 50.01 |
| | | ss_hot | 50.82 | 50.61 |
| residual (mV) | 0.5 max | tt | 0.005191 | 0.005848 |
| | | ss_hot | 0.004872 | 0.006909 |
| pedestal after trim (mV) | 1 max | tt | 0.1938 | 0.1969 |
| | | ss_hot | 0.1877 | 0.1889 |
| pre-trim pedestal (mV) | reported | tt | 0.08281 | 0.08091 |
| | | ss_hot | 0.07635 | 0.07559 |
| calibration (clocks) | 32 max | tt, ss_hot | 19, 19 | 19, 19 |
| THD (dBc) | -60 max | tt | -86.73 | -87.22 |
| | | ss_hot | -90.55 | -90.59 |
| trim step (mV) | 0.4 max | tt | 0.3950 | 0.3953 |
| | | ss_hot | 0.3953 | 0.3954 |
| calibration at -5 mV and +5 mV: pedestal after trim (mV) | 1 max | tt | 0.09358, 0.2865 | 0.09502, 0.2883 |

The supply current before at ss_hot is from the CI of commit d0fb7a9 on the same circuit as 818b2d6 (the datasheet's tolerance table), because the row holds it at tt only.

## CI record

`.ci/run` ran on a clean clone of commit 48efe1c with an empty HOME (`env -i` with PATH, PDK_ROOT and CI=true only) on an idle 8-core machine, with a copy of shared/ beside it, under GNU time, which counts the CPU of every child it waits for. It exited 0. pytest passed 177 tests. signoff/core.toml: SIGNOFF PASS. signoff/richold.toml: SIGNOFF OPEN, with spec 38 of 39 items passed in 1877 s; the open item is comparator_kick, on signoff/pending. Faults 3 of 3 in 305 s.

| measure | this run | budget |
|---|---|---|
| wall time | 36 min 59 s | 30 min on 8 cores |
| CPU, user plus system | 14 820.4 + 55.5 s = 247.9 CPU-minutes | 150 CPU-minutes |

Both are over the budget. On a 2-core machine the run would take about the CPU time over 2, some 124 minutes, against the 120-minute CI limit; it was not run on 2 cores. Against the CI of commit 3d96d60 on an idle machine (250.3 CPU-minutes, 37.5 minutes, third design review) the cost is about the same. The landed circuit keeps the 21-MOS channel cell, and the new phase generator gave 9% fewer Newton iterations on the frame bench at tt before its robustness fix; how much of that the slower STROBE edges and the wiring took back was not measured bench by bench. doc/failures.md gives the cost analysis.

CPU time of each bench in this run, the runs times the time of one run, from the run folders' file times. Every ngspice run has one thread and at most eight ran at once on eight cores, so the wall time of a run stands for its CPU time.

| bench | runs | each | sum |
|---|---|---|---|
| pedestal | 4 corners, 10 seeds | 526 to 589 s | 128.6 min |
| thd | 4 corners | 541 to 570 s | 36.7 min |
| residual | 4 corners | 288 to 311 s | 20.0 min |
| frame | 4 corners | 205 to 217 s | 14.2 min |
| trim | 4 corners | 177 to 180 s | 11.9 min |
| calibration | 2 at tt | 251 to 260 s | 8.5 min |
| comparator | 4 corners, 30 seeds | 10 to 12 s | 6.1 min |
| stability | 4 corners, 30 seeds | 6 to 11 s | 4.8 min |
| faults | frame at tt (2 runs), trim at 4 corners, logic bench | 180 s, 303 s for the trim runs together | about 18 min |
| flow | once | 107 s | 1.8 min |
| phase, chan, ota, noise | 4 corners each | 1 to 13 s | 1.8 min |
| logic | once | under 1 s | |

The commits after 48efe1c change the documents, the phase generator's comments (no device), the order inside the pedestal measurement (its level checks now run inside pedestal_figures, which reads the held samples once; on this run's pedestal output at tt it prints the same figures) and the Makefile's robust and crossings targets (make -n and signoff validate checked). After them pytest passed 177 tests and `signoff lock` passed.

`.ci/run` ran again, the same way, on a clean clone of commit 50876c0, whose changes after 48efe1c are the ones above and documents, so every simulated netlist differs from 48efe1c's in comments only. It exited 0 with the same verdicts (core SIGNOFF PASS; richold SIGNOFF OPEN, spec 38 of 39 with comparator_kick open, faults 3 of 3), pytest passed 177 tests, and doc/results_table.py on its output prints the datasheet's results table unchanged. It took 1 h 6 min 10 s of wall time and 26 697.2 + 106.8 s = 446.7 CPU-minutes, spec 3383 s and faults 514 s. One run took 948 to 1188 s on the pedestal bench, 881 to 941 s on the THD bench and 375 to 388 s on the frame bench (run folders' file times), against 526 to 589, 541 to 570 and 205 to 217 s in the CI of 48efe1c. The same netlists with the same figures took longer in every run, and no other job of this project ran beside it, which points to the machine's speed during this run rather than the design; the budget is missed either way.

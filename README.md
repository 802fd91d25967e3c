# richold

richold is a 16-to-1 bootstrapped sampling multiplexer and track-and-hold for the input of a 9-bit SAR ADC in a multichannel neural recording chip, on IHP SG13G2 at 1.2 V. It samples 16 channels at 40 kS/s each (640 kS/s in all) and drives the SAR's 2 pF DAC. A start-up calibration sets a 6-bit charge trim so that the held pedestal stays within 1 mV, about one LSB of the 0.5 V range. It replaces the transmission-gate multiplexer and buffer amplifier of the 128-channel recording IC of Chae et al. (ISSCC 2008, paper 7.6).

## Main figures

The worst value of each main row over the four corners (tt, ss_cold, ss_hot, ff_hot) and the mismatch runs, from the clean-clone CI of commit 818b2d6 (doc/datasheet.md gives every row at every corner):

| figure | limit | worst | from |
|---|---|---|---|
| pedestal after trim, every channel at 0.3, 0.55 and 0.8 V | 1 mV | 0.197 mV (corners), 0.381 mV (10 seeds) | whole circuit, extracted core |
| residual of the previous channel after a 0.5 V step | 0.5 mV | 0.0098 mV | whole circuit, extracted core |
| held-output error over a 16-channel frame | 1 mV | 0.128 mV | whole circuit, extracted core |
| calibration time | 32 clocks | 19 clocks | whole circuit and logic |
| THD, 0.5 Vpp at 15 kHz, 128 points | -60 dBc | -84.5 dBc | THD fixture, extracted core |
| held-output noise (estimate) | 120 uVrms | 102.8 uVrms | .noise plus kT/C |
| supply current at tt | 100 uA | 50.2 uA | whole circuit |
| trim step, trim range | 0.4 mV, 12 mV | 0.3953 mV, 12.21 mV | extracted core |
| model against transistors over 64 codes | 0.5 mV | 0.0020 mV | extracted core and model |
| comparator offset sigma | 2 mV | 1.589 mV (30 seeds) | schematic |
| routed logic: setup, hold, violations | 0 ns, 0 ns, 0 | 1.338 ns, 0.121 ns, 0 | OpenROAD flow |

The core measures 131.41 by 79.98 um. Against a transmission-gate multiplexer in the same circuit, THD improves from -65.2 to -89.2 dBc at ss_cold (make baseline).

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

signoff/pending lists what is open, and CI prints it: the comparator's kick of 1.017 mV at ff_hot against the project's 1 mV row. More findings are open and listed here, each with its numbers in doc/failures.md:
- The CI budget (below).
- The largest trim step passes 0.4 mV in 9 of the 10 mismatch seeds (make trim-mismatch). No locked row holds the step in mismatch.
- The calibration runs with the SAR's DAC disconnected, where the pedestal at code 32 is about 0.17 mV lower than in operation, which leaves that much of the pedestal after trim.
- The coupling of 0.43 fF from OUT onto X (target 0.1 fF).
- The comparator bench resolves a threshold to one search step (0.078 mV, 0.039 mV in the swap average) against a run at reltol 1e-6, and its kick reads 0.013 to 0.016 mV high.
- The model has no DNL term, and its records use the trim step and pre-trim pedestal of the CI of commit d0fb7a9.

## CI record

`.ci/run` ran on a clean clone of commit 818b2d6 with an empty HOME (`env -i` with PATH and PDK_ROOT only) on an 8-core machine, under GNU time, which counts the CPU of every child it waits for. It exited 0. For its first 30 minutes one more simulation (the transmission-gate baseline, outside CI) shared the machine, so nine runs shared eight cores; the wall time, and through contention the CPU time, are somewhat higher than on an idle machine.

| measure | this run | budget |
|---|---|---|
| wall time | 41 min 48 s | 30 min on 8 cores |
| CPU, user plus system | 16 155.2 + 55.7 s = 270.2 CPU-minutes | 150 CPU-minutes |

Both are over the budget, and a 2-core machine would not finish within the 120-minute CI limit. The failure notes give the cost analysis: a whole-circuit Newton iteration is 90% PSP evaluation, the 14 idle channel cells outside the core cost 53% of it and the phase generator's transitions 30% of the iterations, and no setting that kept every run converging cut the cost by more than 15%. This stays open. Against the CI of commit d0fb7a9 (228.1 CPU-minutes, 33 min 46 s on an idle machine), this commit adds the trim wiring fault (the trim bench at four corners, about 12 CPU-minutes), a trim bench about 10% longer, the OpenROAD flow (1.5 CPU-minutes), the comparator bench at three more corners and the known-answer tests.

pytest passed 172 tests. signoff/core.toml: SIGNOFF PASS (extraction, LVS, DRC, the core_settle row at four corners, and the planted layout fault caught by LVS). signoff/richold.toml: SIGNOFF OPEN, with spec 38 of 39 items passed in 2128 s; the open item is comparator_kick, on signoff/pending. Faults 3 of 3 in 346 s: the boost capacitor's bottom plate on VSS fails function_tt, trim bits 2 and 3 swapped in schematic and layout fail model, and the search decision that ignores SWAP fails logic_bench.

Time of each run, with eight CI runs and one other sharing the machine (from the run folders' file times):

| bench | runs | each | sum |
|---|---|---|---|
| pedestal | 4 corners, 10 seeds | 619 to 672 s | 150.1 min |
| thd | 4 corners | 541 to 612 s | 38.9 min |
| residual | 4 corners | 360 to 380 s | 24.8 min |
| frame | 4 corners | 253 to 268 s | 17.5 min |
| trim | 4 corners | 176 to 184 s | 12.1 min |
| calibration | 2 at tt | 241 to 242 s | 8.1 min |
| comparator | 4 corners, 30 seeds | 10 to 13 s | 6.3 min |
| stability | 4 corners, 30 seeds | 5 to 8 s | 3.8 min |
| flow | once | 90 s | 1.5 min |
| phase, chan, ota, noise | 4 corners each | 1 to 16 s | 1.7 min |
| logic | once | under 1 s | |

The commits after 818b2d6 change the documents (README.md, doc/datasheet.md with its plots, the failure notes and the review table) and doc/plots.py, which `make test` does not run, and then two pieces of code that CI runs: the model records read their CSV through meas/sampling.py's row reader, and the model holds OUT from time 0, so the trim bench's model harness lost its warm-up slot. After these, pytest passed 172 tests, the logic bench gave 0 failures and 0 unknown outputs, `make calibration` gave the same tt figures, and `signoff sim` of the trim bench at tt gave the same model error (0.00163 mV). The whole CI was not run again after them.

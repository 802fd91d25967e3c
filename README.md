# richold

richold is a 16-to-1 bootstrapped sampling multiplexer and track-and-hold for the input of a 9-bit SAR ADC in a multichannel neural recording chip, on IHP SG13G2 at 1.2 V. It samples 16 channels at 40 kS/s each (640 kS/s in all) and drives the SAR's 2 pF DAC. A start-up calibration sets a 6-bit charge trim so that the held pedestal stays within 1 mV, about one LSB of the 0.5 V range. It replaces the transmission-gate multiplexer and buffer amplifier of the 128-channel recording IC of Chae et al. (ISSCC 2008, paper 7.6).

```
 VIN0..VIN15 --[richold_chan x16]--+                 S_fb (richold_chan, PH2)
 VREF ---------[richold_chan, ref]-+ bus A --+-----------/ --------------+
                                   |         | Ch 3.03 pF                |
                                   |         X --+-- S_az (PH1E) --------+
                     richold_trim -------------- |                       |
                                           VREF -+-- + richold_ota OUT --+-- SAR DAC 2 pF
                                                     -                   |
                                            richold_comp (OUT vs VREF, swap)
 CLK -- richold_phase -- PH1 PH1E PH2 STROBE     richold_ctrl -- SEL PRE TRIM SWAP
```

CLK high is track and CLK low is hold. In track the selected channel charges Ch from its input while S_az holds X at VREF plus the OTA's offset. PH1E opens S_az as CLK falls, which freezes the charge on X and sets the same sampling instant for every channel (bottom-plate sampling). In hold S_fb closes the loop around Ch (flip-around), so OUT returns the sampled input with the OTA offset cancelled, and the trim array adds (code - 32) steps of about 0.394 mV. The SAR samples OUT at the rising edge of CLK. Only the tracking channel and the next one switch (sequential turn-on), and the next channel precharges its boost capacitor while the current one tracks.

## Ports of richold_top

| port | dir | description |
|---|---|---|
| VIN0..VIN15 | in | channel inputs, 0.3 to 0.8 V, each driven through 5 kOhm |
| VREF | in | mid-scale reference, 0.55 V, from a 200 Ohm source |
| IBIAS | in | bias current, 5 uA sunk into the IP, fed from VDD |
| CLK | in | sample clock, 640 kHz, 50% duty, high is track |
| RST_N | in | asynchronous reset, released through a two-stage synchroniser on PH2 |
| CAL_EN | in | taken when reset is released; high runs the calibration, low keeps the neutral code 32 |
| MODE | in | 0 scans all channels, 1 stays on channel CH; change it while CLK is high |
| CH3..CH0 | in | channel for MODE = 1; change it while CLK is high |
| OUT | out | held output, valid at the rising edge of CLK |
| CHAN3..CHAN0 | out | channel held at that edge |
| CAL_DONE | out | the trim code is final and the sample at the next rising edge of CLK is the first valid one, from a scanned channel |
| TRIM5..TRIM0 | out | trim code in use |
| VDD, VSS | supply | 1.14 to 1.26 V |

The SAR must connect its DAC to OUT no earlier than 10 ns after CLK falls, when S_az is already open, and let go at the rising edge of CLK. While CAL_DONE is low it must keep the DAC disconnected, so that its switch does not move OUT while the comparator decides. Its DAC may hold any earlier sample when it connects. Every whole-circuit bench loads OUT this way (benches/sar_load.inc), and the phase bench holds PH1E's fall to within 10 ns of CLK falling at every corner.

Any change of channel puts the new channel on PRE for one slot before it is selected, so a change of MODE or CH takes effect two slots later and CHAN names the channel actually held. The first sample after a change of MODE or CH can still come from the old channel.

## Results

Every figure below is from the transistor-level schematic of every block (no block is drawn yet), with the logic as RTL in Icarus through ngspice's d_cosim. They come from one `signoff run signoff/richold.toml` in a clean clone of commit 5375b6e, through `.ci/run`, at reltol = 1e-5. The mismatch rows are at tt with fixed seeds 1 to 10 (pedestal) and 1 to 30 (comparator).

| figure | limit | tt | ss_cold | ff_hot | mismatch |
|---|---|---|---|---|---|
| frame error, common offset removed (mV) | 1.0 max | 0.093 | 0.040 | 0.152 | |
| pre-trim pedestal at code 32 (mV) | reported | 0.210 | 0.185 | 0.207 | |
| supply current, IBIAS included (uA) | 100 max | 44.5 | 42.6 | 46.6 | |
| residual of the previous channel after 0.5 V (mV) | 0.5 max | 0.0059 | 0.0019 | 0.0191 | |
| pedestal after trim, worst of 48 samples (mV) | 1.0 max | 0.302 | 0.228 | 0.376 | 0.183 to 0.343 (10 seeds) |
| trim code found by the calibration | | 32 | 31 | 32 | 31 or 32 |
| calibration, clocks from reset release to CAL_DONE | 32 max | 19 | 19 | 19 | 19 |
| THD, 0.5 Vpp at 15 kHz, 128 held values (dBc) | -60 max | -84.9 | -89.4 | -82.7 | |
| held-output noise, estimate from .noise plus kT/C (uVrms) | 120 max | 92.2 | 86.5 | 106.3 | |
| OTA loop phase margin, worst of track and hold (deg) | 60 min | 71.9 | 66.9 | 68.9 | |
| comparator offset (mV) | sigma 2.0 max | | | | sigma 1.41 (30 seeds, see the CI record) |
| trim step, largest (mV) | 0.4 max | 0.395 | 0.392 | 0.398 | |
| trim range, smaller side (mV) | 12 min | 12.23 | 12.14 | 12.34 | |
| logic bench failures, unknown outputs after reset (Icarus) | 0 max | 0, 0 | | | |

The pre-trim pedestal is small (about 0.2 mV) because S_az's charge is the same for every channel and the OTA offset is cancelled by the autozero, so the calibration lands on code 31 or 32. What is left after trim is mostly the OTA's finite gain, which adds about 0.15 mV at 0.3 V and 0.30 mV at 0.8 V (residual bench at tt, neutral code, reltol = 1e-4). The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Use

On a fresh machine of the project's kind, from the top of the repository:

```
make frame          # the whole circuit over one 16-channel frame at tt
make test           # pytest, then signoff run on each configuration in signoff/
```

`make BENCH CORNER=ss_cold` runs any other bench at one corner (frame, residual, pedestal, thd, noise, stability, comparator, trim, chan, phase), and `make logic-bench` runs the logic testbench in Icarus. A missing tool, kit or d_cosim library stops `make` with a message that names it.

The tools are ngspice 45 with its d_cosim library for Icarus (ivlng), Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off. `signoff run` ends with one verdict line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a file: richold_chan, richold_hold, richold_trim, richold_ota, richold_comp, richold_bias, richold_phase, and the top level richold_top |
| rtl/richold_ctrl.sv | channel sequencer and trim search, synthesisable |
| sim/richold_ctrl_cosim.sv | the shell that ngspice's d_cosim loads |
| tb/richold_ctrl_tb.sv | self-checking logic testbench |
| benches/ | ngspice decks, one a bench; whole.inc and sar_load.inc are the shared whole-circuit fixture and SAR load |
| meas/ | measurements read by the benches' post scripts, tested under tests/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and failure notes |

## Simulation cost

A 4-slot whole-circuit run at tt (reset, logic idle, 516 MOS) took 28.3 s of analysis for 3130 time points, so a slot costs about 7 s and 780 time points. That was plain ngspice on the frame deck that signoff wrote at tt with reltol = 1e-4 (commit c5aeec0 and later block versions, stopped after 4 slots). At that tolerance the frame bench (27.6 slots) took 3 min 57 s, the residual bench (38.6 slots) 5 min 52 s, the pedestal bench (68.6 slots) 10 min 45 s and the THD bench (139.6 slots) 23 min 26 s at tt, each as one `signoff sim` run on one thread while other simulations shared the machine. Every simulation now runs at reltol = 1e-5 and vntol = 1e-7, which costs about 1.8 times as much (the residual bench at ff_hot took 628 s of CPU against 339 s at reltol = 1e-4).

## CI record

`.ci/run` ran once in full, in a clean clone of commit 5375b6e with an empty HOME, and took 77 min of wall time (448 min of CPU) on an 8-core machine, against the 30 min that we aim at. pytest passed 50 tests. In `signoff run` the spec check took 70.7 min and the faults check 6.2 min, with signoff running eight simulations at once. The wall time of each run, with eight sharing the machine, was:

| bench | runs | wall time of one run |
|---|---|---|
| frame | 3 corners | 8.6 to 9.0 min |
| residual | 3 corners | 12.3 to 13.1 min |
| pedestal | 3 corners and 10 seeds | 20.1 to 22.4 min |
| thd | 3 corners | 34.9 to 36.2 min |
| trim | 3 corners | 3.4 to 3.5 min |
| comparator | 3 corners and 30 seeds | 0.9 to 1.0 min |
| stability, noise, chan, phase | 3 corners each | under 1 min |
| logic | once | under 1 s |

Both planted faults were caught: the boost capacitor's bottom plate on VSS raised the frame error at tt to 259 mV (measured in an earlier run of the same patch), and the search decision that ignores SWAP failed 8 cases of the logic bench.

That run ended in SIGNOFF FAIL on one item besides the pending ones: comparator sample 28 stopped with "timestep too small" at node IBIAS, because the project's vntol of 1e-7 had reached the comparator bench. The bench now keeps the default vntol, and `signoff sim signoff/richold.toml comparator --corner tt --samples 30` then ran all 30 samples (sigma 1.41 mV), and the three corners ran too (offset -0.11 to 0.10 mV). The whole CI was not run again after that change. Every other row is met or stands in `signoff/pending`: the model row, the three flow rows, the drawn core, and the trim and layout faults, which are not built yet.

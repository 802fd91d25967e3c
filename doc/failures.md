# Design failures

Each note gives what failed, the cause and the fix, in the order met.

## Channel switch (richold_chan)

- The switch never turned on, GATE stayed at 25 mV and the bottom plate rose to 0.8 V.
  Cause: the PASS pull-up PMOS (0.3/0.13 um) out-fought the SEL and PH start-up chain, whose current then charged the released bottom plate.
  Fix: pull-up cut to 0.15/0.6 um and the chain widened to 0.6 um.
- The boost capacitor held 6.7 mV above VDD after SEL fell.
  Cause: the SEL device of the start-up chain sat next to the bottom plate and left its channel charge there.
  Fix: the PH device moved next to the bottom plate (PH is already low when SEL falls), and the reset devices went to minimum width.
- Bus settling error of 11.6 uV at ff_hot.
  Cause: about 2 nA of subthreshold leakage from GATE and the boost node through the clamp and the precharge PMOS, drawn through the 5 kOhm source.
  Fix: clamp at 0.3 um and minimum L (a longer L leaks more at ff and 85 C in this kit), precharge PMOS at L = 0.5 um, bottom reset at 0.15 um. The error is now 5.5 uV.
- Ron of 961 Ohm at ss_cold once 5 fF of wiring was put on three inner nodes.
  Cause: body effect at 0.8 V leaves little overdrive, so Ron depends steeply on the boost ratio.
  Fix: boost capacitor raised from 98 to 183 fF, giving 688 Ohm with the same wiring.

## OTA (richold_ota) and hold switch (richold_hold)

- Open-loop gain of 52 to 58 dB in the first cuts.
  Cause: PMOS sources and NMOS mirror at the edge of saturation, and an NMOS intrinsic gain of only 20 to 40 at any L.
  Fix: input cascodes, long-L devices in weak inversion, and bias voltages from replica devices.
- Branch currents about 17% high.
  Cause: the NBIAS mirror units of the bias legs sit at 0.6 to 0.7 V of drain voltage against 0.27 V in the tail, with an NMOS Early voltage of 1 to 2 V.
  Fix: mirror ratios set from simulation.
- Input pair in triode at ff_hot.
  Cause: the two-diode stack for the cascode gates followed 2 Vth, not the tail.
  Fix: one diode standing on the tail node.
- Input-side mirror cascode in triode at ff_hot.
  Cause: the mirror gate is only 0.25 V at 85 C.
  Fix: that cascode removed. The 1 mV of offset that this leaves is removed by the autozero.
- The mirror drain moved from 0.15 to 0.25 V across corners and cost gain at OUT = 0.3 V.
  Cause: the cascode gate came from a strongly inverted diode.
  Fix: a triode device under a cascode replica, which holds 0.155 to 0.163 V.
- Track-loop phase margin of 34 degrees at ss_cold.
  Cause: S_az (1/0.13 um) has 35 kOhm at ss and 0 C with only 0.59 V of gate drive, and that resistance against Ch sits inside the track loop.
  Fix: S_az widened to 4 um and its dummy to 2 um.
- Output branch of 1.9 uA at tt and 1.4 uA at ss_hot, with a mismatch sigma of 0.41 uA, and 57 dB of gain at OUT = 0.8 V at ss_hot.
  Cause: the branch was the difference of 15.65 uA of folding current and half the pair current, and VBP came from two NBIAS units in weak inversion.
  Fix: VBP from a quarter-size replica of one half of the input stage, so that the branch is set by unit counts and device ratios. It now carries 4.2 to 4.9 uA over the corners.
- With a 4.2 uA branch the gain fell to 62 to 64 dB at 85 C, at OUT = 0.3 V and at OUT = 0.8 V.
  Cause: two NMOS devices in 0.3 V leave each about 4.5 thermal voltages at 85 C, and the kit NMOS has a cascode gain of 20 to 30 there. On the PMOS side the folding source carried the branch plus half the pair current.
  Fix: a PMOS-input booster on the NMOS cascode, and bleed sources that feed the pair drains, so the folding sources carry 6.4 uA instead of 16.
- Phase margin of 17 deg in hold after the PMOS cascodes went to 84/4 um for gain.
  Cause: their gate capacitance sat on the folding nodes and put a pole near 8 MHz.
  Fix: cascodes back to 20/1 um. The gain comes from the bleed sources instead.
- A PMOS of 36 um in one finger carried a seventh of the current of the same width in four fingers.
  Cause: the model is out of its range for fingers wider than about 20 um.
  Fix: fingers of at most 11 um, and every replica uses the finger width of the device that it copies.
- Held-output noise estimate of 114 uV at ff_hot once the bleed sources were added.
  Cause: they shared VBP with the folding sources and ran at gm/Id 14.
  Fix: their own gate bias VBL, at gm/Id 4 with 0.6 V across them. The estimate is 107 uV.
- A first replica could rest with no current.
  Cause: VCN came from VBP through a PMOS, and the replica's input cascode is gated by VCN, so VBP high, VCN low and the replica off held each other.
  Fix: VCN is fed from VBL, which the NBIAS units always bias.
- The stability and noise benches found their operating point only through ngspice's transient start, and the hold loops came out with OUT at VDD.
  Cause: X was tied to its level through 1 GOhm, and the input pair's gate leakage of a few nA while the search had OUT at a rail held a second solution with X at 0.12 V. The idle comparator's released preamplifier gates and stack nodes and its SR latch made the search fail as well.
  Fix: a 1 GH inductor for the DC level of X, the idle comparator left out of the light loads, a nodeset on the latch of the enabled comparator and a 100 GOhm shunt on every node of the stability bench. A shunt of 1 GOhm was tried and rejected, because it moved the branch current by 3% and the gain by 5 dB.
- The OTA bench read a dead operating point (0.003 uA in the output branch) in one of 30 mismatch samples.
  Cause: its first cut held OUT with a behavioural servo of 1e9 s, and when the search fell back to the transient start the servo could not move.
  Fix: OUT is held by a 1 GH inductor and a level source, the same DC path as X in the stability bench, and the test signal enters through 1 F.

## Control logic and co-simulation

- The whole-circuit simulation stopped advancing as soon as the logic left reset.
  Cause: ngspice's d_cosim on Icarus hangs when a Verilog output port is wider than 32 bits, and the first shell had one 47-bit output.
  Fix: the shell's outputs are split over two ports of 24 and 23 bits. A 32-bit port ran and a 33-bit one hung (tested on a one-register design).
- The whole-circuit transient stopped with "timestep too small ... cause unrecorded" 5 to 9 ns after a rising edge of CLK, around PH2's fall, in the residual, pedestal and THD benches at ss_cold and in pedestal mismatch samples at tt, while the same benches ran through at tt.
  Cause: step control at reltol = 1e-4. Giving the logic's input bridges a threshold band did not help (the residual bench at ss_cold stopped at the same time).
  Fix: every simulation runs at reltol = 1e-5 and vntol = 1e-7, which took the residual and pedestal benches at ss_cold through in about 1.8 times the CPU time. The comparator bench's `maxord=1` could not serve here: with the whole circuit ngspice 45 aborted ("corrupted size vs. prev_size") during the initial operating point.
- The logic testbench counted unknown outputs that were not there.
  Cause: `$isunknown` on a concatenation misreports in this Icarus build.
  Fix: the check uses the reduction `^{...} === 1'bx` instead.

## Comparator (richold_comp)

- Hysteresis of 0.56 mV between a rising and a falling staircase.
  Cause: a NAND latch on the StrongARM outputs loaded them differently depending on its state.
  Fix: equal inverters on both outputs, then a NOR latch. No hysteresis was visible at 0.375 mV steps.
- "Timestep too small" at a STROBE edge in 1 to 3 of every 30 mismatch samples.
  Cause: PSP fails to converge at the STROBE edges with second-order gear. Raising abstol, adding rshunt or vntol, a shorter maximum step, a PWL STROBE, wire loads, or a resistor in place of the bias filter MOS each left at least one sample failing.
  Fix: the comparator bench runs with `maxord=1`, at about 2.5 times the time points. All 30 samples then ran.
- Once the project moved to vntol = 1e-7, one of the 30 comparator samples (seed 28) stopped with "timestep too small" at node IBIAS.
  Cause: the tighter vntol together with first-order gear in this bench.
  Fix: the comparator bench keeps the default vntol of 1e-6, the setting under which all 30 samples had run.

## Trim bench

- The core stopped with "timestep too small" near VREF at ss_cold and ff_hot, just after clock edges as the reference channel opened.
  Cause: transient convergence at reltol = 1e-4. A smaller abstol got ff_hot through but not ss_cold, and rshunt or gmin made it stall earlier.
  Fix: the trim bench runs at reltol = 1e-5 and vntol = 1e-7, about 1.5 times the CPU time.
- The range at ss_cold was 12.08 mV, 0.6% above its limit.
  Cause: the edge term of cap_cmim made Ch 3.039 pF, so the step was 0.3925 mV at tt rather than 0.394 mV.
  Fix: the Ch units went from 11.2 to 11.17 um.

## Benches and measurements

- A pedestal run failed in its measurement with "time does not increase".
  Cause: wrdata printed time with 7 digits, which rounds to 10 ps past 100 us, shorter than the steps at clock edges.
  Fix: 10 digits in the decks, and the reader keeps the last of any repeated time.
- Stray `name = value` lines from `meas` were read as figures.
  Cause: sign-off reads every such line of a bench's output.
  Fix: `meas` output goes to a file and only figures are echoed.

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
- At every turn-off TOP fell 0.48 to 0.61 V below VDD and BOTTOM 0.21 to 0.23 V below VSS.
  Cause: the clamp drained the boost capacitor through the pass device while PASS was still held on BOTTOM, and the minimum bottom reset was slower than the clamp.
  Fix: PASS, BOTTOM's input device and the PASS hold now follow SHADOW, a copy of GATE with its own clamp, a PMOS pulls PASS to VDD as PH falls, and BOTTOM is held at VSS through every turn-off.
- With the first SHADOW latch TOP still fell 0.40 V below VDD at tt.
  Cause: SHADOW shared the gate clamp's lower device and fought its own pull-up, so PASS followed BOTTOM down while the gate clamp drained TOP.
  Fix: SHADOW got a clamp of its own.
- The switch never turned on once the PASS pull-up was widened to 0.3/0.13 um.
  Cause: with BOTTOM's input device on SHADOW, BOTTOM floats at turn-on and the start-up current charged it, as in the first cut.
  Fix: the pull-up went back to 0.15/0.6 um and the turn-off pull-up on PASS became a separate PMOS driven by PH.
- TOP fell 0.23 V below VDD and BOTTOM 0.16 V below VSS at turn-on at ss_cold once SHADOW carried its 2 fF wiring estimate.
  Cause: GATE drew its charge from TOP while BOTTOM still floated, before SHADOW had put BOTTOM on VIN.
  Fix: the pass device narrowed to 0.15 um and SHADOW's pull-up widened to 0.3 um, so SHADOW and BOTTOM lead GATE. Turn-on now takes BOTTOM at most 0.07 V below VSS.
- Bus settling error of 11 uV at ff_hot with a 1 um bottom reset.
  Cause: its leakage pulls BOTTOM, and so VIN through the 5 kOhm source, toward VSS during track.
  Fix: bottom reset at 0.3 um, 6.8 uV.
- CLAMP went 0.24 V below VSS at every turn-on at ss_cold while the gate clamp's cascode had its gate on PASS.
  Cause: PASS falling coupled the isolated CLAMP node down.
  Fix: the cascode gate went back to VDD, at a cost of 0.02 V on TOP at ff_hot.
- CHAIN and STACK went 0.14 V below VSS each time PH fell in an idle cell.
  Cause: the PH devices sat next to BOTTOM and VSS, under a floating node.
  Fix: the PH devices sit next to PASS and OFF, so this happens only when SEL falls.
- The bench's operating point fell back to a transient operating point at ss_cold.
  Cause: bus A sees only off switches, whose leakage at 0 C is too small to fix it. A nodeset on bus A or on the stack nodes did not help.
  Fix: the bench starts bus A at 0.55 V with .ic, the supply is at full value from t = 0 and every control starts low.
- With the bottom reset through SEL or PRE, the chan bench's operating point fell back to a transient one again at tt and ss_cold (signoff's note in the clean-clone CI of commit c0eade5).
  Cause: in an idle cell with SEL and PRE low, BOTTOM and SINK are held by leakage alone (about 1.18 and 1.0 V in the fallback's solution at tt), and the search folds there: dynamic gmin stepping stalls at 6.4e-12 S, and nodesets at the leakage solution, node damping and 2000 iterations did not help. Without the three Ron probe cells it converged.
  Fix: the bench starts BOTTOM and SINK of its four idle cells at VSS with .ic, the state that a turn-off leaves. The operating point then converges directly at all four corners, and the rows moved by under 0.2 uV in settling and 0.5 mV in the junction figures.
- Holding BOTTOM at VSS whenever the switch was off left PRE unused, so every idle channel kept a charged boost capacitor and sequential turn-on was lost.
  Cause: the bottom reset had been reduced to one device on OFF.
  Fix: the reset again runs through SEL or PRE below the OFF device. SEL stays high through every turn-off, so BOTTOM is still held then (lowest BOTTOM -0.067 V at ss_cold).
- The frame bench stopped with "unknown subckt richold_chan_wired".
  Cause: signoff supplies a listed cell's own subcircuit only, so the wrapper in the same file never reached decks that instantiate it.
  Fix: the wrapper is listed as a cell of its own with the channel cell's file, and the trim bench names it.
- A leaner cell of 16 MOS (commit 4069bc4, merged and reverted on main) held every chan row at the four corners and the drawn core's sign-off, and cut the load time of a whole-circuit iteration by about 15% with 2.5% more iterations (frame bench at tt, 3.70 against 4.34 ms, measured side by side on its intermediate commit 0ee68c9 against the circuit of commit 3d96d60). PH reaches it through one NMOS gated by SEL into a small latch (ON and OFF), so an idle cell follows nothing, and a weak PMOS holds an idle bottom plate on PASS. In make robust it stopped the pedestal bench with the seeded levels at ss_cold at 1.83 us, during the supply ramp.
  Cause: S_fb, whose SEL and PRE are tied to VDD, turns on while the supply ramps, because PH2 is high in the first hold. Its latch flipped (OFF falling from 0.93 to 0.73 V over the last accepted points) under a 20 ns step, and a floating-point trap put the overflow in its XMREL. The old cell has no latch there.
  Not landed. The cell needs a turn-on that does not regenerate with the supply, or S_fb a cell of its own, before it can replace the old one.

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
- The stability bench cost 38 to 53 s of CPU a run, and its mismatch row runs it 30 times.
  Cause: both operating points took about 1600 iterations of dynamic gmin stepping. The kit's PSP model has no voltage limiting, so Newton from the default start converges neither on the OTA nor on the idle channel cells of the core, whose inner nodes only leakage holds, and the reset between the two injections threw the first solution away. Source stepping took 400 iterations at tt but failed at ss_cold, where the search went on to the transient start.
  Fix: the second injection only changes the probes' AC magnitudes, and nodesets centred over the corners cover every inner node of the OTA and its bias, the enabled comparator's latch and preamplifier, and the leakage-held nodes of the idle channel cells. Each operating point now converges directly in 26 to 51 iterations at every corner and in 30 mismatch samples, with the same figures as before at tt and ff_hot, and a run costs 8.6 to 10.1 s. The noise bench has the same nodesets.
- With those nodesets one trial mismatch sample still failed to converge directly and reached NaN.
  Cause: the first Newton step after the nodesets are released threw the PSP devices far out of range.
  Fix: `.options nodedamping`, which limits that step.
- The nodeset meant to settle the enabled comparator's SR latch was ignored ("Nodeset on non-existent node"), and a trial mismatch sample came out of gmin stepping with the latch balanced near 0.65 V.
  Cause: it named COMP inside richold_comp, where COMP is a port, so the net lives in the load subcircuit.
  Fix: the nodeset names the net in the load subcircuit, and the preamplifier outputs get nodesets for their input level.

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

- The logic read CAL_EN at the third PH2 edge after reset release, while the port table says it is taken at the release (design review D13).
  Fix: a flop loads CAL_EN while the reset synchroniser is still releasing and holds it from the edge that releases it until the next reset. The logic bench changes CAL_EN one edge after the release in both directions.
- The logic bench counted 29 092 unknown outputs that were not there.
  Cause: Icarus 13's `$isunknown` returns 1 for any concatenation, even a fully known one.
  Fix: the reduction `^{...} === 1'bx`, as in the earlier bench.
- The model's OUT kept its old value after a run-time change of p0, gain error or step.
  Cause: Icarus leaves variables read inside a function out of `always @*`, and does not evaluate `@*` at time 0.
  Fix: an explicit event list.
- Every model record ran the linearity task, and vvp still exited 0.
  Cause: Icarus 13 compares a `case` on a string with the wrong width ("%cmp/u operand width mismatch") and falls into the first item.
  Fix: if and else with `==`.
- Five calibration cases of the logic bench missed by one code.
  Cause: pedestal and offset sat exactly on the comparator threshold, and the bench's sums in millivolts rounded differently from the model's sums in volts.
  Fix: the expected code is formed in volts in the model's order. The cases stay in and pass.
- The first run of the stock OpenROAD flow had one max-fanout violation: the clock tree's root buffer drove 16 leaf buffers against Liberty's limit of 8.
  Cause: with a buffer distance of 100 um, longer than the block's whole sink region, the tree had no intermediate buffers.
  Fix: `CTS_BUF_DISTANCE = 20`, which builds a tree five buffers deep with no violation.

## Phase generator (richold_phase)

- The first generator that timed every delayed edge from one ramp gave a hold gap (PH1 fall to PH2 rise) of 1.8 ns and a track gap (PH2 fall to PH1E rise) of 1.9 ns at tt, against 2 ns.
  Cause: the two inverters that read the ramp switched at 0.54 and 0.66 V. With the sg13_lv NMOS this much stronger than the PMOS, width ratios of 4 and 8 hardly move an inverter's threshold.
  Fix: the weak device of each inverter got a long gate (0.15/1 um), which put the thresholds at 0.43 and 0.73 V at tt.
- A faster rising ramp, meant to bring PH2's rise earlier, then cut the hold gap to 1.59 ns at ss_cold and at sf, 1.14 V, 0 C.
  Cause: two inverter thresholds can lie no further apart than VDD less both device thresholds, which leaves about 0.15 V at 1.14 V and 0 C.
  Fix: the ratios went to their ends (2 um NMOS against a 0.15/0.6 um PMOS, 4 um PMOS against a 0.15/4 um NMOS), 0.27 V apart at ss_cold, and the slow pull of each weak device now adds to the gap that it opens. The smallest hold gap is 2.94 ns, at ff, 1.26 V, 0 C with wcs passives.

## Whole-circuit simulation

- With reltol 1e-4 and `set xtrtol=7` the frame bench stopped at 2.35 us, 4 ns after a rising CLK edge, and the trim bench (no XSPICE device) stopped 5 ns after a falling edge at ss_cold with "trouble with node vref".
  Cause: the channel cell's turn-off drove TOP's well and BOTTOM's junctions forward (design review D1). A static SAR gate drive, a smooth form of its `?:` source and a larger iteration limit did not move the stop.
  Fix: the new turn-off order. The frame at tt then ran through at these tolerances, but the trim bench still stopped at ss_hot, 6 to 9 ns after a rising edge.
- The remaining stops moved with every small change of the circuit (a Schmitt trigger after the hold-extension delay, one finger for the OTA input pair, a 50 Ohm reference, a decoupling capacitor on VREF) and with trapezoidal integration, trtol 3, rshunt, cshunt and KLU.
  Cause: `set ngdebug` showed "node vref is nan". A floating-point trap in the model evaluation found the reference channel's GATE, TOP, BOTTOM, PASS and SHADOW at -75 to +55 V in one Newton iterate, while every other node was normal. The boost capacitor and its nodes float for a moment in each switching transition, with a few fF to ground, and a Newton iteration across such a moment with a step of 2 to 3.5 ns diverged. The kit's PSP model has no voltage limiting, so the iterate reached about 1e6 V, where the model returns NaN. ngspice then retried every smaller step from that NaN, down to 1.25e-20 s. VREF is only the first node that the convergence check names.
  Fix: the bench clock has breakpoints every 1 ns from 3 to 24 ns after each edge, which keeps the step at 1 ns or less while the phases switch the bootstrapped cells, at every corner. The step ceiling is 20 ns elsewhere, because with 50 ns the frame stopped once 169 ns into a hold.
- The whole-circuit benches fell back to a transient operating point.
  Cause: they start with the supply at 0 V, where no device conducts and gmin and source stepping fail.
  Fix: they start with `uic` from every node at 0 V, which is the power-up that the supply ramp describes, and have no operating point.
- A whole-circuit slot cost about 10 s of CPU at reltol 1e-4 with xtrtol 7 and a 10 ns step ceiling, and 27 s at the earlier reltol 1e-5 with trtol 1.
  Cause: the truncation control, and the edges, which take about 400 points of a slot. reltol also sets how closely Newton converges (0.05 mV at 0.5 V for 1e-4), so it stays at 1e-4.
  Fix: reltol 1e-4, vntol 1e-7, trtol and xtrtol 7, a 20 ns step ceiling and no operating point. A trtol and xtrtol of 20 with a 50 ns ceiling halved the cost again, but two of ten whole-circuit runs then diverged inside the breakpoint windows (the frame at ss_hot, the calibration at tt), and with 1.5 ns between breakpoints the frame at tt stopped too. Both failed runs passed at trtol 7 with vntol 1e-7.
- The clean-clone CI of commit c0eade5 took 230.7 CPU-minutes and 34.3 minutes of wall time on 8 cores, against 150 CPU-minutes and 30 minutes (commit d0fb7a9: 228.1 CPU-minutes and 33.8 minutes).
  Cause: the pedestal bench runs 14 times (four corners and ten seeds) for 69 slots each, 533 to 581 s a run and 130 of the 227 simulation CPU-minutes; THD takes 35, residual 20, frame 14 and trim 10. A whole-circuit Newton iteration costs 3.3 to 3.7 ms, 90% of it in the model evaluation of about 600 PSP devices, 336 of them in the 15 channel cells outside the core and S_fb, and a slot takes about 2400 iterations (567 accepted and 125 rejected time points at 3.5 iterations each, frame bench at ss_hot: 66 823 iterations in 246 s).
  Tried on that frame run: an iteration limit of 25, abstol 1e-10, vntol 1e-6 and a clock without the extra breakpoints each changed the iteration count by under 3%, trtol and xtrtol 10 by -5%, reltol 2e-4 by -13% and chgtol 1e-13 by -27%. With chgtol 1e-13 the pedestal bench at tt and three seeds cost 15% less, but the trim bench at ss_hot stopped with "trouble with node vref", the same divergence as with trtol 20 and with 1.5 ns between breakpoints (above).
  Not fixed. The budget needs the pedestal bench about 2.7 times cheaper with everything else unchanged, which no tolerance that keeps every run converging gives. What remains is fewer device evaluations a slot or a model with voltage limiting.
- A third set of trials, on the first 15 slots of the pedestal deck at ss_cold (supply ramp, reset and the start of calibration, CI settings, commit 0c592b2), measured where the time goes. The reference run took 128.3 s (37 530 iterations, 8 542 accepted and 1 938 rejected points).
  - `perf` over the first 6 us: 54% in the PSP evaluation itself and 18% more in its pow, log and exp calls, 4% in loading its Jacobian, the matrix factor and solve together under 5%.
  - Trapezoidal integration: 111.1 s (-13%). Without the 1 ns breakpoints: 121.8 s (-5%) with more rejected points. Both together stopped at 19.5 us with "timestep too small", which is the divergence that the breakpoints cure. trtol and xtrtol 10 with trapezoidal integration were slower than 7.
  - Over 6 slots, each part taken out in turn (for the count only, not a circuit): without the 14 idle channel cells outside the core the run took 20.1 s against 43.4 s with the same 13 092 iterations, so those cells cost 53% of the time and none of the steps. With ideal phase sources in place of the phase generator the iterations fell by 30% and the rejected points by 62%. Without the comparator they fell by 3%, and without the SAR load not at all.
  Not fixed. The cost a slot is set by the PSP evaluations of the idle channel cells, which no setting can skip, and by the number of transitions that the phase generator makes. The levers that remain are a channel cell with fewer devices and a phase generator with fewer sequential transitions, each a change of a verified block, and neither gives the 2.7 times alone.
- The pedestal bench with the frame bench's static levels stopped with "timestep too small, cause unrecorded" at 16.4397 us at ss, 1.14 V, 85 C with bcs passives, during calibration and 33.4 ns after a rising CLK edge, where STROBE falls (design review D18). The same deck ran through with 2 fF added to any of several nodes, one of them unrelated, so a single run cannot tell a cause from a perturbation.
  Cause: `set ngdebug` showed every node NaN, as in the stop above. A floating-point trap loaded before ngspice stopped the run in the PSP evaluation of the comparator's SET buffer (XMBOP), and the Newton iterate that it was evaluating had the phase generator's NAND output SN at 2.4 kV, STROBE at 10 kV, and the comparator's SET, SA_OUTN, SA_OUTP and SA_DP at 0.7 to 54 MV, with every other block within a few volts. STROBE falls when the STROBE ramp crosses the NAND's threshold, 20 to 45 ns after CLK rises, outside the bench clock's 1 ns breakpoint windows, so Newton took a step of 2.5 ns across it. The NAND output and its two stack nodes had no wire load, only about 1 to 3 fF of junctions and gates, and the NAND, the STROBE inverter and the StrongARM's reset form a cascade of high-gain stages, so the step linearised at the NAND's threshold threw STROBE and the latch far past the rails. The kit's PSP model has no voltage limiting, so the iterate overflowed, and ngspice retried from it.
  Fix: the STROBE driver is weak on purpose, with edges of 1.2 to 2.7 ns over the corners, as the 2 ns STROBE of the comparator bench, so the step control sees the fall begin and follows it. Every inner node of the phase generator also carries its estimated wiring, as every other block already did, 1 fF on a stack node and 2 fF on a gate output, with 4 fF on STROBE, and the STROBE ramp runs only during calibration. The comparator bench showed that 2 fF on SN and its stack alone leaves stops (2 of 40 levels), so the wiring is not the cure by itself. make robust runs the pedestal bench with this deck's levels and a seeded set at the four corners and at this crossing, and CI runs the pedestal bench 14 times.
- The phase generator with one hold ramp and a STROBE ramp that rests outside calibration took the frame bench at tt from 70 881 to 64 372 Newton iterations (-9%), with 15 201 accepted and 3 516 rejected points against 16 262 and 3 885. Ideal phase sources with the new generator's edge times took 52 196 iterations and 1 978 rejected points (-26%), so the generator recovers only about a third of what ideal sources give.
  Cause: the new generator makes five edges on PH1, PH1E and PH2 a slot instead of six, and the phase order leaves no fewer (three after CLK falls, two after it rises). Most of the remaining difference is in rejected points. Our reading is that a transistor edge, unlike a source's, arrives with no breakpoint ahead of it, so the step that meets it and the channel cells' response is rejected until it shrinks. The ramps themselves are smooth and take few points.
  Not fixed. Softer edges on the large loads were not tried, because PH1, PH1E and PH2 keep their drive strength.
- The clean-clone CI of commit 48efe1c took 247.9 CPU-minutes and 37 minutes on 8 cores, against 150 and 30 (the third review's run of commit 3d96d60: 250.3 and 37.5).
  Cause: the landed circuit keeps the 21-MOS channel cell, whose idle cells carry most of each iteration's evaluation, and the new phase generator's 9% fewer iterations on the frame bench were measured before the weak STROBE driver and were not measured again. The pedestal bench (14 runs) takes 128.6 of the CPU-minutes.
  Not fixed. The leaner channel cell above is the next lever once its power-up holds in make robust.

## Comparator (richold_comp)

- Hysteresis of 0.56 mV between a rising and a falling staircase.
  Cause: a NAND latch on the StrongARM outputs loaded them differently depending on its state.
  Fix: equal inverters on both outputs, then a NOR latch. No hysteresis was visible at 0.375 mV steps.
- "Timestep too small" at a STROBE edge in 1 to 3 of every 30 mismatch samples.
  Cause: PSP fails to converge at the STROBE edges with second-order gear. Raising abstol, adding rshunt or vntol, a shorter maximum step, a PWL STROBE, wire loads, or a resistor in place of the bias filter MOS each left at least one sample failing.
  Fix: the comparator bench ran with `maxord=1`, at about 2.5 times the time points, and all 30 samples then ran. It has since gone back to second-order gear and then to the project's settings (below).
- Once the project moved to vntol = 1e-7, one of the 30 comparator samples (seed 28) stopped with "timestep too small" at node IBIAS.
  Cause: the tighter vntol together with first-order gear in this bench.
  Fix: the comparator bench kept the default vntol of 1e-6, the setting under which all 30 samples had run, until it moved to the project's settings (below). The node named in the stop says little (below).
- The staircase bench cost about 60 s of CPU a run, 34 runs in CI.
  Cause: two passes of 34 slots, with about 20 000 time points each (41% rejected) under first-order gear. The strobe edges, not the staircase corners, take most of them.
  Fix: a successive approximation of 9 decisions a swap state in one transient, paused before each level ramp, at 19 slots instead of 70.
- The staircase bench's thresholds were up to 0.04 mV off and its kick 3 to 4% low, against a run at reltol 1e-6.
  Cause: first-order gear at reltol 1e-4.
  Fix: second-order gear at reltol 1e-5, the project's setting then, which agreed with reltol 1e-6 within 0.1 uV in threshold and 2 uV in kick on four seeds. The project's reltol of 1e-4 is less exact (below).
- With second-order gear and the project's vntol of 1e-7, seed 13 stopped with "timestep too small" at node IBIAS on a STROBE edge.
  Cause: the same vntol hazard as seed 28 above.
  Fix: vntol stayed at 1e-6 in this bench, and all 30 samples and the four corners then ran. The bench now runs at the project's vntol of 1e-7 (below).
- At reltol 1e-5 the operating point failed gmin and source stepping and fell back to a transient one.
  Cause: with EN low the swap pair is open, so PRE_P and PRE_N float.
  Fix: EN is high from the start of the bench, and gmin stepping then converged. Nodesets now make the operating point converge directly (below).

- The comparator bench loaded OUT with 3 pF, about five times the load that calibration gives OUT when the strobe fires (design review D11).
  Cause: the plan's figure of about 3 pF behind the OTA counts Ch, which only loads OUT once PH1E has closed S_az, after the decision.
  Fix: 0.66 pF, from an AC run of the stability bench's hold loop without its OTA at tt. The kick then grew from 0.29 to 0.32 mV to 0.19 to 1.02 mV over the corners, and misses the 1 mV row at ff_hot. It stays on signoff/pending; the swap-averaged threshold, which holds the kick's effect on the decision, stays within 0.06 mV.
- Run at all four corners for the first time in the clean-clone CI of commit 818b2d6, the comparator bench's operating point at ss_cold converged only by ngspice's transient fallback, after dynamic gmin, true gmin and source stepping failed. The other corners and the 30 seeds converged by dynamic gmin stepping.
  Fixed by the bench's nodesets (next note but one).
- The comparator bench overrode the project's settings with `reltol=1e-5 trtol=7 vntol=1e-6`, so it was not judged on `method=gear reltol=1e-4 vntol=1e-7 trtol=7` like the other benches.
  Cause: the earlier stops at STROBE edges were put down to vntol, and the node IBIAS that ngspice named was taken as the place of the divergence. It is not: ngspice's convergence test names the first node in matrix order that has not converged, and IBIAS is the first node of this deck that no source fixes.
  Fix: the `.options` line is gone. On the project's settings the bench ran without a stop at the four corners and over the 30 seeds. So did seeds 13 and 28 at reltol 1e-5 with vntol 1e-7, tt and eight seeds at reltol 1e-6, and the four corners and four seeds with STROBE from an inverter like the phase generator's. The divergence did not recur in this bench, so no node was found to change in the circuit. A tt run cost 7.5 s of CPU instead of 14.2 s (ss_cold 6.7 s instead of 15.2 s), before the STROBE breakpoints of the next note but one.
- The operating point took 1100 to 1200 iterations of dynamic gmin stepping at every corner, and at ss_cold on the old settings it fell through to the transient start. Gmin stepping left the SR latch balanced, with COMP and COMP_B at 0.61 to 0.69 V, and nominal runs kept it there until the first strobe.
  Cause: from the default start Newton converges on neither the OTA follower nor the latch, and the balanced latch is a solution.
  Fix: nodesets on the bias, the OTA's inner nodes and output, the preamplifier and the latch (COMP low), centred over the corners. The operating point converges directly in 20 to 68 iterations at the four corners and in all 30 seeds, and at reltol 1e-6 as well. Without the nodeset on INP seed 26 went back to gmin stepping, and so did ss_hot with VBPC 40 mV high.
- On the project's reltol of 1e-4 the search's decisions near the threshold were not exact. Against reltol 1e-6 the thresholds of tt and seed 1 agreed, seed 13 moved by one step in the swapped state (0.039 mV in the average), and seed 24 by two steps in the unswapped state and 0.078 mV in the average (-0.073 against 0.005 mV), from one decision 0.04 mV below its threshold. Adding the nodesets alone moved four of the 30 seeds by one step.
  Cause: the time step through the StrongARM's race. With trtol 1 in place of 7, and reltol still 1e-4, seed 24 agreed with reltol 1e-6, so Newton's tolerance was not the cause. Before the strobe only SA_TAIL and the latch's inner nodes, which float while STROBE is low, differed by about 1 mV between the two runs. A PMOS that held SA_TAIL at VDD during reset did not bring seed 24 into agreement and raised the kick by 12%.
  Fix: STROBE is a PWL whose corners every 50 ps over its first 3 ns are breakpoints. Seeds 12, 13, 24 and 26 then agree with reltol 1e-6, and seeds 17, 28 and 29 still differ by one step (0.039 mV in the average). The earlier reltol 1e-5 was no better, with seeds 12 and 26 one step off, so one step is what a decision this close to the threshold can resolve. The 30-seed range of the average is the same as on reltol 1e-5. Breakpoints every 100 ps over 4 ns were not enough for seed 24. A tt run costs 11.8 s of CPU instead of 7.5 s. The kick still reads 0.013 to 0.016 mV high against reltol 1e-6 (1.030 mV at ff_hot). Breakpoints on the falling edge as well cut that by a quarter at 1.4 times the cost, so they were left out.
- With STROBE from an inverter (50 ps edges) in place of the bench's 2 ns ramp through 500 Ohm, the first decision after SWAP rose at ss_cold came out wrong with 1.9 mV of input, so the swap-averaged threshold read 0.98 mV. ngspice took steps of 270 and 540 ps across that strobe edge, against 5 to 20 ps at every other strobe. At the other corners the average moved by 0.04 to 0.23 mV, to -0.18 mV at ff_hot.
  Fix: the phase generator's STROBE driver now gives edges of 1.2 to 2.7 ns over the corners, the same as the bench's STROBE, so the whole circuit strobes the comparator as the bench does.
- The stop was reproduced outside the search, in the bench's circuit at ss_hot with a fixed input near the threshold and the step ceiling of the whole-circuit benches (20 ns). With STROBE from the phase generator itself (its STROBE falls 42 ns after CLK rises, so no source breakpoint lies near the fall), one of 60 input levels stopped with "timestep too small" 2.6 ns before STROBE fell. With STROBE from three inverters fed by a 20 ns ramp, 4 of 30 levels stopped at the fall.
  Cause, partly found: the last accepted points were 2 to 3 ns apart while the phase generator's SN left VSS and D3 crossed its threshold, and every node of the next attempted step was NaN (`set ngdebug`), which is the kit's PSP model overflowing in a Newton iterate. IBIAS is named only because it is the first node. The device that overflows was not found. 2 fF on the inverter chain's two inner nodes removed the stops (0 of 20), but 2 fF on STROBE (2 of 30) and on the phase generator's SN and its stack nodes (2 of 40) did not, and without the comparator on STROBE the chain never stopped. At a few percent a run, a single passing run proves nothing.
  Fix: the weak STROBE driver and the phase generator's wire estimates (see "Whole-circuit simulation"). The same study deck with today's phase generator (9 us, clock without breakpoints, ss_hot, 150 static input levels from 0.547 to 0.553 V in steps of 40 uV) ran all 150 levels without a stop. The study decks are not committed.

## Trim bench

- The core stopped with "timestep too small" near VREF at ss_cold and ff_hot, just after clock edges as the reference channel opened.
  Cause: transient convergence at reltol = 1e-4. A smaller abstol got ff_hot through but not ss_cold, and rshunt or gmin made it stall earlier.
  Fix: the trim bench runs at reltol = 1e-5 and vntol = 1e-7, about 1.5 times the CPU time.
- The range at ss_cold was 12.08 mV, 0.6% above its limit.
  Cause: the edge term of cap_cmim made Ch 3.039 pF, so the step was 0.3925 mV at tt rather than 0.394 mV.
  Fix: the Ch units went from 11.2 to 11.17 um.

- With channel 0's three levels in rising order (0.3, 0.55, 0.8 V) for the model's gain term, the first reference hold at code 0 carried 2.3 uV of channel 0's 0.8 V sample, and the trim step at tt read 0.3970 mV instead of 0.3949 mV.
  Cause: the residual of the previous channel on bus A and Ch.
  Fix: channel 0 ends at mid-scale (0.3, 0.8, 0.55 V), so the return to the reference has no step, and code 0 matches the earlier bench exactly.
- signoff refused model_error_mv = 0.0023 mV against its 0.5 mV limit as not printed in mV.
  Fix: `as_printed = ["model_error_mv"]` on the trim bench.
- The largest trim step passes 0.4 mV in 9 of the 10 mismatch seeds at tt (0.3988 to 0.4203 mV, make trim-mismatch), and it falls at several codes, not only at the bit-5 transition.
  Cause: the nominal step of 0.3949 mV leaves 1.3% for the units' mismatch, whose sigma is about 0.87% a unit, and the range row needs at least 0.375 mV a step (12 mV over 32 codes).
  Not fixed. The window of 0.375 to 0.4 mV is narrower than the step's spread over seeds, so a binary array with these units cannot hold both rows under mismatch. Larger units or a segmented upper bit would. No locked row holds the step in mismatch.

## Benches and measurements

- A pedestal run failed in its measurement with "time does not increase".
  Cause: wrdata printed time with 7 digits, which rounds to 10 ps past 100 us, shorter than the steps at clock edges.
  Fix: 10 digits in the decks, and the reader keeps the last of any repeated time.
- The calibration bench reported a code error of 1.03 at +5 mV (code 18) with every comparator decision right.
  Cause: the measurement compared the code with the unrounded crossing of the held output (19.03), so the search's own truncation counted as error. At code 19 OUT sat 13 uV below VREF, and both searches cleared the last bit there.
  Fix: the expected code is the one that the search's rule aims at, the largest code whose held output does not pass VREF (19 here), and the error is counted in whole codes. The nearest code was tried first and was wrong too: at -5 mV the crossing lies at 44.55, so a search with every decision right lands one code below it.
- Stray `name = value` lines from `meas` were read as figures.
  Cause: sign-off reads every such line of a bench's output.
  Fix: `meas` output goes to a file and only figures are echoed.

## Core layout (richold_core)

- Every placed block failed DRC with off-grid Activ, GatPoly, Cont and metal.
  Cause: cell offsets such as the ring pitch of 14.7125 um and half the driver strip's width fell off the kit's 5 nm grid.
  Fix: offsets are snapped to the grid, and the script stops on any coordinate off it.
- M5.f between the VSS frame of the trim array and the Ch plates.
  Cause: both are wider than 5 um over a long run, which needs 0.6 um of space, and they were 0.5 um apart.
  Fix: 0.8 um between them.
- TM2.a at the ends of the TopMetal2 stripes.
  Cause: the 1.9 um TopVia2 pads stuck out past stripes that ended on the via centre.
  Fix: the stripes run 1 um past the side columns of Ch.
- pSD.b notches between neighbouring PMOS of the redrawn channel cell.
  Cause: the pSD drawn over each gate pad was cut to each device, and devices of different widths left notches under 0.31 um.
  Fix: one pSD region covers each run of adjacent PMOS.
- Dummy trim units could not sit inside the array.
  Cause: a unit under an X strip takes X on its top plate, so a dummy there is either a real X to VSS capacitor, which the schematic does not have, or a Metal5 plate on X beside the bit plates.
  Fix: the array has its four spare places at its corners, which join the VSS dummy ring.
- The core bench first read bus A 1.68 mV off its source at tt.
  Cause: it sampled A at the middle of PH1E's falling edge, where the edge couples through S_az into X and through Ch into A.
  Fix: A is read 1 ns before PH1E starts to fall (0.32 uV at tt, extracted).
- Coupling of 0.43 fF from OUT onto X, against a target of 0.1 fF.
  Cause: the facing drain and source strips of S_az, 4 um long in the kit's PCell. The via patch on the drain, since removed, added 0.02 fF. The wiring adds less than 0.03 fF.
  Not fixed. It adds 0.43 fF to Ch in hold, a gain error of 1.4e-4.
- The trim units carry 0.26 to 0.29 fF each from their bit plate onto X, which raises the extracted trim step at tt to 0.441 mV (0.394 mV from the schematic in the same deck), above the 0.4 mV limit.
  Cause: the fringe of each plate's Metal5 edges under the TopMetal1 that contacts the unit. A single unit with only the PCell's TopMetal1 already extracts 0.10 fF, and a strip the TopMetal1 rules allow 0.17 fF. Pads with TopVia2 to TopMetal2 in place of strips gave 0.20 fF against 0.23 fF in a small test array, and a wider column pitch hardly changes it.
  Fix: the trim bench now simulates the extracted core, and the Ch units went from 11.17 to 11.82 um, which puts the mean step at 0.394 mV at tt. The schematic trim array against the new Ch gives about 0.35 mV.
- The largest trim step at ff_hot is 0.406 mV on the extracted core, above the 0.4 mV limit, while tt, ss_cold and ss_hot pass (range 12.04 mV at ss_cold).
  Cause: the MIM area term follows the cap corner and the fringe does not. About 19% of a drawn trim unit (0.18 fF of edge and 0.27 fF of fringe) stays fixed, against under 2% of Ch, so the step moves by +1.9% at bcs and -1.6% at wcs. The bit plates near the centre of the array also carry more fringe (0.30 fF a unit for bits 0 and 1, 0.27 fF for bit 5), so the largest step is 1% above the mean. Together the largest step at ff_hot stands 4.6% above the mean step of the upper reach at ss_cold, and the two rows leave 3.3% (0.4 mV against 12 mV over 31 steps), so no size of Ch meets both.
  Fix: every coded unit now carries the same fringe (0.255 fF, within 0.2% from bit to bit), and metal plates under fourteen Ch units add 0.62 pF from X to A, so Ch holds about the same fixed share as a trim unit (19% against 18%). The Ch units went from 11.82 to 10.66 um. The trim bench on the extracted core (commit 2952764) gives a largest step of 0.3946, 0.3949, 0.3949 and 0.3942 mV and a smaller reach of 12.23, 12.24, 12.24 and 12.21 mV at tt, ss_cold, ss_hot and ff_hot.
- Before the shields, the bit wiring coupled 32 aF (bit 0) to 388 aF (bit 5) onto X beside the plates, 1.3% of a unit for bit 0.
  Cause: the column tracks and collectors lay under openings between the 0.6 um lids, the frame and the lowest TopMetal2 stripe, and the channel rows below the ring were within the 8 um reach of the fringe from the TopMetal1 of Ch.
  Fix: the lids close every gap between plates, the frame comes to 0.3 um from the outer plates, and the drops and the channel run under an M4 sheet and an M5 cover on VSS.
- With the wiring shielded, units whose M4 stub turned along the plate to a side track still carried 1.5 aF more than those that dropped straight (254.5 against 253.0 aF), which put the step at the bit 4 transition 0.5% above the mean step.
  Cause: the fringe onto the stub depends on its shape under the plate.
  Fix: every plate drops straight onto its track through one M4 pad of the same shape.
- Units on the outer ring of the array carried 10 to 50 aF less than interior ones, and bits 5 and 4 had units there.
  Cause: their neighbours on one side are VSS dummies, whose TopMetal1 replaces the X strip.
  Fix: the fixed array takes the whole outer ring. Its own fringe only moves the neutral code.
- The first straight drops failed M3.b and M4.b, and the VSS landing of the cover failed M4.d.
  Cause: square via pads of 0.29 um on tracks 0.41 um apart, pads that reached within 0.14 um of the lids, and an M4 pad of 0.084 um2.
  Fix: the pads are 0.2 um wide across the tracks and 0.72 um long, and the landing has a 0.4 um M4 pad.

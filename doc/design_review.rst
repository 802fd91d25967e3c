Design review
=============

The plan was reviewed before design work by reading it against the
specification alone, from three sides: ordinary operation, limits and mode
changes, and budgets. No circuit was simulated in that review. A second
reading of the plan added the cases C1 to C3. Each row gives the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the trim sign reversed, a pre-trim pedestal of +3 mV keeps every
       bit and ends at code 63 with +15.2 mV.
     - serious
     - OUT = vin + (code - 32) Cu VREF / Ch. With SWAP low, COMP high clears
       the trial bit.
     - pedestal bench; logic bench cases with pedestals of both signs
   * - R2
     - StrongARM kickback of 15 to 25 fC leaves OUT several mV low while
       VREF recovers at once, so both searches see the same error.
     - serious
     - Static preamplifier between the swap pair and the StrongARM, STROBE
       of 20 to 50 ns ending long before the sampling instant.
     - comparator bench from the real OUT and VREF impedances; pedestal bench
   * - R3
     - Each search truncates, so up to one step (0.39 mV) remains, against
       0.3 mV booked.
     - serious
     - 0.42 mV booked, average rounded half up, OTA gain of 66 dB at the
       range ends.
     - pedestal bench; logic bench residue check
   * - R4
     - X left 0.4 mV off at the sampling instant reaches OUT as 0.45 mV and
       depends on the previous channel.
     - serious
     - X within 20 uV at the sampling instant, OUT within 50 uV at the end
       of hold.
     - residual, thd and pedestal benches
   * - R5
     - 10 um2 input devices give 1.74 mV of pair offset before the latch.
     - serious
     - Preamplifier input devices of at least 21 um2 each, designed to
       1.5 mV.
     - comparator bench over 30 seeds
   * - R6
     - 700 to 1000 time points a slot make a slot cost 5 to 8 s, not 1 to
       3 s.
     - serious
     - No separate logic buffers, short frame bench, measured cost recorded.
     - README (measured cost per slot, CI wall time)
   * - R7
     - An 8 uV error on each of two held values moves a one-LSB model step
       by 4%.
     - minor
     - Step from codes 0 and 63, p0 and g from code 32 at three levels.
     - trim bench (model row still pending)
   * - R8
     - With the DAC disconnected in track the loop crosses near 14 MHz, so
       one load hides the worst margin.
     - minor
     - 60 degrees at the lightest and heaviest load of each phase.
     - stability bench
   * - R9
     - 31 x 0.387 mV is 11.997 mV.
     - minor
     - Step window 0.388 to 0.400 mV, 0.394 mV at tt.
     - trim bench at every corner
   * - R10
     - After CH moves from 3 to 9, channel 9 tracks with an empty boost
       capacitor and channel 3's value goes out labelled 9.
     - minor
     - SEL is loaded only from PRE.
     - logic bench; MODE and CH change at the end of the frame bench
   * - R11
     - Lowering CAL_EN after calibration returns the code to 32 while
       CAL_DONE stays high.
     - minor
     - CAL_EN is registered at reset release.
     - logic bench case that lowers CAL_EN after CAL_DONE
   * - R12
     - The noise estimate is closer to 100 to 110 uV than 90 uV.
     - minor
     - Folding devices at low gm/Id.
     - noise bench
   * - C1
     - The SAR connects its DAC as CLK falls, before PH1E opens S_az. A DAC
       left at 0.8 V pushes up to 500 fC into OUT while X is still joined
       to it. Benches that reset the DAC to VREF in track hide this.
     - serious
     - The SAR connects at least 10 ns after CLK falls, and PH1E falls
       first at every corner. Every bench DAC keeps its previous sample
       through track.
     - phase bench row phase_sampling_instant; SAR load of every
       whole-circuit bench
   * - C2
     - CAL_DONE rising at the 16th edge marks the held reference as a valid
       sample.
     - serious
     - CAL_DONE rises at the PH2 edge that starts the first hold of a
       scanned channel, with CAL_EN high or low.
     - logic bench (first valid sample is channel 0); pedestal bench
   * - C3
     - During calibration the SAR's switch opens as the comparator decides,
       and its charge moves OUT by about 1 mV per fC.
     - serious
     - The SAR keeps its DAC disconnected while CAL_DONE is low.
     - SAR load of the pedestal bench
   * - D1
     - At every turn-off of a channel and of S_fb the clamp drained the boost
       capacitor through the pass device while PASS sat on BOTTOM. TOP fell
       0.48 to 0.61 V below VDD and BOTTOM 0.21 to 0.23 V below VSS, so
       junctions conducted every slot.
     - serious
     - SHADOW, a copy of GATE with its own clamp, lets BOTTOM go first, a
       PMOS on PH pulls PASS to VDD, and BOTTOM is held at VSS through every
       turn-off. The reset runs through SEL or PRE, so idle channels keep
       sequential turn-on.
     - chan bench rows chan_top_junction and chan_bottom_junction at every
       corner (lowest TOP - VDD -0.18 V, lowest BOTTOM -0.07 V)
   * - D2
     - The preamplifier's input noise of 158 to 193 uV and the held sample's
       noise give about 0.2 mV rms a decision, and the search has no
       redundancy.
     - serious
     - The model runs the calibration with the logic, comparator noise of
       190 uV rms and the held sample's noise over 10 000 seeded runs at
       each corner's parameters. No run ends beyond 1 mV (worst 0.715 mV),
       so neither the preamplifier nor the search was changed. 10 000 runs
       bound the fraction beyond 1 mV to about 3e-4, not 1e-4.
     - make calibration (model record in the datasheet)
   * - D3
     - The OTA's output branch was the 1.9 uA difference of 15.7 and 13.6 uA
       branches, with 57 dB of gain at 0.8 V at ss_hot.
     - serious
     - VBP from a quarter-size replica of the input half-stage, bleed sources
       for the pair, a boosted NMOS cascode. The branch carries 4.2 to 4.9
       uA.
     - OTA bench rows ota_gain_low, ota_gain_high and ota_branch at every
       corner; stability_mismatch over 30 seeds
   * - D4
     - No corner was slow and hot. There PH2's hold end was 14.07 ns against
       15 and STROBE 48.76 ns against 50.
     - serious
     - Corner ss_hot in the lock. The hold-extension and strobe capacitors
       were trimmed, so both windows are centred with equal ratio margins.
     - phase bench at every corner (PH2 hold end 6.47 to 11.76 ns, STROBE
       23.4 to 42.4 ns)
   * - D5
     - The whole circuit ran only at reltol 1e-5 with trtol 1, stalled
       otherwise, and CI took 448 CPU-minutes. Every whole-circuit operating
       point fell back to a transient one.
     - serious
     - The stall was a Newton iteration across a bootstrapped cell's
       transition that diverged and returned NaN from the kit's PSP model,
       which has no voltage limiting. The clock now has breakpoints every 1
       ns from 3 to 24 ns after each edge. The truncation control is looser
       at reltol 1e-4, the whole-circuit benches start from power-up with
       uic, and THD runs on a single-channel fixture. The budget is not
       met: the clean-clone CI of commit d0fb7a9 took 228.1 CPU-minutes and
       33.8 minutes on 8 cores against 150 and 30, and that of commit
       818b2d6, with the model, the flow and a third fault, 270.2
       CPU-minutes and 41.8 minutes on a shared machine. It stays open.
     - every whole-circuit bench at four corners and ten seeds in CI; the
       tolerance comparison and CPU time in the README; the cost analysis
       in the failure notes
   * - D6
     - The THD figure cannot see the record's gain.
     - minor
     - meas/thd.py fits the record's gain against the source at each
       sampling instant and fails beyond 1% from unity (1.0001 in the
       ss_hot run).
     - tests with a 5th harmonic, a half-amplitude record and a still
       source (tests/test_thd.py)
   * - D7
     - The calibration had only ever landed next to the neutral code, and the
       pre-trim figure was a frame mean.
     - serious
     - The pedestal bench reads the reference held at code 32 in the first
       search step. A calibration bench adds 5 mV of either sign at X.
     - rows pedestal_pretrim at every corner and over ten seeds;
       calibration_offset_code and calibration_offset_pedestal at tt
   * - D8
     - Measurement tests missed a swapped clock edge, an input read at the
       wrong instant, the frame's worst in both orders and the control-
       language measurements.
     - minor
     - A bench-like table with OUT back at VREF in track and sources that
       step after each sampling instant fails held.py on a swapped edge and
       on an input read at the SAR edge. The residual and pedestal
       measurements check the steps and the (channel, level) pairs in the
       data. Each control-language measurement moved into a .ctl file that
       its bench includes and that runs on a deck with a known answer.
     - tests/test_held.py, test_residual.py, test_pedestal.py,
       test_loop_gain.py (two- and three-pole loops, a second crossing),
       test_comparator_search.py, test_chan_figures.py,
       test_phase_timing.py, test_noise_sum.py
   * - D9
     - The noise estimate read OUT, not the DAC node.
     - minor
     - The noise bench prints dac_estimate_uv at the DAC plate beside
       estimate_uv, which the row holds.
     - noise bench at every corner
   * - D10
     - Stability was taken on rebuilt loops with other wire estimates,
       without gain margin or a check for a second crossing.
     - minor
     - The stability bench uses the top level's estimates, prints the gain
       margin and fails on a loop gain that rises back above unity.
     - stability bench at every corner and over 30 seeds
   * - D11
     - The comparator bench judged only the unswapped sigma, and its OUT
       carried an extra 3 pF.
     - minor
     - OUT carries its load at the strobe in calibration, 0.66 pF from an
       AC run of the hold loop without its OTA. Rows hold the swap-averaged
       threshold within 0.1 mV at every corner and over 30 seeds, and the
       kick at 1 mV. The kick misses at ff_hot (1.017 mV) and is on
       signoff/pending.
     - comparator bench rows comparator_swap_residual (and its mismatch
       row) and comparator_kick
   * - D12
     - Wire loads were missing on the channel cell's inner nodes, the OTA's
       folding nodes and the control lines, and the stability and noise
       benches used other estimates.
     - minor
     - richold_chan_wired adds estimates on GATE, TOP, TOP's well, BOTTOM,
       PASS and SHADOW, the OTA has its own, and the core's wiring comes from
       its extraction. The control lines are driven by the logic's XSPICE
       bridges, which are ideal sources, so an estimate on them changes
       nothing until the synthesised logic is simulated.
     - chan, stability, noise and whole-circuit benches
   * - D13
     - The README's figures came from mixed runs, the residue after trim
       was put down to the OTA's gain, and the logic read CAL_EN at the
       third PH2 edge after reset release instead of at the release.
     - minor
     - The README's figures each name their run. CAL_EN is taken at the
       PH2 edge that releases the reset synchroniser and held until the
       next reset. doc/datasheet.md holds one results table whose figures
       name their run.
     - README results table; logic bench cases that change CAL_EN one edge
       after the release
   * - D14
     - The logic bench lacks resets in mid-calibration and mid-scan, changes
       of MODE and CH during the search, and a noisy comparator. CHAN cannot
       name the reference channel during calibration.
     - minor
     - The bench runs the logic around the model without noise, with those
       cases and the calibration over pedestals, offsets and code
       boundaries. CHAN holds 0 while CAL_DONE is low. The noisy comparator
       is in the model's calibration record (make calibration).
     - logic bench; make calibration
   * - D15
     - The trim step was judged at the corners only, and a 1.32 um2 unit has
       a mismatch sigma of about 0.87%.
     - minor
     - The trim bench over the 10 seeds is a make target. It found the
       largest step above 0.4 mV in 9 of 10 seeds (0.399 to 0.420 mV), not
       always at the bit-5 transition, so the finding stands: the nominal
       step of 0.395 mV leaves no room for unit mismatch. No locked row
       holds the step in mismatch, and the model has no DNL term yet.
     - make trim-mismatch (results in the datasheet)
   * - D18
     - Two of 15 whole-circuit runs outside the benches (the pedestal
       bench's structure with other static levels, ss at 1.14 V and 85 C,
       wcs and bcs passives) stopped with "timestep too small" during
       calibration as STROBE fell, 33 to 40 ns after CLK rose.
     - serious
     - Reproduced at 16.44 us (frame bench's levels, bcs passives). A
       floating-point trap put the overflow in the comparator, with the
       Newton iterate holding the STROBE NAND's output at 2.4 kV, STROBE at
       10 kV and the StrongARM's nodes at up to 54 MV: the STROBE fall, a
       0.2 ns edge with no breakpoint near it, met a 2.5 ns Newton step
       across a cascade of high-gain nodes with 1 to 3 fF. The STROBE
       driver now gives edges of 1.2 to 2.7 ns, as the comparator bench's
       STROBE, every inner node of the phase generator carries its wire
       estimate, and the STROBE ramp runs only during calibration. The
       comparator bench runs on the project's settings.
     - make robust (two level sets at four corners and the bcs crossing);
       a study deck of the comparator with the phase generator's STROBE,
       150 of 150 levels without a stop; the 14 pedestal runs of CI
   * - D19
     - The clean-clone CI took 250.3 CPU-minutes on 8 cores, so a 2-core
       machine needs more than the 120-minute CI limit.
     - serious
     - Open. The phase generator now has one ramp where it had five and
       runs its STROBE ramp only in calibration (whole-circuit iterations
       -9%), and a 16-MOS channel cell cut the load time of an iteration
       by about 15%, but it stopped the pedestal bench at power-up and is
       not landed. The README's CI record gives the cost of each bench.
     - README CI record; frame bench iteration counts in doc/failures.md

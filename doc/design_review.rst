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

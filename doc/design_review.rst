Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. The first ten findings
were folded into the plan before any circuit was drawn. DR-11 to DR-13 come from a second
reading of the plan and the specification, made without simulation, and were checked against
the design as it stood when the first closed loop was built.

Each row names the test or run that covers it. Where that test is not built yet the row says
so, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The trim comparator compared the open-loop OTA output with its value at the start of
       the step, so it returned the previous decision inverted. A part with no mismatch ended
       at code 0101, 1.8% of duty off.
     - blocking
     - The OTA settles at each trial code with its dominant capacitor switched out, and the
       comparator decides on its output against the OTA's balanced level (the gate of its
       mirror load).
     - Not built yet: logic bench cases with comparator offsets of -5, 0 and +5 LSB, the dcc
       bench at tt ending at mid-code ±1, and the mismatch run printing final and ideal codes.
   * - DR-2
     - The half-rate trim clock's own duty error (5 ps of rise/fall difference is 0.8% at
       3.25 GHz) was trimmed into the detectors.
     - blocking
     - The mux sits between the duty-alter stage and the buffer. Two SAR passes, the second
       with the detector gates swapped, and the mean code is loaded into a 5-bit DAC. The
       half-rate divider sits inside ``spice/dcc.spice``.
     - Not built yet: the dcc bench printing clkout's duty during trim, and a test copy of the
       divider with 5 ps of rise/fall difference.
   * - DR-3
     - At 2% sigma untrimmed error, 16 codes of 0.6% reach only ±4.5%, so a 20-seed run
       fails with a 19 to 84% chance.
     - serious
     - Degenerated detector sources, at least 16 repeated instances for the sources and the
       OTA pair and load, an ideal-resistor DAC, and an LSB of 0.8% (range ±6%).
     - Not built yet: the mismatch run and the model's trim Monte Carlo. The first-cut
       corrector uses wide single devices, not repeated instances.
   * - DR-4
     - A trim made at -40 °C drifts by about 0.7% at 125 °C, because the untrimmed error
       follows mobility while a bias-ratioed DAC does not.
     - serious
     - The DAC shifts the detector source bias, and a re-trim can be requested through the
       registers.
     - Not built yet: the drift make target.
   * - DR-5
     - Counting fbclk over 32 reference cycles resolves only 3.1%, coarser than the band
       overlap, so the search kept a band that cannot hold the target.
     - serious
     - Count count_clk (the ring divided by two) against 16N, with end checks 3% inside the
       window and a counter that can't wrap at the fast corner.
     - Not built yet: logic bench cases between bands 6 and 7, at a low band boundary at
       N = 8, and with a short top band.
   * - DR-6
     - One count of tolerance in each window held lock on a loop railed 1.5% slow, and a loss
       of lock retried only the old band.
     - serious
     - A running fbclk minus refclk difference, never cleared while locked. A loss of lock or a
       write to N or the band restarts the band search.
     - Not built yet: logic bench cases for a short top band, a band shifted after lock and N
       rewritten while ready.
   * - DR-7
     - At ss the RC products are ×1.44, so with the C2 pole at five times the bandwidth the
       margin is 46.9° at 16 MHz.
     - serious
     - The C2 pole sits at 6.5 times the typical bandwidth (C2 near 0.35 pF), and the loop gain
       is held within ×0.6 to ×1.6 of typical at every corner.
     - Not built yet: the model bench at ss and the pump bench printing Icp·R1 per corner.
   * - DR-8
     - A 1.6 to 4.4 GHz typical range puts band 0 above 2.0 GHz at ff, and binary capacitor
       steps stop bands 6 and 7 overlapping at ss.
     - serious
     - The band code is decoded to near-equal frequency ratios, each band tunes at least 35%,
       and the range is sized at all nine process and temperature cases.
     - Not built yet: the ring bench rows range_low, range_high and band_overlap. The ring's
       own design runs are listed in its notes.
   * - DR-9
     - Summed over the benches, CI needed 59 to 118 minutes on eight cores.
     - serious
     - One whole-loop run at tt, the first 150 ns at ss and ff, one enable transient in the
       dcc bench, 60 ns SAR steps and ten mismatch seeds in CI.
     - The loop bench prints accepted time points, Newton iterations and CPU seconds, and CI
       prints them. The dcc and mismatch rows of that table are not built yet.
   * - DR-10
     - Four address bits and 8-bit data cannot reach the 48-entry cp_code table.
     - minor
     - The table is reached through an index register and a data register.
     - Not built yet: the cocotb read-back of all 48 entries and the reset test.
   * - DR-11
     - With band 4 ending at 3.075 GHz and band 5 starting at 2.925 GHz (5% overlap, row
       met), N = 12 is 2.5% inside each, short of the 3% end check. The search bounces
       between the two bands and neither ready nor fail is asserted. At ff a band 0 starting
       at 1.97 GHz makes N = 8 fail although it is reachable.
     - serious
     - Each neighbour is checked at most once and the band with the larger end margin is
       kept. Fail is asserted only when no band's window holds the target, and the search
       has its own time-out.
     - Not built yet: logic bench cases for both targets, which must lock.
   * - DR-12
     - A four-step SAR always finishes, so a pass that saturates (5% detector imbalance with
       3% trim-clock duty error, or 8% imbalance) reports ready with 1 to 2% of error left.
     - serious
     - Fail is asserted when either pass ends at code 0 or 15, and the DAC range covers the
       imbalance plus the trim clock's duty error, with a bit added if needed to keep the LSB.
     - Not built yet: the logic and the dcc bench.
   * - DR-13
     - The band search counts at three control voltages, but a single preset bit gives one
       level, so both end counts return the mid-window frequency and the search never
       succeeds on the real core.
     - serious
     - A two-bit preset (off, low, middle, high) drives both vctrl and the C1 node through the
       ``vctrl_preset`` cell, so that the 11 pF settles within the 40 ns count delay.
     - ``benches/cp/preset_tb.sp`` with the real filter (design runs): 0.245, 0.343 and
       0.441 V at tt, each within 5 mV of its level 16 to 24 ns after a step from 0 V or from
       another level, 37 ns at ss and 125 °C. Not built yet: the model taking these levels,
       listed in ``signoff/pending``.

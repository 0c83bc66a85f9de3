Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. The first ten findings
were folded into the plan before any circuit was drawn. DR-11 to DR-13 come from a second
reading of the plan and the specification, made without simulation. DR-14 to DR-19 come from
the review of the first closed loop. The second table holds the faults that the design runs
of the repaired blocks found on their own.

Each row names the test or run that covers it. Figures are from the schematics. Where a test
is not built, or a row is still missed, the row says so and the item is listed in
``signoff/pending``. Runs named "long run" are make targets outside CI (``make dcc``,
``make dcc-mismatch`` and ``make loop`` at ss and ff), because one run costs more than the CI
budget allows.

Findings of the plan reviews
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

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
     - Logic bench cases with a comparator that breaks ties both ways and offsets of -5, 0
       and +5 LSB, each ending within one DAC code of the ideal balance (42 cases, no
       failure). The dcc bench (long run) at tt ended at codes 15 and 14 at 2.0 and 3.25 GHz,
       before the trim result was centred (D-3). Mid-code ±1 is not yet shown on transistors.
   * - DR-2
     - The half-rate trim clock's own duty error (5 ps of rise/fall difference is 0.8% at
       3.25 GHz) was trimmed into the detectors.
     - blocking
     - The mux sits between the duty-alter stage and the buffer. Two SAR passes, the second
       with the detector gates swapped, and the mean code is loaded into a 5-bit DAC. The
       half-rate divider sits inside ``spice/dcc.spice``.
     - The dcc bench prints clkout's duty during trim (50.08 to 50.21% in both passes at tt).
       The test copy of the divider with 5 ps of rise/fall difference is not built.
   * - DR-3
     - At 2% sigma untrimmed error, 16 codes of 0.6% reach only ±4.5%, so a 20-seed run
       fails with a 19 to 84% chance.
     - serious
     - Degenerated detector sources, 16 repeated instances for the sources and for the OTA
       pair and loads, and an ideal-resistor DAC.
     - Built. An operating-point estimate over 20 seeds (``benches/dcc/offset_estimate.py``)
       gives 0.95% sigma untrimmed error, leaving out switch charge and gate skew. The
       model's trim Monte Carlo (``make trim-mc``, ``revel/trim.py`` with its tests) finds no
       miss in 10,000 samples at tt, ss or ff at that sigma, and 2.0% of samples at ss at 2%
       sigma. The transient mismatch run (long run) has not been run.
   * - DR-4
     - A trim made at -40 °C drifts by about 0.7% at 125 °C, because the untrimmed error
       follows mobility while a bias-ratioed DAC does not.
     - serious
     - The DAC shifts the detector source bias, and a re-trim can be requested through the
       registers.
     - The re-trim register is in the logic. The drift make target is not built.
   * - DR-5
     - Counting fbclk over 32 reference cycles resolves only 3.1%, coarser than the band
       overlap, so the search kept a band that cannot hold the target.
     - serious
     - Count count_clk (the ring divided by two) against 16N, with end checks 3% inside the
       window and a counter that can't wrap at the fast corner.
     - Logic bench cases with targets in the gap between bands, band 0 starting at 1.97 GHz
       at N = 8 (locks) and a top band 1.5% short (fail asserted).
   * - DR-6
     - One count of tolerance in each window held lock on a loop railed 1.5% slow, and a loss
       of lock retried only the old band.
     - serious
     - A running fbclk minus refclk difference, never cleared while locked. A loss of lock or a
       write to N or the band restarts the band search.
     - Logic bench cases: a short top band fails at the time-out, a band shifted 2% after
       lock drops lock after 111 cycles and relocks, and N written from 8 to 13 while ready
       relocks at 3.25 GHz. See also D-2.
   * - DR-7
     - At ss the RC products are ×1.44, so with the C2 pole at five times the bandwidth the
       margin is 46.9° at 16 MHz.
     - serious
     - The C2 pole sits at 6.5 times the typical bandwidth (C2 0.35 pF), and the loop gain is
       held within ×0.6 to ×1.6 of typical at every corner.
     - The model bench at every N and band: least margin 68.4° (tt), 68.7° (ss) and 65.8° (ff).
       The spur bench prints Icp·R1 at each corner (×0.977 at ss and ×1.059 at ff of tt). At
       the passives-against-transistors crossings the model gives 63.0° and 67.7°.
   * - DR-8
     - A 1.6 to 4.4 GHz typical range puts band 0 above 2.0 GHz at ff, and binary capacitor
       steps stop bands 6 and 7 overlapping at ss.
     - serious
     - The band code is decoded to near-equal frequency ratios, each band tunes at least 35%,
       and the range is sized at all nine process and temperature cases.
     - range_low, range_high and band_overlap at -40, 25 and 125 °C at every corner: band 0
       reaches 1.853 GHz or lower, band 7 3.529 GHz or higher, and adjacent bands overlap by
       26% or more. The fast, hot, low-supply crossing gives 1.848 to 6.069 GHz.
   * - DR-9
     - Summed over the benches, CI needed 59 to 118 minutes on eight cores.
     - serious
     - Superseded by DR-19.
     - The cost table that CI prints for every run.
   * - DR-10
     - Four address bits and 8-bit data cannot reach the 48-entry cp_code table.
     - minor
     - The table is reached through an index register and a data register.
     - The logic bench writes and reads back all 48 entries, and the reset test checks the
       reset values against ``rtl/cp_table_pkg.sv``.
   * - DR-11
     - With band 4 ending at 3.075 GHz and band 5 starting at 2.925 GHz (5% overlap, row
       met), N = 12 is 2.5% inside each, short of the 3% end check. The search bounces
       between the two bands and neither ready nor fail is asserted. At ff a band 0 starting
       at 1.97 GHz makes N = 8 fail although it is reachable.
     - serious
     - Each neighbour is checked at most once and the band with the larger end margin is
       kept. Fail is asserted only when no band's window holds the target, and the search
       has its own time-out.
     - Logic bench cases for both targets, which lock.
   * - DR-12
     - A four-step SAR always finishes, so a pass that saturates reports ready with 1 to 2%
       of error left.
     - serious
     - Fail is asserted only when a pass's extra compare at the DAC's end code still asks to
       go beyond it (DR-18), and the DAC range covers the imbalance plus the trim clock's
       duty error.
     - The logic bench's saturating-trim case asserts fail. The DAC step is 0.55, 0.39 and
       0.72% a code at tt, ss and ff (operating points), so a pass reaches ±5.9% or more
       against 3.65% needed. No transient run has confirmed the range yet.
   * - DR-13
     - The band search counts at three control voltages, but a single preset bit gives one
       level, so both end counts return the mid-window frequency and the search never
       succeeds on the real core.
     - serious
     - A two-bit preset (off, low, middle, high) drives both vctrl and the C1 node through the
       ``vctrl_preset`` cell.
     - The model bench reads the three levels from ``benches/cp/preset.py`` at each corner
       (0.245, 0.343 and 0.440 V at tt). The logic waits 48 ns, because at the slow, cold
       crossing the driver takes 43.3 ns to settle within 5 mV.
   * - DR-14
     - band2 switched a second starve leg, so the ring current changed by 80% between bands
       3 and 4 and that step moved from 1.04 to 1.38 over the corners.
     - serious
     - Every band step is a switched capacitor with the same ring current in every band. The
       code is decoded by series switches on cross-term capacitors, so band k carries the
       band-7 load times about 1.15 to the power 7 - k.
     - The ring bench at every corner and temperature prints each step (band 3 to 4 now
       1.124 to 1.202) and the overlap rows.
   * - DR-15
     - Up and down currents at code 7 differed by 67% sigma with 15 mV per device.
     - serious
     - Legs, mirrors, replica and amplifier pairs are rows of repeated unit devices, with a
       full-size replica.
     - spur_mismatch at tt over ten seeds: worst -75.2 dBc, worst static phase offset
       21.8 ps. A 30-seed design run gives 16.3% sigma up/down difference at code 7. The
       pump current itself still spreads 19% sigma under mismatch, which no row checks.
   * - DR-16
     - A 5 µA pump step left codes 3 and 4 for a 9 MHz loop, 33% apart.
     - serious
     - The pump makes its own reference of VDD/(16·Rset), with Rset scaled like R1, and a
       1.47 µA step at tt. The generated table holds codes 8 to 15.
     - ``tests/test_model.py`` checks the committed table, and the model bench gives 8.64 to
       9.35 MHz at tt, 6.75 to 8.65 MHz at ss and 10.30 to 13.33 MHz at ff.
   * - DR-17
     - The spur script used a fixed gain of 3 GHz/V and left the filter unloaded, so the
       preset driver's leakage went unseen.
     - minor
     - The spur bench measures the ring's gain at its own corner, switches the preset driver
       off on the filter and loads it with the V-to-I input.
     - reference_spur at every corner: -82.0, -55.6 and -82.8 dBc at tt, ss and ff, with the
       static phase offset printed (7.2, 21.2 and 6.3 ps).
   * - DR-18
     - A trim pass that fails on its end codes nulls only about -5.6 to +5.1%, so 0.8 to 1.1%
       of parts fail trim.
     - serious
     - The pass compares once more at its end code and asserts fail only when the residual
       lies beyond the DAC's end.
     - The trim module's self-check (966 cases against a reference) and the logic bench's
       saturating-trim case. The mismatch run that prints each seed's codes is a long run
       and has not been run.
   * - DR-19
     - The tt whole loop cost 1,800 to 2,440 CPU s at a 2 ps step, and CI took 31 to 41
       minutes on eight cores.
     - serious
     - A 3 ps step (1.42 times cheaper), a lock watch that ends the run once lock has held,
       a phase-step start from the ring run's lock voltage that serves lock_typical and the
       model comparison in one run, the transistor loop at tt alone in CI, and the corrector
       and its mismatch run moved to long runs. The settling and ten-cycle benches run in CI at
       every corner since the pump acts at once after cp_en (D-8) and the settling run locks at
       ss (D-9).
     - The cost table that CI prints. In a CI run on a clean clone the tt loop bench cost 1,968
       CPU s (block runs and the whole loop), over its 20 minutes, the three settling runs 2,690
       and the six ten-cycle runs 4,275, and the sum was 190.6 CPU minutes against 150, in 38
       minutes on eight cores. One dcc run costs 880 to 1,950 CPU s. These are in
       ``signoff/pending`` (loop_run_cost, dcc_cpu_budget).

Findings of the design runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D-1
     - The dynamic phase detector held each output only while its input was high. fbclk is
       one ring cycle wide (308 ps at 3.25 GHz), so with the feedback leading by more than
       that, dn fell early and the loop ran away (vctrl from 0.447 to 0.53 V in 80 ns at tt).
     - blocking
     - Each side has a static arm latch and a static output latch, set by its input's rising
       edge and held until the reset.
     - The pfd bench and its row pfd_lead_sign at tt, ss and ff (the old schematic fails it at
       all three), and the fault that gates the hold with the input.
   * - D-2
     - The DR-6 rule (within one count over four windows) still passed any steady error below
       1.56%, and a loop railed 1.3% slow asserted lock.
     - serious
     - The means of the first and the last window must also agree within half a count.
     - Logic bench case railed_loop_never_locks.
   * - D-3
     - Each trim pass leaves its residual between DAC codes 2c and 2c + 2, so loading c1 + c2
       left the corrector one DAC code low on average and up to two (0.54% a code at tt).
     - serious
     - The trim module loads c1 + c2 + 1.
     - The trim module's self-check and the logic bench, which now holds the trim within one
       DAC code of the ideal balance. No dcc bench run has been made since the change.
   * - D-4
     - The preset levels sit inside the control window, so the counts at the low and high
       levels understate the band's ends, and a band 0 starting at 1.97 GHz failed at N = 8.
     - serious
     - The search extends the two counts to the window's ends by 4/16 and 5/16 of their span.
     - Logic bench case band0_starts_at_1g97.
   * - D-5
     - A refclk that stopped while ready froze ready and lock high.
     - serious
     - A watchdog on count_clk masks ready and lock when refclk stops.
     - Logic bench case refclk_stops_while_ready.
   * - D-6
     - The ring is fastest hot, so the range ends lie at ff and 125 °C (band 0) and at ss and
       -40 °C (band 7), not at the two cases that the plan named.
     - serious
     - The range was sized from all nine process and temperature cases.
     - The ring bench at -40, 25 and 125 °C at every corner.
   * - D-7
     - Every transistor loop bench held the reference low while the bias started, with the pump
       on. The latched detector (D-1) holds dn from the first feedback edge until a reference
       edge comes, so the pump sank its full current through the wait: at tt and N = 8 vctrl fell
       by 143 mV in 30 ns and the ring ran 12% slow, and the ten-cycle run ended short.
     - blocking (benches)
     - The benches start as the product does: cp_en is held low through kit inverters while the
       filter sits at its preset, and raised at the first reference edge (settling run) or before
       it (whole loop), or the detector is kept clear by a reference pulse after each feedback
       edge (ten-cycle run). The ten-cycle run fails when up or dn is high just before its first
       reference edge.
     - loop_cycles at N = 8 and 13 at tt, ss and ff (count_error 0, correction_ok 1 in all six),
       loop_settle at tt, ss and ff, and the loop bench at tt, all in CI.
   * - D-8
     - While cp_en is low the pump holds the up source's gate (vpa) at VDD. After cp_en rises the
       replica amplifier slews it into its 0.5 pF capacitor at about 10 mV/ns, so for 20 to 40 ns
       the pump sinks without sourcing (settled at 36 to 40 ns at tt and ss). The loop slips one
       cycle after release in every settling run, and the sequencer and the model assume a pump
       that acts at once.
     - serious
     - The pump keeps its bias chain and replica loop running while cp_en is low and cuts only
       its output branches: a pmos_sram header on the up source and an nmos_rvt footer on the
       down sink, each with a keeper on the node it opens, and always-on copies in the replica
       and the sink diode. With the bias settled, the first up and dn pulses after cp_en carry
       98.9 to 100.1% of their final current at tt, ss and ff. The whole-loop bench now raises
       cp_en 50 ps after the first reference edge, as the sequencer does, and the settling run's
       reference waits 45 ns for the bias, which starts from zero in the benches.
     - benches/cp/wake.py at tt, ss and ff, codes 8, 11 and 15 (design runs, note "Charge pump
       wake after cp_en") and its tests; the loop bench at tt in CI with the new release; the
       ten-cycle run still waits 40 ns because the bias starts from zero with the supply.
   * - D-9
     - At ss and 125 °C the filter leaks about 69 nA, 49 nA of it through the preset driver's
       pass gates, against the 13.3 µA pump current at code 11. The loop settles to a static
       phase offset of 21 ps (69 nA / 13.3 µA × 4 ns), just outside the 20 ps lock window, so the
       settling run at ss never locks.
     - serious
     - The ladder's foot is switched by an nmos_sram footer (2048 fins, Rbot trimmed by its
       on-resistance at ss), and in code 00 a 250 kΩ pair holds the open ladder near VDD/2, so
       every pass gate is reverse biased. At ss and 125 °C the driver draws at most 1.5 nA from
       vc1 over 0.25 to 0.5 V (57 nA before), and the levels move by at most 0.63 mV.
     - benches/cp/preset_leak.py at ss and tt (note "Preset driver leakage in code 00"), the spur
       bench's static phase offset (5.4 ps at ss, 21.2 ps before), and loop_settle at tt, ss and
       ff (locked at every corner).
   * - D-10
     - The ring inside the whole core runs 0.4 to 0.75% faster than the ring bench predicts at the
       same control voltage, with a gain of 5.7 to 6.4 against 5.47 GHz/V at tt, and the
       transistor loop corrects 10 to 30% faster a cycle than the model.
     - serious
     - The faster correction was mostly the pump's wake (D-8): with a pump that acts at once and
       cp_en raised after the first reference edge, the model and the transistors agree within
       5.5% at tt. The ring's offset in the core is absorbed by starting the model from the
       transistor state.
     - model_agreement in CI at tt (5.5%). ss and ff are long runs (``make loop``) and are
       listed in ``signoff/pending``.
   * - D-11
     - After each 15% step of input duty the corrector's first stage slewed its 1.5 pF Miller
       capacitor, verr moved at about 2.5 mV/ns, and the 50 and 65% phases were still moving
       after 64 ns at tt. The duties that the bench printed were not results.
     - serious
     - The Miller capacitor is 0.75 pF, and the dcc bench fails any phase whose last two 10 ns
       windows differ by more than 0.15%.
     - The dcc bench (long run): 49.997 to 50.58% at tt, 50.78 to 51.31% at ss and 49.78 to
       50.40% at ff, every phase judged settled, at both frequencies.
   * - D-12
     - At the end of the verr preset the OTA's second-stage source came on while stage1 still
       sat at VSS, so verr jumped from 0.41 to 0.59 V and clkout stopped for about 6 ns.
     - serious
     - The preset no longer switches the OTA supply, and a 4-fin NMOS holds stage1 at the
       mirror gate during the preset.
     - duty_preset in CI (50.02% at tt, 90 ns after the release) and the dcc bench's untrimmed
       and 35% phases.
   * - D-13
     - In the ten-seed mismatch run at tt, two seeds at 3.25 GHz settled at 59.2% and 75.6% with
       35% input after trims to codes 16 and 14, with verr near 0.39 and 0.32 V where 35% input
       needs about 0.51 V, while the same seeds gave 50.8% and 50.0% at 65% input. The other
       eight seeds gave 49.2 to 50.8%.
     - serious
     - The OTA's second-stage source was one 4-fin PMOS, and seeds 6 and 10 drew -32 and -38 mV
       on it, so it fell below the sink of the stage1 load. At the preset release stage1 then
       dragged verr through the Miller capacitor below the duty-alter window (0.19 V in seed 10),
       clkout stopped high for about 50 ns, and verr climbed back at 2.8 mV/ns. No false balance
       was involved. The second-stage source is now 8 unit PMOS at twice the tail current, the
       second-stage NMOS four 16-fin devices, the tail 4 unit PMOS, and the supply switch has 12
       fins (note "verr dragged out of the alter window at the preset release").
     - Short runs from each seed's trim code and the verr preset (benches/dcc/preset_check.py,
       tt, 3.25 GHz): seed 6 51.06 and 50.85%, seed 10 49.90 and 49.90% at 35 and 65% input.
       duty_preset 50.04%. The dcc_mismatch bench (long run) with the new OTA gave every seed
       49.57 to 51.24% after trim, seeds 6 and 10 included, but two 35% phases were still moving,
       so it printed no figure; the OTA's nulling resistor was then halved to shorten that tail
       (note "Slow loop tail at ss after the second-stage change") and the run has not been
       repeated. Listed in ``signoff/pending`` (duty_mismatch_low and duty_mismatch_high).
   * - D-14
     - With the OTA's second stage at twice the tail (D-13), the dcc bench at ss gave no figure:
       the 35% and 65% phases at 2.0 GHz and the untrimmed phase at 3.25 GHz still moved by
       0.157 to 0.284% over their last 10 ns. The higher second-stage gm moved the Miller zero
       from 5.4 to 9.4 ns at ss, past the detector's 7.1 ns RC, and the loop's tail grew from 24
       to 29 ns.
     - serious
     - The nulling resistor is 5 kOhm, so the zero sits near half the detector's time constant
       at every corner (note "Slow loop tail at ss after the second-stage change").
     - The dcc bench (long run): every phase settled at tt, ss and ff at both frequencies.
       duty_preset in CI (50.06% at tt). benches/dcc/ota_slew.py: source over sink 1.48 at the
       worst of seeds 1 to 20.
   * - D-15
     - At 3.25 GHz the trim loads code 15 at tt, ss and ff where code 16 leaves less error (tt
       50.46 to 50.58% against 50.04% untrimmed). The pass-mean rule resolves only the 2-code
       interval that both passes share, and the first trial of pass 1 decides on the stage1
       kick at the rise of cal, before any one-shot reset.
     - minor (inside the 1.5% row, misses the 1% stretch row at ss 3.25 GHz)
     - Mended in the logic by the nearest-code trim of DR-20 (half-step grid, a discarded first
       strobe); the landing on transistors at 3.25 GHz is recorded under DR-20.
     - The dcc bench's printed codes and the balance runs of note "Trim one code from the
       better code at 3.25 GHz". Listed in ``signoff/pending`` (trim_landing).
   * - D-16
     - The first jitter estimate at tt and 3.25 GHz gave 5.8 ps rms from the ring, V-to-I, bias,
       filter and pump alone, against 4 ps. The V-to-I's mirrors and the ring's starve devices
       set the frequency one for one, and with about 0.5 mW their noise reached every stage
       coherently (3.9 ps ring, 3.3 ps V-to-I, 1.9 ps bias through the V-to-I).
     - serious
     - The ring (apart from its tap buffer), the V-to-I and the bias carry four times their fins
       and capacitance and a quarter of their resistance, which keeps every node voltage
       (note "Ring current set by the jitter row"). Supply power in lock rose from 0.61 to
       1.70 mW at tt.
     - The noise bench and its jitter row at tt in CI, and every ring, loop and corrector row
       at its corners in the same run.
   * - D-17
     - The ring's impulse sensitivity from one-sign kicks overstated its white noise by 1.8
       times in variance, because the PWL corners of the kick sources are breakpoints that
       moved the edges by 28 fs rms even at zero charge.
     - serious (estimate)
     - Every kick plan runs with both signs and a kick's shift is half the difference, in the
       ring, the divider and detector, and the corrector path (notes "Ring impulse sensitivity
       and the seeded-noise check", "Kick breakpoints shift the edges after them").
     - ``make noise-check``: period jitter of the ring with seeded cyclostationary noise
       currents 256.7 fs (sampling spread 12.9 fs) against 265.7 fs from the paired kicks. The
       noise bench prints the breakpoint shift that the pair removes.
   * - D-18
     - With the four-times ring the whole-loop decks, which start with two stage nodes low,
       ran the ring in its three-edge mode for 0.9 ns at ff, and two ten-cycle runs at ff gave
       no figure.
     - serious
     - The decks start the ring with one edge in flight (note "Ring start mode in the
       whole-loop decks").
     - lock_count, lock_correction and power at ff in CI, and every loop bench run.
   * - D-19
     - The settling run at ff stopped with 'Timestep too small' at 1, 2 and 3 ps, on the kit
       inverters that the behavioural divider drives.
     - serious
     - A run that stops so is repeated at 1.5 ps and then 2.5 ps (note "Settling run step at
       ff").
     - lock_settle at ff in CI.

Findings of the review of the corner work
-----------------------------------------

The built design was read again at the end of its corner work, and the findings below
(DR-20 to DR-33) were checked against the files before they were folded into the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-20
     - Each trim pass tried only even DAC codes and the load was c1 + c2 + 1, so a part whose
       passes agree could load only an odd code (a part balanced at 16.0 loaded 15 or 17). The
       first trial of pass 1 integrated from the rise of cal with stage1 never reset.
     - serious
     - The passes stay 4-bit, but trim_half adds half a DAC step during trim, so pass 1 tries
       2c + 0.5 and pass 2 tries 2c - 0.5. The load is c1 + c2, plus one when pass 1's
       balance lies above 0.5, saturated at 0 and 31 with no wrap. One discarded strobe resets
       stage1 before the first decision of pass 1. The end rule of DR-18 compares at DAC 0
       and 31.5 (note "Trim loading one code off a balanced part").
     - Logic bench sweeps that put the comparator balance on every code (31 down to 0) and
       every half code (0.5 to 30.5), each loading within half a code (47 cases, 0 failures);
       tests/test_trim.py and tests/logic/dcc_trim_tb.sv (1,932 cases) on revel/trim.py and
       rtl/dcc_trim.sv. A balance exactly on code 0 ends in fail on its end compare, which is
       a tie. On transistors, with the 5 ns detectors and the 99-cycle trim, the dcc bench
       loaded code 16 with pass 1 code 7 at tt at 2.0 and 3.25 GHz (long runs, 49.83 to 49.92%
       and 49.82 to 49.90% after trim, where the old rule loaded 15 at 3.25 GHz). With the
       2 ns detectors of the 45-cycle trim (DR-23, DR-33) the design runs loaded 15 at tt, where
       16 is the better code, 16 or 15 at ss 3.25 GHz by the trim's start, and 15 at ff,
       because the detector ripple does not average out over the shorter integration (note
       "Detector ripple in the short trim window"). The better code at every corner is listed in
       ``signoff/pending`` (trim_landing).
   * - DR-21
     - Lock accepts about 0.5% of steady frequency error and nothing limits relocks, so with
       N = 13 and an override band whose top lies 0.3% under 3.25 GHz the sequencer relocks
       forever with fail low.
     - serious
     - The band search counts an override band at the low and high preset levels and fails
       when its window does not hold the target. The sequencer counts the losses of lock it
       serves on the same band, and the third goes to fail with its own flag (LOCK_LOSS
       register, bit 2). Only a write of N or of the band override clears the count (note
       "Override band just short of the target never failed").
     - Logic bench cases override_band_short_fails (0.3% short: fails in the search, ready
       low), override_band_outside_fails_search, lock_loss_limit (a band moving 1% short at
       each ready: three ready pulses, then fail until a write of the override) and
       n_and_override_written_in_turn (six pairs of writes, each locks). 62 cases, 0 failures
       (``signoff sim … logic reset``, model).
   * - DR-22
     - A write of N on the trim's last cycle is lost, because the restart request is read only
       in the trim state. Ready returns at the new N in the band searched for the old one.
     - serious
     - On the trim's last cycle a write of that cycle or a pending one goes to the band
       search, and restart_pending is cleared whenever the search start is the next state
       (note "Write of N lost on the trim's last cycle").
     - Logic bench cases write_n_at_trim_done_minus4 to _plus4: N written on each cycle from
       four before to four after the trim's last cycle starts a new band search within two
       cycles of the write or of that cycle, ready returns at the new N with no restart
       pending, and a re-trim afterwards runs no search (``signoff sim … logic reset``,
       model). On a copy with the RTL before the fix the offset 0 case failed (verr preset
       entered, search 8 cycles later through a loss of lock).
   * - DR-23
     - The logic bench's comparator answered from the code alone, so a trim that strobes one
       cycle after the code change passed, and ties on even codes passed only through a
       one-code tolerance.
     - serious
     - The bench's comparator follows the detectors' settling, the OTA's one-shot reset and the
       first-trial kick measured on transistors. With the 5 ns detectors five cycles left six
       loads one code off in the offset cases, and TRIM_SETTLE_CYCLES went to 10 (99 cycles).
       The detectors now settle with about 2 ns (20 fF) and the one-shot holds stage1 about
       8 ns at tt (120 kOhm), so TRIM_SETTLE_CYCLES is 4 and a trim takes 45 cycles. The sweep
       of benches/logic/trim_timing.py leaves wrong loads only where a pass's balance lies
       exactly on its threshold (0.05 code with the ss time constants), note "Trim trials
       shorter than the detectors' settling".
     - The same sweeps and offset cases, and the planted patch tests/faults/trim_early_strobe.patch
       (a [[fault]] of the configuration), which the logic bench catches (39 of 47 cases fail
       on the patched copy).
   * - DR-24
     - The count window opens 8 reference cycles (32 ns) after a preset change, while the
       preset driver needs 37 ns at ss and 43.3 ns slow and cold.
     - minor
     - The search waits COUNT_SETTLE_CYCLES = 20 before it takes the start count, which with
       the one-cycle register to the core and the three-cycle-old count opens the window 16
       cycles (64 ns) after the change. The logic bench's preset time constant is preset.tau_s
       of the parameter file, fitted by benches/cp/preset.py (5.48 ns tt, 8.13 ns ss, 3.25 ns
       ff, schematic) and written by the model bench (note "Count window opened 8 cycles after
       a change").
     - Logic bench case count_window_after_change at ss, N = 13: 15.70 to 15.93 cycles after
       each change (``signoff sim … logic reset``, model), against 7.70 to 7.93 on a copy with
       the RTL before the fix, and the every_n cases at ss. Cold start from the model's
       parameter files (``benches/logic/cold_start.py``) 2.759 us tt, 2.759 us ss and
       2.247 us ff, against 4 us (2.599, 2.087 and 2.087 us before).
   * - DR-25
     - The ring current passed single-instance mirrors in the V-to-I and the ring's starve
       devices, so 15 mV per device moved the frequency by 10 to 19% sigma. The constant-gm
       bias closed its loop across 57 mV with single 4-fin devices.
     - serious
     - The V-to-I's mirrors (24 units of 2 fins), the ring's starve devices (11 units of 6
       fins) and the bias loop devices (8 and 16 units) are repeated instances. The bias ratio
       is 32:1 and its loop closes across 115 mV at tt (153 mV ss, 90 mV ff). The bias starts
       within 4.5 ns at tt (6.1 ss, 2.8 ff). The ring was sized so that each end keeps 5% plus
       three measured sigmas (notes "Constant-gm bias loop and start-up", "Ring range under mismatch").
     - The ring_mismatch bench (ten seeds, delvtrand on bias, V-to-I and ring) with its two
       rows of the configuration: band 7's high end at ss and -40 °C, worst seed 3.858 GHz
       (sigma of ln f 5.26%), band 0's low end at ff and 125 °C, worst seed 1.732 GHz
       (5.29%). range_low, range_high and band_overlap at every corner and temperature. The
       sigma of the whole ring stays near 5.3%, above the few percent the plan aimed at,
       because the shared diodes and the near-threshold bias keep it up; the range is sized
       for it.
   * - DR-26
     - detect_a - detect_b moved 6.8 mV a code at tt, 7.7 at ff and 3.3 at ss, because the
       detector stack ran out of headroom at 0.665 V.
     - serious
     - The detectors take their current from a VDD-over-R reference (0.55 VDD over 77 kOhm,
       closed on the replica's drain), R5 is 100 kOhm with 20 fF (about 2 ns at tt, 2.9 ns at
       ss, first 50 fF), R4 20 kOhm,
       and the steering and dump switches have 4 fins (note "Detector current reference").
     - Operating points (benches/dcc/model_figures.py): 4.80, 4.12, 5.41 and 4.76 mV a code
       at tt, ss, ff and ss -40 °C; the sources keep 55 mV of margin at code 31 at ss. The
       steering switch, driven fully on, sits in its linear region with a 28 to 36 mV drop.
       The dcc bench prints detector_slope_mv_per_code at every corner. The dcc bench's trials gave 4.42 and 3.61 mV a code at tt (2.0 and 3.25 GHz) and
       3.40 at ss (3.25 GHz), and ss 3.25 GHz held 50.54 to 50.61% after trim against 51.23 to
       51.31% with the earlier detectors. With 20 fF the operating points at ss with the top
       code and 30 mV of ripple keep every stack device in saturation, the OTA pair with the
       least margin (27 mV, note "Detector outputs too low for the OTA pair").
   * - DR-27
     - The comparator's input pair was two single devices, about 1.7 codes sigma at ss, and the
       trim wrote that offset into the code.
     - serious
     - The comparator's inputs are exchanged while swap is high and the trim reads the
       decision inverted in pass 2, so the offset enters the two passes with opposite signs
       and cancels in the load (note "Comparator input exchange").
     - benches/comparator/offset.py at ss (1,082 CPU s): with +30 and -30 mV of delvtrand on
       the input pair the trip point moves by +57.7 and -57.4 mV in the two swap states,
       leaving 0.15 mV in the mean, against a fifth of a code (0.82 mV). The whole-trim case on transistors at ss with +-2 sigma on the pair alone has not been run; listed in ``signoff/pending`` (comparator_offset_trim_case).
   * - DR-28
     - No netlist set ASEJ, ADEJ, PSEJ or PDEJ, and the ASAP7 cards use bulkmod = 1, so every
       drain lacked its junction capacitance.
     - serious
     - tools/netlist.py gives every transistor its junction areas and perimeters from its fin
       and finger counts (revel/junction.py: 27 nm fin pitch, 54 nm gate pitch, 20 nm gate,
       25 nm end extension, three fins a finger by default as in the kit's cells). Hand-written
       bench devices carry them too.
     - tests/test_junction.py checks the areas against hand values for 1, 2 and 8 fins in one,
       two and three fingers, fails on a garbled device line, and checks every committed deck.
       Every figure of the present README comes from netlists with junctions. The junction
       fields raised the charge that the detector and pump leave with both inputs in phase from
       about -0.10 to -0.27 fC, and the loop settled outside its 20 ps window at tt. A follower
       of vctrl now drives the pump's dump node and inverters drive upb and dnb, which holds it
       between +0.01 and +0.10 fC over vctrl 0.25 to 0.45 V at every corner
       (benches/pfd/inphase.py, note "Static phase offset after the junction change"). In the
       CI run on fa06732 the pfd bench gave +0.030, +0.062 and +0.018 fC at tt, ss and ff, the
       tt whole loop locked at 174.4 ns (17.6 ps worst) and the settling runs locked at every
       corner (17.3 to 18.2 ps worst).
   * - DR-29
     - The whole transistor loop starts 4 mV under the ring run's lock voltage, and the settling
       run 40 mV under it, so acquisition from the product's own preset level (about 5% of
       frequency away at tt, N = 13) is never simulated on transistors.
     - serious
     - The loop benches start from ``product_state()`` (benches/loop/loop.py): the band the
       search keeps, its pump code, and the release level that the search's quarter rule picks
       from the preset driver's levels at the corner. The settling run holds that level through
       the driver until one reference edge turns the driver off and raises cp_en, as the
       sequencer does. The whole transistor loop from the same start is ``make loop``. The CI
       loop bench starts halfway from the lock voltage to the release level (4.5% of frequency
       at tt) with a 200 ps lead, runs at every corner, and the agreement also compares the peak
       and the recovery to half of it, which a frequency step without a zero crossing still has.
     - lock_settle at every corner and lock_typical and model_agreement at tt, ss and ff in CI;
       the product-start run at tt by ``make loop`` (doc/notes/loop-product-start.md). In the
       CI run on 4114caa the settling run locked at 326.6, 492.1 and 192.5 ns (tt, ss, ff), the
       tt loop at 299.0 ns from 4.5% slow, and model and transistors agreed within 3.8, 9.6 and
       8.8%. ``make loop`` at tt on c24a21a locked at 343.8 ns from 9.2% slow with 5.0%
       agreement.
   * - DR-30
     - loop_cycles applied only a lagging error and skipped cycles under 100 ps, so only the up
       path was judged and a pump whose sink never conducts would have passed lock_correction.
     - serious
     - The first five of the ten cycles lag by 0.25 ns as before. The run then pauses, predicts
       the next feedback edge from the ring's last three periods and moves the reference 0.25 ns
       after it, so the last five lead. correction_ok is 1 only when at least two lagging and two
       leading cycles carry 50 ps of error or more and each of them moves the charge-weighted
       filter voltage against its error (note "Ten reference cycles on transistors").
     - lock_correction at N = 8 and 13 at every corner, and its tests in
       tests/test_loop_cycles.py (a wrong sign on either side alone, too few cycles of one sign,
       a sink that takes no charge, missing or garbled input). The planted patch
       tests/faults/cp_sink_open.patch ties the gates of the sixteen sink units to VSS and is a
       ``[[fault]]`` on spec:lock_correction. In design runs on the schematics
       (``signoff sim … loop_cycles --corner C -j 2``) the patched copy gave correction_ok 0 at
       tt, ss and ff and N = 13 and 8, every judged leading cycle moving the wrong way (5 to 7 a
       run) and every lagging one the right way, and the design as drawn gave correction_ok 1 in
       all six runs with no judged cycle wrong (3 to 5 lagging and 5 or 6 leading cycles judged).
   * - DR-31
     - The spur bench starts at band 6 with its filter typed into the script, while the search
       keeps band 5 at tt and band 3 at ff.
     - minor
     - The bench takes band and pump code at N = 13 from the band search on the ring and the
       cp_code table (``start_state`` of the loop bench), and R1, C1 and C2 from the
       loop_filter netlist at the corner's rfactor and cfactor.
     - reference_spur at every corner. Design runs on the schematic (``signoff sim … spur
       --corner C``): band 5, code 11, -79.2 dBc at tt, band 6, code 11, -80.8 dBc at ss and
       band 3, code 14, -79.3 dBc at ff. spur_mismatch at tt (``signoff sim … spur_mismatch``,
       ten seeds on the drawn view, band 5): -73.4 dBc.
   * - DR-32
     - Records contradicted their runs (the dcc_cpu_budget row, the ten-cycle note, the README's
       bandwidth, three cold-start figures), and the corrector deck drove cmp_clk, cal, swap and
       the trim bits straight from ideal bridges.
     - minor
     - Every control bit of the dcc and dcc_preset decks (cmp_clk, cal, swap, trim0 to trim4,
       trim_half, verr_preset, en) now reaches the corrector through a kit inverter
       (INVx2_ASAP7_75t_R), as in the loop bench. The dcc_cpu_budget row is gone, every bench
       being inside its share. The ten-cycle note gives the first cycle's change as the bench
       printed it, every cold-start figure in the notes names the run that printed it, and the
       README's results table gives the figures of the CI run on 4114caa, each with its run.
     - The dcc and dcc_preset benches in CI use the kit-inverter controls. Every CI figure of the
       README's results table was compared with what the CI run on 4114caa printed, and the
       ten-cycle and cold-start figures of doc/notes/loop-cycles.md, logic-design.md and
       model-loop.md with the runs they name.
   * - DR-33
     - The corrector's rows, its mismatch run and the agreement at ss and ff were measured only
       in long runs outside CI.
     - serious
     - The CI budget of the plan (eight cores, 90 minutes, 640 CPU minutes, no run above 55,
       a share for each bench) is printed by CI beside each bench's CPU cost, with the core
       count and the wall time. The dcc bench runs from a plain deck (benches/dcc/dcc.sp), with
       phases cut to their measured settling, and the mismatch bench runs its four seeds side by
       side as separate ngspice processes.
     - The dcc bench runs in CI at tt, ss and ff and at 2.0 and 3.25 GHz with the 45-cycle trim
       (DR-23), and dcc_mismatch runs its four seeds side by side at tt. In the CI run on
       fa06732 every dcc run met duty_low, duty_high and duty_settle (50.043 to 51.050% after
       trim, settle_ns 12.8 to 18.6 ns), at 1,839 to 2,279 CPU s a run against 1,800, and the
       four mismatch seeds held 49.166 to 50.674% after trim (6,980 CPU s against 6,000), but
       that bench gave no figure, because it failed the whole run when one seed's untrimmed
       phase was still moving. It now judges the duty after trim on the phases after the trim
       alone, and its run on 2fff091 met both mismatch rows (49.166 and 50.674%, 5,273 CPU s
       for the four seeds, ``signoff sim … dcc_mismatch --corner tt``). In the CI run on 4114caa
       every bench and run was inside its share and cap (232.3 CPU minutes, 38 min 0 s of wall
       time on eight cores), and the agreement at ss and ff is measured there (DR-29).

Findings of the review of the corrector work
--------------------------------------------

The corrector work was read again after it was signed off in CI at every corner (DR-34 to
DR-40). DR-35, DR-36 and DR-39 are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-34
     - duty_settle was read from the release of the verr preset after the trim, so the trim and
       the preset lay outside the 300 ns from enable, and the deck held en high from t = 0 with
       a six-cycle preset against the sequencer's ten.
     - serious
     - The deck drives en as the sequencer drives dcc_en and presets verr for
       VERR_PRESET_CYCLES, read from rtl/revel_pkg.sv. settle_ns runs from the rise of en, and
       the time from the preset's release is printed under its own name.
     - duty_settle at tt, ss and ff and at both output frequencies in CI (239.5 to 243.0 ns in
       the CI run on 2b3bc31, 11.5 to 14.9 ns of it after the preset's release), and a test on
       a synthetic waveform in which the two times differ (note "Corrector settling judged from
       enable").
   * - DR-35
     - The trim loads a code off its own passes' balance, because stage1 integrates over a
       window that is not whole trim-clock cycles while the detectors ripple at the trim clock.
     - serious
     - Open.
     - Listed in ``signoff/pending`` (trim_landing, comparator_offset_trim_case).
   * - DR-36
     - One of four mismatch seeds settles untrimmed 3.8 sigma out of the operating-point
       estimate.
     - serious
     - Open. The cause on that seed and a 20-seed untrimmed sigma are still to be found.
     - Listed in ``signoff/pending`` (dr36_far_seed, trim_range_fail).
   * - DR-37
     - The repeated unit devices put about 860 transistors into the core, 2.2 times its
       distinct devices, and doubled the CPU of every nominal run.
     - serious (cost)
     - tools/netlist.py writes a merged view, which signoff simulates (parallel identical units
       joined into one device of nf units with the junction fields summed), and a drawn view,
       from which the mismatch benches draw one delvtrand for each unit (revel/views.py).
     - tests/test_views.py (units join, devices that differ stay apart, a garbled line fails,
       the drawn substitution), and the two views side by side on the ring and dcc_preset
       benches at tt (equal figures, 2.3 and 1.7 times less CPU, note "Merged and drawn netlist
       views"). The CPU table that CI prints.
   * - DR-38
     - The README said the last whole CI run failed and was not repeated while the landing's CI
       passed, the configuration said the tt whole loop runs to its end outside the lock
       window, and pending rows cited an older commit's CPU.
     - minor
     - The configuration's comments carry no run figures. The README and ``signoff/pending``
       name the CI run that printed each figure.
     - The README's results and CI cost, and the datasheet once ``make datasheet`` is built.
   * - DR-39
     - A part whose passes end on an end code takes twelve compares, and with the ten-cycle
       preset it overruns 300 ns from enable.
     - serious
     - Open.
     - Listed in ``signoff/pending`` (dr39_end_code_settle).
   * - DR-40
     - The CI shares were below the measured costs, and the same commit's CI took 45 minutes on
       one machine and 98 on another.
     - serious (cost)
     - The wall time on eight cores (75 minutes) is the binding figure, with at most 450 CPU
       minutes as CI prints them, no run above 30 but the mismatch seeds side by side, and a
       share for each bench (tools/cpu_table.py).
     - The CPU table and wall time that CI prints, with each bench's share beside it. The CI
       run on 2b3bc31 (clean clone, empty HOME, eight cores) took 25 min 30 s and 226.0 CPU
       minutes, with every bench inside its share and every run inside its cap (dcc 11.5 to
       15.5 CPU minutes a run, dcc_mismatch 69.9 for its four seeds on the drawn view). A bench
       over its share is to be listed in ``signoff/pending`` with its figure. The CI run on
       5aa8cc2, with the noise bench added, took 41 min 44 s and 255.3 CPU minutes, the noise
       bench 8.5 against its 20 and every run inside its cap.

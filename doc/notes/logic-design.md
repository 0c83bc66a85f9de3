# Control logic

The control logic is synthesisable SystemVerilog under rtl/, one module a file, with revel_ctrl as its top. Everything runs on refclk (250 MHz) except two free-running counters, one on count_clk (the ring divided by two) and one on fbclk. Their Gray-coded values are read into the refclk domain through two-stage synchronisers, so a count can be taken at any time without stopping them. A watchdog on count_clk flags a reference clock that has stopped. Each clock domain has its own reset synchroniser, which asserts with rst_n and releases on the second edge of its own clock.

| Module | Function |
|---|---|
| revel_ctrl | Top, clock-domain crossings, status outputs |
| sequencer | Start-up and run sequence, time-outs, restarts |
| band_search | Binary band search, end counts and neighbour checks |
| lock_detect | Running fbclk minus refclk count difference |
| dcc_trim | Two-pass SAR trim of the detector balance |
| reg_block | Registers and the 48-entry cp_code table |
| gray_counter, gray_sync, reset_sync, refclk_watchdog | Clock-domain helpers |
| revel_pkg | Constants, preset codes, register addresses |

The reset values of the cp_code table come from rtl/cp_table_pkg.sv, which the model generates.

## Sequence

| State | Core controls | Leaves when |
|---|---|---|
| Bias wait | pre middle, pump off, verr preset | 25 cycles (100 ns) |
| Band search | pre from the search, pump off | search done, or fail, or 1040 cycles |
| Preset | pre at the release level | 12 cycles (48 ns) |
| Lock | pre off, pump on | lock, or fail after 512 cycles |
| Trim | corrector on, dcc_cal from the trim | trim done, or fail after its time-out |
| verr preset | verr preset, corrector on | 10 cycles |
| Corrector settle | corrector on | 75 cycles (300 ns) |
| Run | ready | loss of lock, a write of N or of the band override, a re-trim request |

A loss of lock, a write of N or a write of the band override drops ready and goes back to the band search. A write is served in every state. The trim has no abort input, so a write that arrives during the trim is held in restart_pending and served on the trim's last cycle (the cycle on which trim_done is seen), together with a write on that very cycle. The request is cleared when it is served. A write during the bias wait needs no restart, because the search reads N when it starts. A re-trim request from the registers is served from the run state. In the fail state the pump is off and vctrl is held at the middle preset. A write of N or of the band override leaves it, and so does a reset.

With the band override enabled the binary search and the neighbour walk are skipped, but the override band's ends are counted as in the search (steps 2 and 3 below). The search fails when the band's window does not hold the target, and otherwise the loop is released from the preset level nearest the target in that band.

Repeated losses of lock are bounded. Lock accepts a steady error of about 0.5%, so a band that ends just short of the target can lock, drift, lose lock and be found again without end. The sequencer counts the losses of lock that it serves (at the trim's last cycle, in the verr preset, the corrector settling and the run state) while the band at the core stays the same. A loss on another band starts the count again at one. The third loss on the same N and band (LOCK_LOSS_LIMIT) goes to the fail state with its own flag instead of to the search. Only a write of N or of the band override clears the count, and a loss served together with a write is not counted. A count cleared by a hold of lock would never trip, because lock can hold for microseconds before each loss. Writes are not counted either, so a host may write N and then the override as often as it likes.

## Band search

Each measurement sets the band and preset level, waits COUNT_SETTLE_CYCLES = 20 cycles, takes the start count and counts count_clk over 32 reference cycles, so a count takes 52 cycles. pre and band reach the core one cycle after the search sets them, and the start count is three cycles old when it is taken (two synchroniser stages and the Gray-to-binary register). The window therefore opens 16 cycles (64 ns) after the change at the core. The driver settles within 5 mV in 43.3 ns at the crossing of slow process, -40 °C, 0.665 V and slow passives (benches/crossings/run.py, schematic), and the earlier 12 cycles opened the window after 32 ns (note "Count window opened 8 cycles after a change"). At the target the window holds 16N counts, so one count is 0.5% to 0.8%. The 10-bit counter holds a window of a 16 GHz ring.

1. Three binary steps at the middle preset keep a trial bit while the band counts below 16N.
2. The chosen band is counted at the low and the high preset.
3. If the target lies at least 3% inside the band's window, the band is kept.
4. Otherwise the neighbour on the target's side is counted the same way, unless it does not exist or was already counted. The walk goes on while the target is not 3% inside.
5. The band with the larger end margin is kept. Fail is asserted only when no counted band's window holds the target.

The preset levels lie inside the 0.2 V to VDD - 0.2 V control window (0.245 V and 0.441 V at tt). The counts at the low and high presets are therefore extended by 4/16 and 5/16 of their difference to estimate the window's ends, which matches the preset levels at tt. In control voltage the fractions are 0.15 and 0.31 at ss and 0.29 and 0.33 at ff, so the low end is overestimated by about 0.1 of the span at ss and underestimated by about 0.04 at ff. See logic-preset-window.md.

The loop is released from the preset level nearest the target within the chosen band.

## Lock detector

A refclk counter and the synchronised fbclk count both run free and are never cleared, and their difference is watched every cycle. Lock is asserted once the difference has stayed within a spread of one count for 128 cycles (four 32-cycle windows) and the means of the first and the last window agree within half a count. The second condition rejects any steady error above 0.5%, which the spread alone lets through up to 1.56% (see logic-lock-drift.md). While locked, lock drops as soon as the difference moves by two from its value at lock, so a loop that runs 1.5% slow drops lock within about 130 cycles.

## Duty trim

dcc_trim runs two 4-bit SAR passes on the trim DAC, the second with dcc_swap = 1. While the trim runs, trim_half adds half a DAC step, so that every decision threshold lies half a code from the loadable codes, and pass 2 tries codes one below pass 1's. Both passes start at pass code 8.

| Compare | trim | trim_half | DAC value |
|---|---|---|---|
| Discarded strobe, start of pass 1 | 16 | 1 | 16.5 |
| Pass 1, pass code c | 2c | 1 | 2c + 0.5 |
| Pass 2, pass code c | 2c - 1 | 1 | 2c - 0.5 |
| Pass 1 ended on code 0 | 0 | 1 | 0.5 |
| End compare, pass ended on code 15 | 31 | 1 | 31.5 |
| End compare, pass ended on code 0 | 0 | 0 | 0 |

For each compare the module sets the DAC, waits TRIM_SETTLE_CYCLES (revel_pkg), raises cmp_clk for one cycle and samples cmp_out at the edge that lowers it. The first strobe of pass 1 is discarded. It only fires the OTA's one-shot, so that stage1 is reset before the first decision instead of carrying the kick from the rise of cal. The comparator's inputs are exchanged while dcc_swap is high, so the module reads cmp_out inverted in pass 2. In pass 1, cmp_out = 1 asks for a higher code and keeps the trial bit.

Pass 1 counts its thresholds 0.5, 2.5 to 30.5 that lie under its balance b1, with the SAR giving the fifteen from 2.5 and one more compare the threshold at 0.5. Pass 2 counts its thresholds 1.5 to 29.5 under b2. The sum of the two counts is loaded, which is 0 to 31 without any wrap, and trim_half goes low with the load. dcc_cal is high from start until the load, and done stays high until the next start.

With b the detector balance, d the trim clock's duty error and o the comparator's offset (all in DAC codes), pass 1 settles at b1 = b + d + o and pass 2 at b2 = b - d - o, so the mean of the two holds b alone:
- When b1 = b2 the two grids interleave into every half code from 0.5 to 30.5, and the load is b rounded to the nearest code.
- For any d + o the load is one of the two codes around b. A balance on a code loads that code, because b1 and b2 then lie symmetrically about it and together count exactly b thresholds. A balance on a half code loads one of its neighbours.
- The two passes only place b within a 2-code interval when d + o is unknown, and the load is its centre. Where d + o is near half a code (mod 1), the loads keep one parity and can lie up to one code from b.

A pass that ends on code 15 compares once more at DAC 31.5, which is the DAC's reach during trim and the last balance that rounds to code 31. A pass that ends on code 0 (pass 1 after its threshold at 0.5) compares once more at DAC 0. fail is asserted only when a pass's balance lies beyond these ends, and the code is still loaded. The DAC cannot reach -0.5, so at the bottom a pass's balance between -0.5 and 0 fails although code 0 would hold it within half a code, and a balance exactly on code 0 is a tie of the end compare.

A trim in the middle of the range takes nine compares (the discarded strobe and two passes of four), each of TRIM_SETTLE_CYCLES + 1 cycles, so 45 cycles (180 ns) with TRIM_SETTLE_CYCLES = 4. The ends add up to three compares (60 cycles). The sequencer's time-out is 14 (TRIM_SETTLE_CYCLES + 1) + 16 cycles. TRIM_SETTLE_CYCLES is set by the detectors' settling after the one-shot (note "Trim trials shorter than the detectors' settling").

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | DIV_N | read, write | [3:0] N, 8 to 13 (reset 13). Any other value is refused and sets STATUS[3] |
| 0x1 | BAND_OVERRIDE | read, write | [3] enable, [2:0] band |
| 0x2 | COMMAND | write | [0] re-trim request |
| 0x3 | STATUS | read | [0] ready, [1] lock, [2] fail, [3] N refused, [4] band search failed, [5] lock time-out, [6] trim failed, [7] refclk lost |
| 0x4 | STATE | read | [6:3] sequencer state, [2:0] band |
| 0x5 | TRIM | read | [4:0] trim code |
| 0x6 | CP_INDEX | read, write | [5:0] table index, (N - 8) * 8 + band |
| 0x7 | CP_DATA | read, write | [3:0] table entry at CP_INDEX (indices from 48 read 0 and ignore writes) |
| 0x8 | LOCK_LOSS | read | [1:0] losses of lock counted on the running N and band, [2] fail after the third loss |

The N refused flag is cleared by the next valid write of N. The failure flags are cleared by the next restart. fail with none of STATUS[4] to STATUS[7] set is a fail after repeated losses of lock, which LOCK_LOSS[2] flags. The loss count is cleared by a write of N or of the band override. cp_code follows the table entry of the running N and band.

## Missing clocks

A stopped refclk freezes every refclk register. The watchdog counts count_clk cycles between toggles of a refclk flip-flop and sets its flag after 64 of them. The flag drives fail directly and masks ready and lock. Once refclk has run since reset the flag is sticky until reset, because the reference domain is frozen in the state it had. When reset is released with no refclk, the reference domain stays in reset until refclk runs, so the flag clears with the first toggle and the PLL starts from reset (note "refclk flag held after a late reference"). The ring keeps running after a loss of refclk because its control voltage is held by the filter or the preset driver. A missing fbclk ends in the lock time-out. If the ring itself stops, the band search counts zero, ends at band 7 and fails.

## Testbenches

| Bench | What it runs |
|---|---|
| logic (benches/logic/run.py) | cocotb cases of revel_ctrl in Icarus around the sampled loop model, printing failures |
| reset (benches/logic/reset.py) | Icarus test that counts outputs ever unknown during and after reset and compares the table's reset values with rtl/cp_table_pkg.sv |
| benches/logic/cold_start.py | Reset release to ready at every N for one parameter file, printing cold_start_us |
| tests/logic/ | pytest: the trim against the nearest-code rule and the DAC's reach, with clock errors, offsets, strobe timing and a wrong first decision, the bench's helpers, and a reset test of a register left without reset |

The plant is a behavioural ring in the bench's own Verilog, whose half period is set once a reference cycle from Python. count_clk and fbclk are divided from it, so both counters see the same ring. With the pump on, the model's SampledLoop advances one period at each falling refclk edge. With the pump off, vctrl follows the preset driver or holds, and the ring runs at the model's ring_frequency. The preset driver's time constant is preset.tau_s of the parameter file. benches/cp/preset.py fits it to each of its three steps on the filter (an exponential with a free end value, from half the step to the end of the 40 ns hold) and gives the largest, and the model bench carries it into the file. A parameter file without it fails the plant. The model's pump tables keep their end currents outside the window, so the plant ends the source current 2 mV above the window and the sink current 2 mV below it, as the pump runs out of headroom there. Without this no band could ever be too short. The trim comparator follows the corrector in time. The detector difference moves to each new DAC value (trim plus half a step with trim_half) with a 2 ns time constant, and its balance is the detector balance plus or minus the trim clock's duty error (the sign follows dcc_swap). stage1 integrates the difference at 7.9 mV/ns a code and is held at ±0.19 V. The one-shot holds it at the mirror gate for 8 ns after each strobe falls, and the first decision after the rise of cal carries the kick (75 mV down within 6 ns, recovering at 3.5 mV/ns). The comparator decides at the rising strobe, with its inputs exchanged while dcc_swap is high and its offset in volts.

Icarus has no array parameters, so its builds use a copy of cp_table_pkg with the table as one 192-bit vector, selected by CP_TABLE_FLAT in reg_block.sv. The copy is made from what Yosys (slang) reads in rtl/cp_table_pkg.sv, and the reset test checks the result against the model's own reader of the same file.

cocotb rewrites the asserts of every imported module by default, which made the scipy import take about 6 s in the simulator. The runners limit the rewrite to the case module.

## Results

These figures come from the RTL in Icarus around the sampled loop model, with the model's parameter files of the final ring and pump (tests/cases/params_tt.json, params_ss.json and params_ff.json, with preset.tau_s from benches/cp/preset.py), the rtl/cp_table_pkg.sv generated from params_tt.json, TRIM_SETTLE_CYCLES = 4, COUNT_SETTLE_CYCLES = 20 and PRESET_SETTLE_CYCLES = 12.

| Figure | Value | Run |
|---|---|---|
| Logic bench | 62 cases, no failure, 45.9 CPU s | `signoff sim signoff/revel_duty.toml logic reset --out build/logic-run` |
| Logic bench with tests/faults/band_search_direction.patch | 40 of 62 cases fail (band searches of 9 to 19 counts among them), 57.1 CPU s | `python3 benches/logic/run.py` on a patched copy of the tree |
| Logic bench with tests/faults/trim_early_strobe.patch | 51 of 62 cases fail (trim fail), 48.9 CPU s | `python3 benches/logic/run.py` on a patched copy of the tree |
| Reset test | no unknown output, all 48 table entries equal to rtl/cp_table_pkg.sv, 1.1 CPU s | `signoff sim signoff/revel_duty.toml logic reset --out build/logic-run` |
| Cold start, worst over N = 8 to 13 | 2.759 us (tt), 2.759 us (ss), 2.247 us (ff) | `benches/logic/cold_start.py --params tests/cases/params_CORNER.json`, about 4 CPU s each |
| Trim | 45 cycles (180 ns) in the middle of the range, 60 cycles at most | dcc_trim, nine to twelve compares of 5 cycles |
| Band search | 5 counts in every case with the model's parameters, 7 where a neighbour is checked | logic bench |
| Count window | opens 15.70 to 15.93 cycles after a change at the core, 32 cycles long | logic bench, count_window_after_change (ss) |
| Loss of lock after the band shift | 83 cycles | logic bench, band_shift_after_lock |
| Synthesis | 532 flip-flops, 3476 generic cells, no warning from slang (ABC notes a combinational network) | `yosys -p "read_slang rtl/*.sv; synth -top revel_ctrl; stat"` |

The cold start follows from fixed cycle counts where the loop settles within its first lock attempt: 25 cycles of bias wait, five counts of 52 cycles, 12 cycles of preset, 128 cycles of lock detection, the trim (45 cycles), 10 cycles of verr preset and 75 cycles of corrector settling, 555 cycles (2.22 us) in all. A neighbour check adds 104 cycles and a second lock attempt 128. The CI run of the model bench measures the parameters on the schematics at each corner instead of taking the committed files, so its figures differ from these. The OpenROAD flow has not been run on the logic.

## Cases of the logic bench

| Case | Pass condition |
|---|---|
| every_n_{tt,ss,ff}_{8..13} | Ready within 4 us, lock, no fail, a band whose window holds N x 250 MHz, the table's cp_code, the trim code nearest the balance (either neighbour of a half code, either of the two codes around any other balance), ring within 0.1% of N x 250 MHz. Where no band holds the target at that corner, fail instead |
| trim_offset_{minus5,zero,plus5}_ties_{up,down} | Balance at 11.5, 16.5 or 21.5 DAC codes with no trim clock error, so that it lies on a threshold of one pass, and exact ties resolved up or down. The running checks above |
| trim_saturates_high, trim_saturates_low | Balance at 36 or -4: fail with the trim flag, no ready |
| trim_end_code_inside | Balance 29.8, clock error 0.9 code: pass 1 ends on code 15 with its balance at 30.7, no fail, code 30 |
| trim_end_code_inside_low | Balance 1.2, clock error 0.9 code: pass 2 ends on code 0 with its balance at 0.3, no fail, code 1 |
| trim_every_code | N = 13 ready, then a re-trim at every balance from 31 down to 0 with no clock error: each loads its own code. Code 0 comes last and may instead fail, because it lies on the end compare at DAC 0 |
| trim_every_half_code | The same at every balance from 0.5 to 30.5, with exact ties resolved up and down in turn: each loads one of its two neighbours |
| trim_offset_cancels_plus, trim_offset_cancels_minus | Re-trims at balances 3, 8, 12, 16, 19, 24 and 28 with a clock error of 0.9 code and a comparator offset of +40 or -40 mV: each loads its own code |
| band_above_top_of_middle_band | N = 11 at the ss shape, band 6 ends 1.5% below the target and band 7 holds it above its middle: lock on band 7 |
| band_gap_fails | N = 11, band 6 ends 2% below and band 7 starts 2% above the target: fail with the band flag |
| band_overlap_five_percent | N = 12, bands 5 and 6 overlap by 5% with the target 2.5% inside each: lock on 5 or 6 |
| band0_starts_at_1g97 | N = 8 at the ff shape, band 0 starts at 1.97 GHz: lock on band 0 |
| count_window_after_change | N = 13 at ss: every count that follows a change of band or preset level at the core starts counting ring edges 15.5 to 16.5 cycles after the change, interpolated on the count_clk counter, and counts for 32 cycles |
| top_band_short_fails | N = 13 at the ss shape, band 7 ends 1.5% short: fail |
| band_shift_after_lock | N = 10, band 4 holds the target 6% inside. After lock it moves so that its top ends 2% below the target: lock drops within 200 cycles, ready drops, relock on a neighbour |
| railed_loop_never_locks | N = 13 with the band override on band 5, which holds the target while its ends are counted and then, before the pump is enabled, moves to end 1.5% below it: lock never asserted, fail with the lock time-out flag |
| override_band_short_fails | N = 13 with the band override on band 5, whose top lies 0.3% under 3.25 GHz: fail within 50 us with one cause in the status (band search or repeated loss of lock), no more than three ready pulses in 60 us, ready low and fail high at the end |
| override_band_outside_fails_search | The same with the top 1.5% short: fail with the band search flag, pump never enabled |
| lock_loss_limit | N = 13, override band 5 holds the target 5% inside and moves 1% short of it at each rise of ready: exactly three ready pulses, fail with LOCK_LOSS = 0x07 and no other cause. A write of the override then clears LOCK_LOSS and fail, and the loop locks |
| n_and_override_written_in_turn | N = 13 ready, then N and the override (the band that holds the target farthest inside) written in turn six times, with and without waiting for ready between them: ready, the running checks and LOCK_LOSS = 0 every time |
| write_n_at_trim_done_{minus4..plus4} | Cold start at N = 8, N = 13 written on each cycle offset from the sequencer's last trim cycle, checked on its own signals: a band search within two cycles of the write or of the trim's last cycle, no verr preset first for a write during the trim, ready at N = 13 with the running checks, no restart pending, and a re-trim request afterwards that runs no search and keeps the band |
| n_rewrite_while_ready | N = 8 ready, then 13 written: ready drops and the loop relocks at 3.25 GHz |
| band_override | N = 13 ready, then the override set to a neighbour that holds the target: ready drops and the loop relocks in that band |
| retrim_request | N = 13 ready, the balance moved to 21.3 DAC codes, then a re-trim requested: ready drops, dcc_cal rises, and ready returns with the new code |
| cp_table_write_read | All 48 reset values read back, all 48 written and read back, cp_code follows the running entry |
| invalid_n_refused | 7, 14, 0, 0x1D and 0xFF refused and flagged with N and ready kept, flag cleared by a valid N |
| refclk_missing, refclk_stops_while_ready | fail within 2 us, and within 1 us of the stop, with ready low. After the stop, fail stays high and ready low 100 cycles after refclk runs again |
| refclk_starts_after_reset | Reset released with no refclk: fail with the refclk flag, then refclk started: fail low within 0.5 us, ready within 4 us, the refclk flag clear and the running checks at N = 13 |
| feedback_missing | fail with the lock time-out flag |

Synthetic band set-ups give each band the shape of band 3 of the named corner, scaled to the stated window ends.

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
| Band search | pre from the search, pump off | search done, or fail, or 1024 cycles |
| Preset | pre at the release level | 12 cycles (48 ns) |
| Lock | pre off, pump on | lock, or fail after 512 cycles |
| Trim | corrector on, dcc_cal from the trim | trim done, or fail after its time-out |
| verr preset | verr preset, corrector on | 10 cycles |
| Corrector settle | corrector on | 75 cycles (300 ns) |
| Run | ready | loss of lock, a write of N or of the band override, a re-trim request |

A loss of lock, a write of N or a write of the band override drops ready and goes back to the band search. The trim has no abort input, so a restart that arrives during the trim waits for it to finish. A re-trim request from the registers is served from the run state. In the fail state the pump is off and vctrl is held at the middle preset. A write of N or of the band override leaves it, and so does a reset.

With the band override enabled the search is skipped and the loop is released from the middle preset in the given band.

## Band search

Each measurement sets the band and preset level, waits 12 cycles (48 ns) for the preset driver, and counts count_clk over 32 reference cycles. The driver settles within 5 mV in 43.3 ns at the crossing of slow process, -40 °C, 0.665 V and slow passives (benches/crossings/run.py, schematic), so the 40 ns of the start-up budget are not enough there. At the target the window holds 16N counts, so one count is 0.5% to 0.8%. The 10-bit counter holds a window of a 16 GHz ring.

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

dcc_trim runs two 4-bit passes, the second with dcc_swap = 1. Pass code c drives DAC code 2c and starts at 8. At each trial code the module waits TRIM_SETTLE_CYCLES (revel_pkg), raises cmp_clk for one cycle and samples cmp_out at the edge that lowers it. cmp_out = 1 keeps the trial bit. A pass that ends at code 15 or 0 compares once more at DAC code 31 or 0, and fail is asserted only when that compare still asks to go beyond the end. The sum of the two pass codes plus one is loaded at the end. dcc_cal is high from start until the load, and done stays high until the next start.

Each pass returns the largest trial code below its balance point, so its balance lies between DAC codes 2c and 2c + 2. The plain sum c1 + c2 left the corrector up to two DAC steps low (0.88% of duty at tt) and one step low on average, against the 0.4% of the duty budget's quantisation line. Adding one loads the middle of that interval, which leaves the loaded code within one DAC step of the balance.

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

The N refused flag is cleared by the next valid write of N. The failure flags are cleared by the next restart. cp_code follows the table entry of the running N and band.

## Missing clocks

A stopped refclk freezes every refclk register. The watchdog counts count_clk cycles between toggles of a refclk flip-flop and sets its flag after 64 of them, which is sticky until reset. The flag drives fail directly and masks ready and lock. The ring keeps running after a loss of refclk because its control voltage is held by the filter or the preset driver. A missing fbclk ends in the lock time-out. If the ring itself stops, the band search counts zero, ends at band 7 and fails.

## Testbenches

| Bench | What it runs |
|---|---|
| logic (benches/logic/run.py) | cocotb cases of revel_ctrl in Icarus around the sampled loop model, printing failures |
| reset (benches/logic/reset.py) | Icarus test that counts outputs ever unknown during and after reset and compares the table's reset values with rtl/cp_table_pkg.sv |
| benches/logic/cold_start.py | Reset release to ready at every N for one parameter file, printing cold_start_us |
| tests/logic/ | pytest: the trim against a reference model of the SAR, the bench's helpers, and a reset test of a register left without reset |

The plant is a behavioural ring in the bench's own Verilog, whose half period is set once a reference cycle from Python. count_clk and fbclk are divided from it, so both counters see the same ring. With the pump on, the model's SampledLoop advances one period at each falling refclk edge. With the pump off, vctrl follows the preset driver with an 8 ns time constant or holds, and the ring runs at the model's ring_frequency. The model's pump tables keep their end currents outside the window, so the plant ends the source current 2 mV above the window and the sink current 2 mV below it, as the pump runs out of headroom there. Without this no band could ever be too short. The trim comparator sees the detector balance plus or minus the trim clock's duty error (the sign follows dcc_swap), amplified by 0.2 V per DAC step (the OTA first stage near balance in the corrector's trim-path run) and clipped at the rails 0 and VDD, against the OTA's balanced level.

Icarus has no array parameters, so its builds use a copy of cp_table_pkg with the table as one 192-bit vector, selected by CP_TABLE_FLAT in reg_block.sv. The copy is made from what Yosys (slang) reads in rtl/cp_table_pkg.sv, and the reset test checks the result against the model's own reader of the same file.

cocotb rewrites the asserts of every imported module by default, which made the scipy import take about 6 s in the simulator. The runners limit the rewrite to the case module.

## Results

These figures come from the RTL in Icarus around the sampled loop model, with the model's parameter files of the final ring and pump (tests/cases/params_tt.json, params_ss.json and params_ff.json), the rtl/cp_table_pkg.sv generated from params_tt.json, TRIM_SETTLE_CYCLES = 5 and PRESET_SETTLE_CYCLES = 12.

| Figure | Value | Run |
|---|---|---|
| Logic bench | 42 cases, no failure, 49 CPU s | `signoff sim signoff/revel_duty.toml logic` |
| Logic bench with tests/faults/band_search_direction.patch | 33 of 42 cases fail (band search of 9 to 19 counts), 67 CPU s | `signoff sim signoff/revel_duty.toml logic` on a patched copy of the tree |
| Reset test | no unknown output, all 48 table entries equal to rtl/cp_table_pkg.sv, 2.6 CPU s | `signoff sim signoff/revel_duty.toml reset` |
| Cold start, worst over N = 8 to 13 | 2.611 us (tt, at N = 9), 2.099 us (ss), 2.611 us (ff, at N = 9) | `benches/logic/cold_start.py --params tests/cases/params_CORNER.json`, 10 to 11 CPU s each |
| Band search | 5 counts in every case with the model's parameters, 7 where a neighbour is checked | logic bench |
| Loss of lock after the band shift | 111 cycles | logic bench, band_shift_after_lock |
| Synthesis | 519 flip-flops, 3214 generic cells, no warning | `yosys -p "read_slang rtl/*.sv; synth -top revel_ctrl"` |

The cold start follows from fixed cycle counts where the loop settles within its first lock attempt: 25 cycles of bias wait, five counts of 44 cycles, 12 cycles of preset, 128 cycles of lock detection, the trim, 10 cycles of verr preset and 75 cycles of corrector settling. A neighbour check adds 88 cycles and a second lock attempt 128. The OpenROAD flow has not been run on the logic.

## Cases of the logic bench

| Case | Pass condition |
|---|---|
| every_n_{tt,ss,ff}_{8..13} | Ready within 4 us, lock, no fail, a band whose window holds N x 250 MHz, the table's cp_code, trim within one pass code of the balance, ring within 0.1% of N x 250 MHz. Where no band holds the target at that corner, fail instead |
| trim_offset_{minus5,zero,plus5}_ties_{up,down} | Balance at 11, 16 or 21 DAC codes with the trim clock's error set so that ties fall on trial codes in both passes. The running checks above |
| trim_saturates_high, trim_saturates_low | Balance at 36 or -4: fail with the trim flag, no ready |
| trim_end_code_inside | Pass 1 ends at code 15 with its balance at 30.7: no fail |
| band_above_top_of_middle_band | N = 11 at the ss shape, band 6 ends 1.5% below the target and band 7 holds it above its middle: lock on band 7 |
| band_gap_fails | N = 11, band 6 ends 2% below and band 7 starts 2% above the target: fail with the band flag |
| band_overlap_five_percent | N = 12, bands 5 and 6 overlap by 5% with the target 2.5% inside each: lock on 5 or 6 |
| band0_starts_at_1g97 | N = 8 at the ff shape, band 0 starts at 1.97 GHz: lock on band 0 |
| top_band_short_fails | N = 13 at the ss shape, band 7 ends 1.5% short: fail |
| band_shift_after_lock | N = 10, band 4 holds the target 6% inside. After lock it moves so that its top ends 2% below the target: lock drops within 200 cycles, ready drops, relock on a neighbour |
| railed_loop_never_locks | N = 13 with the band override on band 5, which ends 1.5% below the target: lock never asserted, fail with the lock time-out flag |
| n_rewrite_while_ready | N = 8 ready, then 13 written: ready drops and the loop relocks at 3.25 GHz |
| band_override | N = 13 ready, then the override set to a neighbour that holds the target: ready drops and the loop relocks in that band |
| retrim_request | N = 13 ready, the balance moved to 21.3 DAC codes, then a re-trim requested: ready drops, dcc_cal rises, and ready returns with the new code |
| cp_table_write_read | All 48 reset values read back, all 48 written and read back, cp_code follows the running entry |
| invalid_n_refused | 7, 14, 0, 0x1D and 0xFF refused and flagged with N and ready kept, flag cleared by a valid N |
| refclk_missing, refclk_stops_while_ready | fail within 2 us, and within 1 us of the stop, with ready low |
| feedback_missing | fail with the lock time-out flag |

Synthetic band set-ups give each band the shape of band 3 of the named corner, scaled to the stated window ends.

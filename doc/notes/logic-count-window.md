# Count window opened 8 cycles after a change

## What failed
Design review DR-24 found that the band search's count window opened 32 ns after a new band or preset level, while the preset driver needs up to 37 ns at ss and 43.3 ns at the slow, cold crossing with slow passives to settle within 5 mV. The case count_window_after_change, run on a copy of the tree with the RTL as it was before this fix, measured the window opening 7.70 to 7.93 reference cycles after each change at the core (ss parameters, N = 13).

## Cause
The search waited 12 cycles from its own change to the capture of the start count. pre and band are registered once more before they reach the core, and the captured count is three cycles old (two synchroniser stages and the Gray-to-binary register), so four of the 12 cycles were lost.

## Fix
COUNT_SETTLE_CYCLES = 20 (revel_pkg) sets the wait of the search alone, so the window opens 16 cycles (64 ns) after the change. PRESET_SETTLE_CYCLES stays 12 for the preset at the release level before the pump is enabled. A count now takes 52 cycles, and the search's time-out is 20 counts (1040 cycles). The same case now measures 15.70 to 15.93 cycles (`signoff sim signoff/revel_duty.toml logic reset --out build/logic-run`).

The logic bench's preset driver followed an 8 ns time constant at every corner. It now reads preset.tau_s from the parameter file, which benches/cp/preset.py fits to its three steps on the filter. These runs (schematic, `python3 benches/cp/preset.py CORNER`, 0.8 to 1.2 CPU s each) gave the values now in tests/cases/params_*.json:

| Corner | Low step | Middle step | High step (from 0 V) | tau_s |
|---|---|---|---|---|
| tt | 4.68 ns | 5.33 ns | 5.48 ns | 5.48 ns |
| ss | 7.20 ns | 8.00 ns | 8.13 ns | 8.13 ns |
| ff | 2.78 ns | 3.19 ns | 3.25 ns | 3.25 ns |

The cold start (`benches/logic/cold_start.py --params tests/cases/params_CORNER.json`, model, worst over N = 8 to 13) went from 2.599 us (tt), 2.087 us (ss) and 2.087 us (ff) before this change to 2.759, 2.759 and 2.247 us after it, against the 4 us limit. The model bench gives the same three figures from the same files (`benches/model/model_bench.py --params tests/cases/params_CORNER.json`). The five counts add 160 ns. At tt with N = 8 and 10 and at ss with N = 13 the lock detector restarts its run once more (128 cycles, 0.512 us). In the logic bench the start phase of the ring differs from case to case, and every_n_ff_11 took 2.759 us as well.

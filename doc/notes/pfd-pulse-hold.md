# PFD outputs held only while the input was high

## What failed
The whole loop on transistors at tt (`benches/loop/loop.py`, started with the feedback 1.8 ns ahead of the reference) ran away instead of settling. The first detector was a dynamic (TSPC-style) stage on each input, in which the output followed NAND(x, input) and fell again with the input. fbclk is the divider's output pulse, one ring cycle wide (308 ps at 3.25 GHz, 500 ps at 2.0 GHz), while refclk is high for 2 ns. With the feedback leading by more than one ring cycle, dn ended at the fall of fbclk and up then ran for the whole reference high time, so the net charge had the wrong sign.

The new `pfd` bench shows it on the old schematic (xschem/pfd.sch as of commit a71a3f6, netlisted into a copy of the tree, `signoff sim signoff/revel_duty.toml pfd`, schematic):

| Corner | up / dn, feedback 1 ns ahead | Net charge, ahead | Net charge, 1 ns behind | lead_sign_ok |
|---|---|---|---|---|
| tt | 1961 / 308 ps | +27.0 fC | +17.1 fC | 0 |
| ss | 1954 / 309 ps | +21.8 fC | +14.1 fC | 0 |
| ff | 1968 / 308 ps | +36.1 fC | +22.7 fC | 0 |

## Fix
Each side is now a static edge-triggered stage with two latches built from complex gates:

- an arm latch, arm = NOR(rst, input AND arm_b), is set while the input is low and cleared by the reset, and stays cleared while the input is high;
- an output latch, q_b = NOT(arm AND input OR q AND rstb), is set by the rising input of an armed stage and held by its own output until the reset;
- rst is the NOR of both q_b nodes, and rstb is one inverter behind it.

An output therefore stays high from its input's rising edge until the reset, whatever the input's width. rstb lags rst, so the hold term returns one gate after the reset ends and the output has fallen by then on both sides. The output inverter is unchanged from the first design. The pass gate that aligned the complement was later replaced by an inverter on each output, because its slow edge shortened the up pulse against dn (note "Static phase offset after the junction change").

The latch adds a gate to the reset loop. With the two delay inverters of the first design kept, the pulse came out at 55 to 64 ps at tt (first inverter at l=20n to 80n), so they were removed. Without them the pulse was 48.7 ps with nfin 2 in the clear path, and nfin 3 there brings it to 41.6 ps. The stacked pull-up of the NOR is the other lever, since nfin 3 there gave 44.6 ps with nfin 2 in the clear path.

## Figures
Schematic, pump at cp_code 11 (the table's entry for N = 13, band 6) with its filter. The pfd bench (`signoff sim signoff/revel_duty.toml pfd --corner X`) runs one deck with an in-phase pair first, then a period with the feedback 1 ns ahead, one with it 1 ns behind and one in phase. The reset width is also measured by `benches/pfd/reset.py` (design runs, 50% duty on both inputs).

| Corner | up / dn, ahead | Net charge, ahead | up / dn, behind | Net charge, behind | Reset pulse (pfd bench) | Reset pulse (reset.py) | CPU |
|---|---|---|---|---|---|---|---|
| tt | 39.8 / 1033 ps | -16.1 fC | 1041 / 38.6 ps | +16.2 fC | 41.6 ps | 41.6 ps | 17 s |
| ss | 54.3 / 1045 ps | -13.1 fC | 1055 / 52.5 ps | +13.2 fC | 56.7 ps | 56.5 ps | 14 s |
| ff | 30.4 / 1026 ps | -21.1 fC | 1033 / 30.3 ps | +21.6 fC | 32.6 ps | 32.1 ps | 13 s |

The first design gave 42.5, 57.7 and 32.9 ps at tt, ss and ff, so the reset pulse stays inside 30 to 60 ps with about the same margins. The whole loop has not been run again with the feedback ahead since the fix.

The spur bench (`signoff sim signoff/revel_duty.toml spur`, schematic) gives:

| Corner | Spur | Static phase offset | Spur with the first detector |
|---|---|---|---|
| tt | -82.0 dBc | 7.2 ps | -83.1 dBc |
| ss | -55.6 dBc | 21.2 ps | -55.6 dBc |
| ff | -82.8 dBc | 6.3 ps | -85.6 dBc |

The spur_mismatch bench (ten fixed seeds at tt, every transistor of the detector, pump and preset driver with its own delvtrand) gives a worst spur of -75.2 dBc and a worst static phase offset of 21.8 ps, against -79.1 dBc and 14.6 ps with the first detector. The new detector has more minimum-size devices in its set and clear paths, so its edge timing spreads more between the two sides.

## Start state
With both inputs low, the latches hold either state, so the operating point is no longer unique. In the spur bench the operating point left up on (or up and dn both near 0.65 V) until the first edge, and the 0.3 ns of charge on C2 then settled through R1 during the measured cycle and read as ripple (-72 dBc at tt and -47 dBc in the worst mismatch seed). The spur bench therefore starts the detector idle with `.ic` on `xpfd.upb_int` and `xpfd.dnb_int`, and fails when up or dn is not low at the start. The pfd bench needs no such start, because its first pair clears the latches and the net charge over a period does not depend on how it is shared between C1 and C2. A bench that starts the loop from `uic` begins with both q_b nodes low, and the reset loop clears both outputs in the first tens of picoseconds.

## Coverage
The row pfd_lead_sign needs lead_sign_ok = 1 at tt, ss and ff. The fault `tests/faults/pfd_hold_on_input.patch` gates the hold stack of the down latch with fb instead of dn, so dn falls with the feedback pulse as in the first design. With the feedback ahead it gives a net charge of +26.8, +21.6 and +35.9 fC at tt, ss and ff, and lead_sign_ok = 0 at all three (`signoff sim` on a patched copy of the tree).

# Merged and drawn netlist views

The bias loop, V-to-I, ring, pump, detectors and OTA are drawn as repeated unit devices, so that a
15 mV threshold offset on each unit averages as it does in silicon. That put about 860 transistors
into the core, 2.2 times its distinct devices, and device evaluation is most of a transient's CPU.

## Fix

`tools/netlist.py` now writes each leaf twice:

- `build/netlist/CELL.spice` is the merged view, which signoff simulates. Parallel identical units
  (same four nodes, model, l and nfin) become one device with nf equal to their count and ASEJ,
  ADEJ, PSEJ and PDEJ summed. The merged device keeps the first unit's name, so operating-point
  probes such as `@n.xdetector.n19[vdssat]` still resolve.
- `build/netlist/drawn/CELL.spice` keeps every unit. ring_mismatch, spur_mismatch, dcc_mismatch,
  the comparator-offset case and `benches/dcc/offset_estimate.py` replace the merged subcircuits of
  the cells they perturb with this view (`revel/views.py`) and draw one delvtrand for each unit.

BSIM-CMG scales the channel by NF × NFIN and takes the four junction fields as the device's
totals, so the merge is exact for units at one bias. The merge counts below are the transistors
of each cell.

| Cell | Drawn | Merged |
|---|---|---|
| bias | 43 | 7 |
| vi | 90 | 5 |
| cp | 159 | 46 |
| ring | 97 | 37 |
| dcc_detector | 74 | 28 |
| dcc_ota | 105 | 32 |

The other cells have no parallel units and are the same in both views. `tests/test_views.py`
checks the merge (units join with summed fields, devices that differ in a node, l, nfin or model
stay apart, a garbled device fails) and the drawn substitution.

## Both views on one bench

Each pair below ran side by side on one machine with `signoff sim signoff/revel_duty.toml BENCH
--corner tt`, the drawn run from a copy of the tree whose `build/netlist` held the drawn view
(schematic, design runs).

| Bench | Figure | Merged | Drawn |
|---|---|---|---|
| ring, 25 °C | band 0 low end | 0.9217 GHz | 0.9217 GHz |
| | band 7 high end | 5.4339 GHz | 5.4339 GHz |
| | Kvco at 3.25 GHz | 5.510 GHz/V | 5.511 GHz/V |
| | accepted points, CPU | 9,271, 18.9 s | 9,208, 44.4 s |
| dcc_preset | duty 90 ns after the preset | 49.9047% | 49.9047% |
| | accepted points, CPU | 28,357, 121.4 s | 28,357, 208.7 s |

The mismatch benches keep their statistics on the drawn view. The ring's mismatch run at ss and
-40 °C on the merged tree, with its seeds on the drawn view, gave a worst band 7 top end of
3.8581 GHz and 5.26% sigma of ln f, the figures of the CI run before the change
(`signoff sim … ring_mismatch --corner ss --at temp=-40`, 29.1 CPU s). The spur's ten-seed run
at tt gave -78.548 dBc and a static phase offset of -35.08 ps at worst, as before
(`signoff sim … spur_mismatch --corner tt`, 95.5 CPU s).

A mismatch bench could also run the merged view with sigma/sqrt(nf) on each merged device, the
same statistics to first order. We have not compared the two forms on the detector pair, so every
mismatch bench stays on the drawn view.

## Whole run

The CI run on a clean clone of 2b3bc31 (eight cores, empty HOME) simulated the merged view with
the mismatch seeds on the drawn view. It took 25 min 30 s and 226.0 CPU minutes, against 76 min
38 s and 586.9 CPU minutes for the CI run on fa06732 with the drawn view everywhere. The ring,
model, spur and mismatch figures of the two runs agree to their printed digits, and the worst
phase errors of the whole loop and the settling runs moved by 0.1 ps or less.

# Ring oscillator and V-to-I

## Design

The oscillator is three current-starved inverters (xschem/ring.sch) fed by the V-to-I
(xschem/vi.sch). The V-to-I adds a vctrl share, from a low-VT device with a source resistor, to a
fixed share from a resistor of the same kind and a mirror of the bias current. It drives a
PMOS diode (vpr) and, through a copy, an NMOS diode (vnr), which the starve devices of every stage
mirror. Every mirror device of the V-to-I and every starve device is a row of repeated unit
instances, so that the threshold mismatch of the units averages (note Ring range under mismatch). The ring current is set there alone and is the same in every band, so Kvco stays close to a
fixed share of the frequency and Kvco/N is nearly the same for every N.

| Device | Size | Reason |
|---|---|---|
| Starve, P and N | 11 units of 6 fins, 40 nm | Sets the ring current, twice minimum length against flicker |
| V-to-I diodes and copy (NPD, NPM, NND) | 24 units of 2 fins, 40 nm each | The mirror ratio to the starve devices is 66:48 |
| V-to-I control device (NNC) | 12 units of 4 fins, slvt, 80 nm, 2.667 kOhm degeneration | vctrl share |
| V-to-I fixed share | 6 units of 2 fins (bias mirror) and 5 kOhm (RFIX) | Fixed share |
| Inverter P / N | 100 / 80 fins, 20 nm | Stronger than the starve devices, at minimum length for the speed of band 7 |
| Fixed load | 3.5 fF × cfactor on each stage | Sets the top of band 7 |
| Band bank | seven capacitors and seven PMOS switches on each stage | Equal band steps (below) |
| Tap buffer | 4-fin then 6-fin inverter | Drives the divider, half-rate divider and duty-alter input |

## Band bank

Band k loads each stage with the band 7 load times r^(7-k), r near 1.19, band 0 slowest. The
load is a product of one factor for each band bit, and its expansion gives three single
capacitors and four cross terms. A cross term is switched by series PMOS switches to VDD, so it is
on only when all of its bits are low, and the code is decoded by the switch network itself with no
logic beside the ring. The note Ring band steps gives the derivation and the trim.

| Capacitor (stage 1) | Term | Value × cfactor |
|---|---|---|
| C1A | band0 | 4.43 fF |
| C1B | band1 | 9.28 fF |
| C1C | band2 | 21.19 fF |
| C1AB | band0 and band1 | 1.94 fF |
| C1AC | band0 and band2 | 4.35 fF |
| C1BC | band1 and band2 | 9.02 fF |
| C1ABC | all three | 2.00 fF |

## Control-voltage window

The window runs from 0.20 V to vdd - 0.20 V (0.20 to 0.50 V at tt), where the pump keeps its
currents matched. The three preset levels (about 0.245, 0.343 and 0.441 V at tt) lie inside it.
It is defined once, as VCTRL_LOW_V and VCTRL_HEADROOM_V in benches/ring/tuning.py, which the model
reads.

## Results

All figures are from the schematic, from `signoff sim signoff/revel_duty.toml ring --corner C`
(each corner's own vdd, rfactor and cfactor, at -40, 25 and 125 C). Band 0 is read at 0.20 V and
band 7 at vdd - 0.20 V. Kvco is the two-point slope of the band that holds 3.25 GHz with the
larger margin.

| Corner, temperature | Band 0 low (GHz) | Band 7 high (GHz) | Least overlap | Least tuning | Steps | Kvco at 3.25 GHz (GHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.988 | 4.695 | 51.5% | 71.4% | 1.152 to 1.167 | 6.12 (band 6) | 60.7 |
| tt, 25 C | 1.100 | 4.828 | 45.2% | 63.5% | 1.140 to 1.163 | 5.98 (band 6) | 65.3 |
| tt, 125 C | 1.294 | 5.030 | 34.9% | 52.3% | 1.122 to 1.162 | 4.89 (band 5) | 55.6 |
| ss, -40 C | 0.688 | 3.529 | 40.7% | 62.6% | 1.171 to 1.200 | 5.13 (band 7) | 90.4 |
| ss, 25 C | 0.777 | 3.679 | 35.5% | 55.6% | 1.157 to 1.197 | 4.96 (band 7) | 78.0 |
| ss, 125 C | 0.934 | 3.900 | 26.0% | 46.0% | 1.130 to 1.202 | 4.63 (band 7) | 80.6 |
| ff, -40 C | 1.460 | 6.155 | 62.0% | 79.4% | 1.121 to 1.136 | 6.22 (band 4) | 106.9 |
| ff, 25 C | 1.605 | 6.287 | 54.4% | 70.8% | 1.116 to 1.132 | 6.06 (band 4) | 87.0 |
| ff, 125 C | 1.853 | 6.448 | 43.1% | 57.8% | 1.104 to 1.126 | 4.81 (band 3) | 69.2 |

The local slope at 3.25 GHz, from seven control voltages over the window
(`benches/ring/ring_bench.py --corner C --points 7`, each corner at its own temperature), is
6.21 GHz/V at tt (band 6, 0.324 V), 4.85 GHz/V at ss (band 7, 0.330 V) and 6.49 GHz/V at ff
(band 4, 0.354 V). The same runs draw doc/ring_tuning_tt.png, doc/ring_tuning_ss.png and
doc/ring_tuning_ff.png. At the middle of the window Kvco is 1.74 to 1.95 times the frequency per volt over the eight
bands at tt (1.50 to 1.87 at ss, 1.85 to 2.01 at ff), with band 7 lowest, so Kvco/N stays within
about 6% of its mean at tt for lock points at the same place in their bands.

The specification's range is covered in every case: band 0 starts at most at 1.853 GHz (ff,
125 C) and band 7 reaches at least 3.529 GHz (ss, -40 C). The ring and V-to-I draw 125 to 545 uA
over the cases (201 to 326 uA at tt and 25 C). The nine runs took 694 CPU seconds in all, against
the ring bench's 14 minutes.

## Bench

benches/ring/ring_bench.py runs every band at both ends of the window through
benches/ring/tuning.py, whose `measure()` the model and loop benches call too. The tap carries the
first two divider cells as wired in the divider, the half-rate divider and the duty-alter input.
The bias is the bias cell, and each run starts from its operating point (see the note Ring bench
start-up and time step). Frequency comes from two whole cycles after one start-up edge, and each
run is made just long enough to hold them, so the sixteen points of one case cost 56 to 107 CPU
seconds. A design run outside signoff takes `--corner C [--set name=value] [--points N] [--table
FILE]`, and tools/plot_tuning.py draws the tuning plots from such a table.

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

All figures are from the schematic, from `signoff sim -j 1 signoff/revel_duty.toml ring --corner C`
(each corner's own vdd, rfactor and cfactor, at -40, 25 and 125 C), with junction areas on every
device and the unit-device V-to-I and bias. Band 0 is read at 0.20 V and band 7 at vdd - 0.20 V.
Kvco is the two-point slope of the band that holds 3.25 GHz with the larger margin, and the lock
voltage is where that line reaches 3.25 GHz.

| Corner, temperature | Band 0 low (GHz) | Band 7 high (GHz) | Least overlap | Least tuning | Steps | Kvco at 3.25 GHz (GHz/V), band, lock | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.822 | 5.332 | 45.9% | 73.6% | 1.199 to 1.243 | 7.29, band 6, 0.295 V | 204.3 |
| tt, 25 C | 0.922 | 5.434 | 40.2% | 65.8% | 1.176 to 1.236 | 5.51, band 5, 0.381 V | 179.2 |
| tt, 125 C | 1.099 | 5.595 | 29.5% | 54.2% | 1.141 to 1.230 | 5.35, band 5, 0.323 V | 157.5 |
| ss, -40 C | 0.571 | 4.141 | 32.4% | 63.2% | 1.216 to 1.307 | 6.05, band 7, 0.318 V | 261.4 |
| ss, 25 C | 0.651 | 4.291 | 28.0% | 56.8% | 1.189 to 1.306 | 6.27, band 6, 0.351 V | 265.0 |
| ss, 125 C | 0.794 | 4.500 | 18.0% | 47.2% | 1.135 to 1.303 | 6.12, band 6, 0.291 V | 208.5 |
| ff, -40 C | 1.222 | 6.740 | 59.2% | 83.0% | 1.159 to 1.182 | 6.51, band 4, 0.344 V | 224.0 |
| ff, 25 C | 1.354 | 6.795 | 51.6% | 73.5% | 1.144 to 1.175 | 6.41, band 4, 0.312 V | 183.4 |
| ff, 125 C | 1.582 | 6.918 | 39.8% | 60.2% | 1.123 to 1.172 | 4.72, band 3, 0.364 V | 164.0 |

The local slope at 3.25 GHz, from seven control voltages over the window
(`benches/ring/ring_bench.py --corner C --points 7`, each corner at its own temperature, 670.8,
739.5 and 556.1 CPU s), is 6.02 GHz/V at tt (band 5, 0.391 V), 6.36 GHz/V at ss (band 6, 0.301 V)
and 6.72 GHz/V at ff (band 4, 0.364 V). The same runs draw doc/ring_tuning_tt.png,
doc/ring_tuning_ss.png and doc/ring_tuning_ff.png. At the middle of the window Kvco is 1.79 to
2.13 times the frequency per volt over the eight bands at tt (1.54 to 2.25 at ss, 1.93 to 2.12 at
ff), with band 7 lowest.

The specification's range is covered in every case: band 0 starts at most at 1.582 GHz (ff,
125 C) and band 7 reaches at least 4.141 GHz (ss, -40 C), which leaves 5% plus three sigmas of
the mismatch run at both ends (note Ring range under mismatch). The ring and V-to-I draw 233 to
964 uA over the cases (364 to 608 uA at tt and 25 C). The nine runs took 1,847 CPU seconds in all.

The steps are less even than with the first bank. The band 5 to band 6 step and the band 3 to
band 4 step reach 1.30 at ss, against 1.19 to 1.23 for the others, because the bank was scaled
from the product rule with the trims found for r = 1.15 and not trimmed again. The least overlap
is still 18.0% (ss, 125 C).

## Bench

benches/ring/ring_bench.py runs every band at both ends of the window through
benches/ring/tuning.py, whose `measure()` the model and loop benches call too. The tap carries the
first two divider cells as wired in the divider, the half-rate divider and the duty-alter input.
The bias is the bias cell, and each run starts from its operating point (see the note Ring bench
start-up and time step). Frequency comes from two whole cycles after two start-up edges, and each
run is made just long enough to hold them, so the sixteen points of one case cost 158 to 265 CPU
seconds. A design run outside signoff takes `--corner C [--set name=value] [--points N] [--table
FILE]`, and tools/plot_tuning.py draws the tuning plots from such a table.

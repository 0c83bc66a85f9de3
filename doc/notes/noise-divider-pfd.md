# Divider and phase detector timing noise

The divider and the phase detector add timing noise at the point where the detector compares refclk with fbclk, once every reference cycle.
benches/noise/divider_noise.py estimates that noise, referred to the detector's input, as one-sided timing PSD in s²/Hz in two groups, "divider" (the timing of fbclk's compared edge) and "pfd" (the detector's own edge noise).
The noise bench shapes it with the loop model.
ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from impulse sensitivity and .noise, on the schematic.

## Method

Each block gets one transient at its lock point for 3.25 GHz (N = 13, sel = 5), with one charge kick per cycle.

| | Divider | Detector |
|---|---|---|
| Inputs | fin from a 15 ps source through INVx2 and INVx4 | ref and fb through two INVx2 each, fb high for one fin period |
| Load | the detector, with refclk running at 250 MHz | pump at code 11 (N = 13, band 6) and the loop filter |
| Largest step | 1.54 ps (1/200 of the fin period), trap, uic | 20 ps (1/200 of the reference period), trap |
| Kicked nodes | c3, c2, x2, y2, d2 and modout of the first cell, fbn, fbclk | msup, mhup, upb_int, up, upb and their down-side mirrors, armup, armdn, psup, psdn |
| Kicks | 20 | 30 |
| Figure read | fbclk rise at vdd/2 after the fin source edge | up window (upb low) minus down window (dn high), less the lag of fb behind ref |

The detector's figure uses upb and dn because they gate the pump's switches into vctrl.
Only the first cell and the output buffer carry the compared edge, since the first cell retimes modout with fin.

Every kick is a 2 ps triangle of about 1% of its node's swing times its capacitance (1.0 to 4.2 aC).
Kicked cycles come in groups of ten, with an unkicked cycle before, between and after the groups (three in the divider's run and four in the detector's).
A kick's sensitivity is its shift against the mean of the unkicked cycles, divided by its charge.
The offsets sample each edge of a node at one to three points, and between them the sensitivity is taken as linear, falling to zero 3 ps outside.
Nodes that are not kicked are taken as zero.

Crossings are read from a cubic through the four samples around each.
A zero-volt PWL source puts a time point every picosecond across the edges of every cycle and at every kick corner, so kicked and unkicked cycles are solved on the same steps.
Without it the step pattern near an edge followed the kick corners, and crossings moved by up to 0.5 ps in kicked cycles while the unkicked cycles still agreed within 0.3 fs (design run of the detector's deck at a 4 ps step), so the unkicked spread did not show the error.

The device noise comes from benches/noise/device_noise.py, with one copy of every transistor that has its drain or source on a kicked node at each picosecond of the unkicked cycle where its sensitivity is not zero (170 copies of 13 devices for the divider, 514 of 30 for the detector).
The white part is taken at 3.25 GHz.
With the effective sensitivity h_s - h_d of each device, the edge variance is the sum over devices of the integral of (h_s - h_d)² S_white / 2, the white timing PSD is 2σ² / 250 MHz, and each device's flicker adds the square of the integral of (h_s - h_d) √S_flicker.

A kick on a port must use the outer net name (up, dn, fbclk).
ngspice took an inner name of a port, such as xpfd.up, as a node of its own, and kicks there moved nothing.

## Kick results

From the run below (tt, commit 4e883ea):

| | Divider | Detector |
|---|---|---|
| rms shift of the kicks | 33.2 fs | 30.9 fs |
| Smallest and largest shift | 0.7 and 64 fs | 4.8 and 53 fs |
| Unkicked spread (numerical floor) | 0.76 fs | 0.84 fs |
| Largest sensitivity | 1.8 × 10⁴ s/C (y2, x2) | 1.9 × 10⁴ s/C (upb_int, msup at the reset) |

The up and down halves of the detector gave mirror sensitivities, within 5% at the larger samples and up to 40% apart at the tail of an edge.
Kicks on rst and rstb moved the window difference by under 1 fs (design run at a 4 ps step with the time grid), because the reset ends both windows.
In a design run at a 10 ps step the detector's sigma came out 199 fs against 206 fs at 20 ps, while single samples at the tail of an edge moved by up to 60%.
Doubling every charge (design runs of the same decks at commit 4e883ea) gave 1.92 to 2.09 times the shift in the divider and 1.95 to 2.04 times in the detector, over the kicks that moved the edge by more than ten times the floor (16 and 27 of them).

c2 and c3 are precharged through the stack while fin is low, and they keep part of a kick until fin rises.
In a design run with the time grid, kicks 110 ps before the anchor gave 490 s/C on c3 and 350 s/C on c2, and 60 ps before it 7800 s/C on c3, close to its value on the edge.
Taking 7800 s/C on c3 from 60 ps before the anchor to its first kick, with the stack devices' noise at those bias points, adds 12 to 18 fs in power to the divider's 110 fs (0.6 to 1.4%), so that window is not kicked.

The largest parts of the divider's variance come from the stack device under y2 gated by x2 (N22), the pull-up of modout (N25) and the buffer's NMOS driving fbn.
In the detector they come from the devices that pull upb_int and dnb_int down at the input edge (Nup9, Ndn9), the reset devices that pull armup and armdn low (Nup4, Ndn4) and the pull-ups of psup and psdn (Nup13, Ndn13).

## Figures at tt

`python3 benches/noise/divider_noise.py tt` at commit 4e883ea, schematic, estimate from impulse sensitivity and .noise.
Integrated alone means 10 kHz to 125 MHz at the detector's input, before the loop shapes it.

| Group | White jitter an edge | PSD at 10 kHz | PSD at 1 MHz | PSD at 100 MHz | Integrated alone |
|---|---|---|---|---|---|
| divider | 110 fs | 1.98 × 10⁻³⁴ s²/Hz | 9.81 × 10⁻³⁵ s²/Hz | 9.71 × 10⁻³⁵ s²/Hz | 110 fs |
| pfd | 206 fs | 5.90 × 10⁻³⁴ s²/Hz | 3.41 × 10⁻³⁴ s²/Hz | 3.38 × 10⁻³⁴ s²/Hz | 206 fs |
| both | | | | | 233 fs |

Flicker reaches the white level near 10 kHz, so the integrated figures are almost all white.

## Cost

The run took 177 CPU s (132 s the divider's transient, 44 s the detector's, under 0.5 s both noise runs) with a load average of about 6 on the machine.
The same divider deck took between 132 and 165 s in other runs, so these figures move with the load.
A design run of the divider's delay deck (benches/divider/delay.py, N = 13, 1.5 ps step, the detector as load) cost 1.6 ms a point early in the work, and at that rate the divider's 66 354 points take about 106 s, which puts the whole estimate near 130 s.
The divider's transient is most of the cost, 23 output cycles of 4 ns at 1.54 ps, and each further kick on it adds about 5 s.

## Left out

- Cells 2 and 3 of the divider, whose output the first cell retimes, and the noise on mod2 and the select lines, which only gate the first cell's path.
- The precharge of c2 and c3 before the edge (up to 1.4% of the divider's sigma, above).
- The benches' clock drivers and the reference itself.
- The reset NOR and rst, rstb (they end both windows alike).
- Nodes beside kicked ones that are not kicked (a3, paup, naup, armupb and their down-side mirrors), taken as zero sensitivity.
- The pump's own noise, which belongs to the pump.

## Doubled wire load

Under `make wires` (cwire 0.30 fF) the detector's run stopped on its floor check: the unkicked
cycles spread by 134 fs against an rms shift of 113 fs (run A of doc/wires.md, on e614906). The
detector's edges had moved out of the spans of the forced time grid, so the kicked and unkicked
cycles were no longer solved on the same steps. The spans now run from 0 to 110 ps, 270 to 360 ps
and 1970 to 2060 ps of each cycle. At tt the estimate then gave 110 and 212 fs per edge for the
divider and detector at 0.15 fF (against 110 and 206 fs before) and 119 and 283 fs at 0.30 fF,
for about 180 CPU s a run (design runs on the working tree of 9a08abe).


# Corrector path timing noise

The duty-alter stage, the mux and the clock buffer sit after the PLL loop, so their timing noise reaches clkout directly. The revel-duty architecture (section Jitter, spur, power and start-up) gives the corrector and buffer 1.0 ps of the 4 ps jitter row of the revel-duty specification. benches/noise/corrector_noise.py estimates that share at 3.25 GHz in run mode, for the rising and the falling edge of clkout, from impulse sensitivity and .noise on the schematic. `estimate()` returns two groups:

- corrector_path: the transistors of dcc_alter, dcc_mux and clk_buffer.
- verr: the noise of the error voltage (OTA, detectors and bias) times each edge's slope against verr.

The worse edge gives the groups' figures, and both edges are kept under `edges`.

## Bench

The path runs as in spice/dcc.spice with cal low: a 20 ps pulse at 50% through an INVx2 and an INVx4 drives clkin, the real div2 loads clkin and toggles trim_clk behind the mux's off pass gate, and clkout carries the 40 fF load and both detectors at mid code. The nets carry the wire loads of spice/dcc.spice. verr is an ideal source in this deck, since its own noise comes from the separate .noise run. The runs use trap with a largest step of 1.54 ps (200 a cycle).

verr is set for 50% clkout duty from a pair of 12-cycle runs at 3 mV either side of 0.431 V. The pair moves to the interpolated level until it lies within 1 mV of it, and at tt one pair was enough.

| Figure at tt | Value |
|---|---|
| verr for 50% duty | 0.4312 V |
| Duty against verr | -1.60 per V (0.16% per mV) |
| clkout fall against verr | -0.340 ps/mV |
| clkout rise against verr | +0.152 ps/mV |

Both edges move with verr, because verr drives the ratioed pull-downs of both alter stages. The fall follows the two slow ratioed edges and moves more than twice as far.

## Impulse sensitivity

Eight nodes are kicked: ratio1, stage1 and ratio2 of the alter, altered, buffer_in, and drive1, drive2 and clkout of the buffer. Each node gets three kicks at -10, 0 and +10 ps about each of its two crossings, 48 in all. A kick is a 2 ps triangle of 1% of the supply swing on the node's capacitance, which an AC run of the static path gave as 0.5 to 1.6 fF in the alter and mux, 1.35 and 3.6 fF in the buffer and 42 fF at clkout. Kicked cycles are three apart, so the kicks fall on both halves of the div2 pattern (0.27 ps between alternate clkout edges). The edges of the kicked cycle and the next are read against a fit to the cycles that no kick touched, and clkout crossings come from a cubic through four points.

The plan runs twice, with the charges positive and negative, and each shift is half the difference. The kicks' PWL breakpoints alone moved the edges after them by as much as a kick does (note "Kick breakpoints shift the edges after them"), and the pair removes that. h(tau) is piecewise linear through the samples and falls to zero one spacing beyond the outermost kick of each crossing.

We checked the method on design runs with eleven offsets from -30 to +20 ps (build/cn, on the working copy of the module before commit 3473e02, with the deck and readout of that commit):

| Check | Result |
|---|---|
| Kicks of zero charge, same breakpoints, alter nodes | 19.6 fs rms, up to 69 fs |
| Doubled charge, both less the zero-charge run | agree to 0.78 fs rms (3.1 fs at most) on shifts up to 250 fs, within 2.4% on every shift above 50 fs |
| Paired plan against the zero-charge subtraction at the same offsets | 1.2 fs rms, 5.9 fs at most, on shifts of 116 fs rms |
| Three offsets against eleven, sigma per edge | 317 against 333 fs (rise), 376 against 376 fs (fall) |
| Linear against cubic crossings | up to 9.5 fs in one run, 3.4 fs in the pair |
| Shift of the edge a cycle later | under 0.001 fs |
| Kicks into clkout_n | moved clkout by under 0.1 fs |

Unkicked cycles repeat step for step, so their spread (2.3e-19 s) says nothing about the kicked cycles. The zero-charge run is the floor that counts, and the pair takes it out.

## Device noise

device_noise.run gives the drain current noise of 18 transistors at 688 bias points, every 2.5 ps over each kicked node's kicks and 12.5 ps either side, taken from an unkicked cycle of the positive run. A device's noise current flows from drain to source, so its sensitivity is h(source) - h(drain), with h of a supply, clkin and trim_clk zero. For each edge, with S one-sided:

- White noise at the carrier gives sigma^2 = integral of (h_s - h_d)^2 S_white / 2 over two cycles before the edge, and a flat timing PSD of 2 sigma^2 / 3.25 GHz.
- Flicker noise moves every edge alike and gives S_tau(f) = (integral of (h_s - h_d) sqrt(S_flicker(f)))^2 for each device.

## Error voltage

One .noise run holds the bias cell, both detectors at mid code, the OTA in run mode, the comparator on stage1 and mirror, and the alter's gates as the load on verr. The detector outputs are held at their settled level (0.2506 V, from the detectors' operating point as in benches/dcc/model_figures.py) and verr at 0.4312 V, each through a 1 GH inductor, which is a short for the operating point and open at every offset. With verr left free the operating point did not converge (Newton ran to NaN from every start), and with stage1 tied to the mirror it converged with verr at 0.347 V, so verr is held. The detectors steer in one direction at a time, and the two halves are averaged. That is exact for white noise, and it over-counts the flicker of the steered sources (a half where the cycle passes a quarter) and of their common replica, which cancels between the detectors over a cycle.

With the duty loop open, this is an upper bound. The loop suppresses the noise below its bandwidth, so the same run also gives the amplifier's ac gain, and `edges[...]["verr_closed_loop"]` divides the open-loop noise by |1 - T|^2. T is the amplifier's gain times 4 x 0.2506 V of detector difference per unit of duty, behind the detectors' 2 ns RC, times the measured -1.60 per V. The amplifier's gain is 2,670 at 1 kHz and 1.9 at 10 MHz, and T crosses unity near 32 MHz with 85 degrees of margin.

At 1 MHz the detector resistors give about three quarters of the verr noise (the 20 kOhm resistors under source A and under the replica about a fifth each), the detector and replica sources about an eighth and the OTA about 3%. Flicker is 79% of it at 1 kHz, 27% at 10 kHz and under 4% from 100 kHz.

## Results at tt

Schematic, `python3 benches/noise/corrector_noise.py --corner tt --folder build/noise-corrector-tt` at commit 3473e02. These are estimates from impulse sensitivity and .noise. The run took 128 CPU s beside five other simulations, and an earlier run of the same code took 97 CPU s.

| clkout edge | Path sigma per edge | Alter / mux / buffer | Path, 10 kHz to 125 MHz | verr, open loop (upper bound) | verr, closed loop |
|---|---|---|---|---|---|
| Rise | 317 fs | 310 / 34 / 59 fs | 88.5 fs | 3.95 ps | 86 fs |
| Fall | 376 fs | 369 / 32 / 63 fs | 104.6 fs | 8.82 ps | 193 fs |

The fall is the worse edge. Its timing PSD (one-sided, s^2/Hz):

| Offset | corrector_path | verr, open loop | verr, closed loop |
|---|---|---|---|
| 10 kHz | 7.3e-34 | 7.0e-27 | 1.1e-33 |
| 100 kHz | 1.5e-34 | 7.8e-29 | 8.6e-34 |
| 1 MHz | 9.3e-35 | 7.6e-31 | 8.3e-34 |
| 10 MHz | 8.7e-35 | 7.6e-33 | 7.6e-34 |
| 100 MHz | 8.7e-35 | 8.9e-35 | 9.4e-35 |

The path is white above about 1 MHz (8.7e-35 s^2/Hz on the fall), and its flicker adds about 9 fs in quadrature over the band. The two ratioed stages carry most of it. On the fall N2 and N6 (the verr pull-downs) give 219 and 235 fs of the 376 fs, and on the rise N1, N2, N5 and N6 give 121 to 155 fs each of the 317 fs. The open-loop verr figure alone misses the 1.0 ps line by a wide margin. With the loop's suppression the fall's path and verr together come to about 0.22 ps. The product runs with the duty loop closed, so the noise bench (benches/noise/noise.py) takes the closed-loop verr into the jitter total and prints the open-loop figure beside it as a bound.

## Left out

- The clock source's inverters, which stand for the ring's tap. Their noise belongs to the ring.
- The mux's select inverter (static in run mode) and the clkout_n inverter, whose node did not move clkout.
- Noise on the gates of the pass gates, the supplies and the bias of div2.
- Other corners and 2.0 GHz. The estimate is built for tt at 3.25 GHz.

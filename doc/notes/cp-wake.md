# Charge pump wake after cp_en

## Design

The pump's bias chain and its replica loop run whatever cp_en does. The VDD/R reference loop (bout, vpu), the code legs, the sink diode (vnl) and the replica amplifier (vpa) hold their working levels while the pump is disabled, and cp_en only opens the two output branches:

- The up source has a header (Nsrcen, pmos_sram, 20 fins, gate enb). While it is off, an nmos_slvt keeper (Nsrckeep) ties psrc to pout, so the source devices have no drain-source voltage and psrc never floats.
- The down sink has a footer (Nsnken, nmos_rvt, 16 fins, gate en) between its sources (nsnk) and VSS. While it is off, an nmos_lvt keeper (Nsnkkeep) ties nsnk to nout. nsnk carries 5 fF (Cnsnk).
- The sink diode and the replica sink have always-on copies of the footer (Ndiodeon, Nrepsnkon), and the replica source an always-on copy of the header (Nrepen, gate at VSS), so the mirror and the replica see the same drops as the output branches.

When cp_en rises, the header and footer close and the output devices start from the gate voltages that they already had, so the first pulse after the release carries the full current.

| Node | cp_en low | cp_en high |
|---|---|---|
| vpu, bout, vnl, vpa, rep | working level | working level |
| psrc | at pout through Nsrckeep | VDD less the header drop |
| nsnk | at nout through Nsnkkeep | about 8 mV |
| pout, nout | at vctrl or dump through the closed switch | the same |

The devices that parked the pump (vpu and vpa pulled to VDD, bout and vnl pulled to VSS) are gone. The pull-up on rep (Nrepoff) stays, with its gate at VDD, because its leakage into rep trims the up current at low codes at ss and 125 C. Without it the worst up/down difference at ss rose from 0.52% to 0.82% (code 1, top of the window).

With cp_en low the pump now draws its reference, leg, diode and replica currents, 40 to 66 uA more than before at code 15 (table below). That is under 0.05 mW.

## Wake bench

`benches/cp/wake.py` runs the pump with its bias cell, the loop filter and the V-to-I on vctrl. up, dn and cp_en come from sources through two INVx2 each. Each 1 ns period has a 0.4 ns up pulse and, half a period later, a 0.4 ns dn pulse, so the filter voltage stays put once both currents flow. The operating point is solved with cp_en low and the filter held at the start voltage (vdd/2 unless given), so the bias is settled, as it is in the product after its 100 ns. cp_en rises at 3.15 ns at its source, 50 ps after an up pulse starts, where the sequencer places it after a reference edge. A 0 V source in the pump's vctrl lead gives the pump current.

Each pulse is read as its mean current over its second half. The final value is the mean of the last four pulses, which must agree within 1%, or the bench fails. The wake time is the end of the first pulse after cp_en from which every pulse stays within 5% of the final value. It is therefore late by up to one period, and a pump that is ready at once reads 0.3 ns (up) and 0.8 ns (dn).

| Figure | Meaning |
|---|---|
| up_wake_ns, dn_wake_ns | wake time after the cp_en crossing at the pump pin |
| up_first_pct, dn_first_pct | first pulse after cp_en, as a share of the final value |
| up_final_ua, dn_final_ua | final pulse current |
| up_disabled_ua, dn_disabled_ua | largest pulse current before cp_en |

`python3 benches/cp/wake.py CORNER --code N` prints them. With `--leak` the bench instead sweeps vctrl from 0.25 to 0.5 V at code 15 with cp_en low, once with up held on and once with dn held on, and prints the largest vctrl current of each and the pump's own supply current with cp_en low and high. `benches/cp/test_wake.py` tests the measurement.

## Results

Schematic, `python3 benches/cp/wake.py CORNER --code N`, before the change (60 ns after cp_en) and after it (20 ns):

| Corner | Code | Before: up, dn wake | After: up, dn wake | After: first pulse up, dn | Before: CPU, points, iterations | After: CPU, points, iterations |
|---|---|---|---|---|---|---|
| tt | 8 | 41.3, 17.8 ns | 0.31, 0.81 ns | 99.0, 99.6% | 47.6 s, 14,164, 35,389 | 14.4 s, 5,204, 13,241 |
| tt | 11 | 43.3, 17.8 ns | 0.31, 0.81 ns | 99.0, 99.7% | 44.7 s, 14,164, 35,323 | 16.7 s, 5,204, 13,153 |
| tt | 15 | 46.3, 17.8 ns | 0.31, 0.81 ns | 99.1, 99.9% | 47.1 s, 14,164, 35,593 | 14.1 s, 5,204, 13,309 |
| ss | 8 | 40.3, 25.8 ns | 0.30, 0.80 ns | 99.3, 99.5% | 40.0 s, 14,164, 35,655 | 12.1 s, 5,204, 13,326 |
| ss | 11 | 43.3, 25.8 ns | 0.30, 0.80 ns | 99.3, 99.6% | 43.5 s, 14,164, 35,755 | 12.4 s, 5,204, 13,424 |
| ss | 15 | 46.3, 26.8 ns | 0.30, 0.80 ns | 99.3, 99.7% | 50.3 s, 14,164, 35,911 | 13.8 s, 5,204, 13,489 |
| ff | 8 | 35.3, 11.8 ns | 0.31, 0.81 ns | 99.0, 99.9% | 51.1 s, 14,164, 35,458 | 13.5 s, 5,204, 13,214 |
| ff | 11 | 36.3, 11.8 ns | 0.31, 0.81 ns | 99.1, 100.0% | 47.2 s, 14,164, 35,420 | 13.1 s, 5,204, 13,281 |
| ff | 15 | 38.3, 11.8 ns | 0.31, 0.81 ns | 99.0, 100.1% | 42.0 s, 14,164, 35,368 | 13.5 s, 5,204, 13,261 |

A 60 ns run at tt and code 11 ended at the same final currents as the 20 ns run (16.091 against 16.092 uA up, 34.5 CPU s). With cp_en moved to eight places across the up and dn pulses at each corner (code 15, design runs of the same deck, 184 CPU s in all), every first pulse came within 98.6 to 101.1% of its final value. The placement with cp_en on a dn falling edge gave 99.0 to 99.7% (up) and 99.9 to 100.3% (dn).

Before and after, schematic, cp_en low for the leakage and pump supply rows (code 15, vctrl 0.25 to 0.5 V, `wake.py --leak`), every code over the control window for the current rows (`benches/cp/currents.py`):

| Figure | tt | ss | ff |
|---|---|---|---|
| Leakage into vctrl, up held on | 0.116, 0.045 nA | 10.30, 5.50 nA | 0.049, 0.051 nA |
| Leakage out of vctrl, dn held on | 0.339, 0.222 nA | 6.57, 5.29 nA | 0.095, 0.100 nA |
| Pump supply, cp_en low | 22.1, 71.6 uA | 22.5, 62.1 uA | 25.0, 90.7 uA |
| Pump supply, cp_en high | 94.7, 94.4 uA | 81.9, 81.5 uA | 120.8, 120.4 uA |
| Worst up/down difference | -0.119, -0.113% | +0.655, +0.517% | -0.065, -0.062% |
| Unit step | 1.4996, 1.4954 uA | 1.2358, 1.2329 uA | 1.9756, 1.9700 uA |
| Largest current change (code 15, top of the window) | -0.62% | -0.70% | -0.64% |

The leakage runs took 0.4 to 1.2 CPU s and 515 to 1,792 iterations each, the current runs 2.3 to 16.7 CPU s and 3,257 to 19,163 iterations. The footer lowers the sink current at the top of the window by up to 0.7%, because it raises the sink's output resistance, and the up current follows through the replica. At code 11 in the middle of the window the currents moved from 16.28 and 16.29 uA to 16.23 and 16.23 uA at tt.

Reference spur and static phase offset (`signoff sim signoff/revel_duty.toml spur --corner C`):

| Corner | Before | After |
|---|---|---|
| tt | -81.98 dBc, 7.17 ps (29.6 CPU s, 4,542 points, 14,116 iterations) | -81.98 dBc, 7.32 ps (20.4 CPU s, 4,542 points, 15,838 iterations) |
| ss | 21.19 ps (design run of the bench's two locked runs at its band, code and lock voltage, 8.2 CPU s) | -55.57 dBc, 21.57 ps (28.5 CPU s, 6,040 points, 19,658 iterations) |

The in-phase charge moved by 0.0017 fC at tt and 0.003 fC at ss, which is below the 0.01 to 0.02 fC of numerical noise that the spur bench carries in each run's charge (note "Reference spur bench").

The preset testbench (`benches/cp/preset_tb.sp`, pump disabled as a load while the preset moves vctrl, plain trap) ran at tt, ss and ff with the same levels and settling times as before (10.9, 17.1 and 13.9 CPU s, 5,044 to 5,045 points, 10,283 to 10,455 iterations). Before the change it ran at tt and ss (20.9 and 17.8 CPU s) and stopped at ff in its operating point, with a time step too small at vbn.

## Start from zero

The loop benches start the supply and bias from zero (uic) rather than from an operating point. In design runs of the wake deck started that way, with cp_en at 2 ns and code 11 (80 ns, 17,930 points, 44,079 to 44,974 iterations, 40 to 64 CPU s each), the pump current reached 5% of its final value at these times:

| Corner | Before: up, dn | After: up, dn |
|---|---|---|
| tt | 38.5, 15.0 ns | 30.5, 14.0 ns |
| ss | 40.5, 24.0 ns | 40.5, 23.0 ns |
| ff | 32.5, 10.0 ns | 21.5, 8.0 ns |

From zero the wait is now set by the bias start and by the replica amplifier, which slews vpa down from VDD (where Cc holds it at the supply step) at about 10 mV/ns, so a start from zero does not gain much at ss. A bench that solves its operating point with cp_en low, as the wake bench does, starts with the pump ready.

## Failures met

- Keeping vpa and vnl alive with only a header and a footer left psrc and nsnk held by leakage while the pump was disabled. At tt the wake transient stopped at the cp_en edge with "timestep too small" (naming vbn) when cp_en met a dn edge, and at ff the operating point with cp_en low failed through gmin and source stepping. Forcing the header on made that operating point converge. The keepers now hold both nodes. An nmos_lvt keeper on psrc did not pass 0.5 V at ff and -40 C, where the operating point failed again at the top of the window, so that keeper is nmos_slvt.
- Gating the output devices' gates instead (vpa and vnl through pass devices to the source and sink gates, parked at VDD and VSS while disabled) was numerically sound and kept every DC figure, but it moved the static phase offset at tt from 7.17 to 8.10 ps. The pass devices separate the gates from Cc and Cn, so the switch kickback is filtered less, 0.65 ps of it on the sink side. Pass devices of 16 fins still gave 7.51 ps. The sink gate and the source gate therefore stay on vnl and vpa.
- A pmos_rvt header of 16 fins alone leaked 13.0 nA into vctrl at ss and 125 C, more than the 10.3 nA of the former header and parked source in series. A pmos_sram header leaks less. With 16 fins its drop raised the worst up/down difference at tt to 0.124% (code 15, 0.5 V) against 0.119% before, and 20 fins give 0.113%.
- An nmos_slvt keeper on nsnk leaked from nout when enabled at ss enough to move the worst up/down difference to -0.43% (code 1). nmos_lvt leaks less and still holds nsnk at ff and -40 C.
- Without Cnsnk, the footer's gate edge lifted nsnk above nout, and the tt run at code 15 stopped with "timestep too small" at the cp_en edge (5 ps largest step). With 2 to 10 fF the same run completes. With cp_en low, each dn pulse now moves 0.02 fC or less through the keeper and Cnsnk, which reads as up to 0.15 uA in the bench's disabled dn figure.

## Not run

The loop benches (ten-cycle, settling, whole loop, model comparison), the spur mismatch run, the crossings and the spur bench at ff have not been run with this pump. The keepers, header and footers have no mismatch run of their own.

# Static phase offset after the junction change

## What failed

Once every transistor carried its junction areas and perimeters, the loop settled with the feedback
lagging by 22 to 29 ps at tt, outside the 20 ps lock window. The settling run at tt (`signoff sim
signoff/revel_duty.toml loop_settle --corner tt`, schematic, band 5, code 11, lock voltage 0.394 V)
ran to its 800 ns end with 22.2 ps last and worst of the last ten cycles (280,396 points, 609,106
Newton iterations, 2,830 CPU s). The whole loop at tt (`signoff sim ... loop --corner tt`) ended at
28.8 ps, 31.8 ps worst of the last ten (121,559 points, 441,551 Newton iterations, 4,284 CPU s),
while the sampled model, which has no in-phase charge, fell to 3 ps. The ss and ff settling runs
locked with under 1 ps to spare (19.4 and 19.6 ps worst). Leakage onto the filter was ruled out
(under 0.2 nA at 0.394 V, under 0.1 ps).

## Cause

The offset is the charge that the detector and pump leave on the filter with both inputs in phase.
`benches/pfd/inphase.py` measures it directly: one detector and pump for each control voltage, vctrl
held by a source, both inputs from one clock through two kit inverters each, and the charge through
the source over a reference period (code 11, design runs outside signoff). Two causes add up.

- The dump node sat at a fixed level (0.33 V at tt) set by a pmos and an nmos diode. Between
  pulses pout and nout follow dump, and each pulse pulls them to vctrl, so the charge on their
  junction and overlap capacitance changes with vctrl minus the dump level (about 2.5 fC/V). With
  ideal switch drive (15 ps edges, design runs on edited copies of the netlists) and this dump the
  charge ran from +0.21 fC at 0.25 V to -0.30 fC at 0.45 V. With dump forced to vctrl it stayed
  within 0.005 fC.
- The up switch's gate upb came through a pass gate from the latch node, while dn came from an
  inverter. upb fell from 0.6 to 0.1 V in 23 ps and rose in 34 ps, against 9 ps for dn (tt, vctrl
  0.35 V). The pmos switch conducts only once upb is a threshold under pout, near 0.1 V, so the up
  current flowed for about 12 ps less than the down current. With dump forced to vctrl and the
  detector as drawn the charge was -0.27 to -0.17 fC over the window.

The junction fields made both worse, since they load pout, nout and the detector's latch nodes.
Earlier runs of the pfd bench at tt gave -0.099 fC and a 41.6 ps reset pulse with the junction
fields removed from bias, PFD, pump and filter, against -0.271 fC and 50.6 ps with them.

## Fix

- Dump is now driven by a unity-gain follower of vctrl, a copy of the replica amplifier (nmos_slvt
  pair of four units, pmos_slvt mirror of two and two, a unit tail from vbn, about 5 uA), with
  0.5 pF on dump. The diode pair is gone. The currents that reach vctrl do not pass through dump,
  and the pump currents below are those of the earlier pump.
- upb and dnb are now inverters driven by up and dn (4-fin pmos, 3-fin nmos), in place of the two
  pass gates. Both main switches now see sharp edges. upb lags up by one inverter, so the up side
  opens its dump switch a few picoseconds before it closes the vctrl switch, which leaves a small
  positive charge (the figures below).

## Figures

In-phase charge into vctrl over one reference period, code 11, vctrl held (`python3
benches/pfd/inphase.py C`, schematic, design runs, 2,665 points each):

| Corner | vctrl 0.25 V | 0.35 V | 0.40 V | 0.45 V | CPU |
|---|---|---|---|---|---|
| tt, before | -0.087 fC | -0.253 fC | -0.342 fC | -0.414 fC | 68 s |
| tt, after | +0.051 fC | +0.062 fC | +0.067 to +0.075 fC | +0.079 fC | 43 s |
| ss, before | -0.076 fC | -0.228 fC | -0.293 fC | -0.353 fC | 50 s |
| ss, after | +0.081 fC | +0.096 fC | +0.093 fC | +0.077 fC | 55 s |
| ff, before | -0.082 fC | -0.268 fC | -0.343 fC | -0.435 fC | 60 s |
| ff, after | +0.011 fC | +0.047 fC | +0.030 fC | +0.037 fC | 59 s |

At the code 11 currents (13.3, 16.2 and 21.4 uA at ss, tt and ff) the remaining charge stands for
a feedback lead of 0.5 to 7.2 ps.

The phase detector bench (`signoff sim signoff/revel_duty.toml pfd --corner C`, schematic, code 11,
vctrl starting at 0.35 V with the filter):

| Corner | In-phase charge | Reset pulse | Charge, feedback 1 ns ahead | Charge, 1 ns behind | lead_sign_ok | CPU |
|---|---|---|---|---|---|---|
| tt, before | -0.271 fC | 50.6 ps | -15.98 fC | +15.84 fC | 1 | 10 s |
| tt | +0.030 fC | 41.6 ps | -15.74 fC | +16.23 fC | 1 | 10 s |
| ss | +0.062 fC | 56.4 ps | -12.82 fC | +13.27 fC | 1 | 14 s |
| ff | +0.018 fC | 32.0 ps | -20.80 fC | +21.57 fC | 1 | 13 s |

Each run took 2,678 points and 6,224 to 6,363 Newton iterations. With the feedback ahead the down
pulse runs while the up current goes to dump, and the follower, limited by its 5 uA tail, lets dump
rise by up to 70 mV in 1 ns. pout then carries that step into vctrl when the reset pulse closes the
up switch, so the charge of a leading feedback is about 1 to 2% smaller than that of a lagging one.
With vctrl held at 0.35 V the two gave -16.05 and +16.19 fC for the first pulse.

Other runs at tt on the new schematics:

- Spur bench (`signoff sim ... spur --corner tt`, band 6, 0.278 V): in-phase charge +0.044 fC,
  static phase offset -2.73 ps (feedback leading), -86.6 dBc (6,776 points, 23,035 Newton
  iterations, 74 CPU s). The earlier run recorded in this note and in the README gave -0.123 fC,
  8.8 ps and -79.1 dBc.
- Pump currents (`python3 benches/cp/currents.py C`, codes 1 to 15 over the window): unit step
  1.4954, 1.2316 and 1.9700 uA at tt, ss and ff, worst up/down difference -0.11, +0.55 and
  -0.06%, and code 11 at 16.23 uA up and down at 0.35 V and tt (17 to 32 CPU s). The note "Charge
  pump wake after cp_en" gives 1.4954, 1.2329 and 1.9700 uA and -0.113, +0.517 and -0.062% for the
  pump before this change.
- Model bench (`signoff sim ... model --corner tt`): bandwidth 8.88 to 10.17 MHz, phase margin
  68.3 degrees (33,612 points, 122,440 Newton iterations, 292 CPU s). The output of this run no
  longer exists, so its cold-start figure is not given here. The CI run on 6bc3882 gives 2.599 us
  at tt (model bench).

Settling runs (`signoff sim signoff/revel_duty.toml loop_settle --corner C`, schematic, start 40 mV
under the lock voltage), each stopped once lock had held ten reference cycles:

| Corner | Locked | Lock time | Last phase error | Worst of last ten | Points | Newton iterations | CPU |
|---|---|---|---|---|---|---|---|
| tt, before | 0 | not locked by 800 ns | 22.2 ps | 22.2 ps | 280,396 | 609,106 | 2,830 s |
| tt | 1 | 344.9 ns | 8.0 ps | 17.6 ps | 142,410 | 315,030 | 1,241 s |
| ss, before | 1 | 632.7 ns | 17.2 ps | 19.4 ps | | | 2,658 s |
| ss | 1 | 488.7 ns | 10.7 ps | 18.0 ps | 192,300 | 424,990 | 1,749 s |
| ff, before | 1 | 348.8 ns | 19.1 ps | 19.6 ps | 145,040 | 319,562 | 1,373 s |
| ff | 1 | 216.8 ns | 4.2 ps | 17.3 ps | 99,612 | 222,490 | 862 s |

The worst of the last ten cycles is the tail of the approach, since the run stops as soon as the
window has held for ten cycles. The ss figures before the change are from the CI run on 7dd861b.

The whole loop at tt (`signoff sim signoff/revel_duty.toml loop --corner tt`, band 5, code 11,
preset 0.390 V, 200 ps lead) locked at 226.9 ns at 3.2508 GHz, with 9.7 ps last and 18.6 ps worst
of the last ten cycles, and stopped at 268.8 ns once lock had held. The comparison with the sampled
model gave 3.9% (13.7% before). The transistor loop cost 89,774 points, 325,534 Newton iterations
and 2,700 CPU s, and the whole bench 123,386 points, 447,978 Newton iterations and 3,012 CPU s.

## Rejected

- Tying dump to the replica node through 100 kOhm with 0.5 pF, which needs no amplifier, gave the
  same in-phase charge. During a lag the down current still leaves dump, and the average of it
  flows out of the replica node, so the replica amplifier raises the up current. With the feedback
  1 ns behind for 19 cycles (vctrl held at 0.35 V) the up charge per cycle rose from 16.5 to
  17.3 fC and dump fell to 0.20 V, against 16.2 to 16.1 fC with the follower.
- Deriving up from upb (upb two inverters from the latch node, up a third) closes the vctrl switch
  before the dump switch opens, but the charge then rose with vctrl, from -0.012 fC at 0.25 V to
  +0.137 fC at 0.45 V at tt, so it was not kept.
- The output inverter of upb at nfin 2 (nmos) or nfin 3 (pmos) moved the charge by no more than
  the 0.01 to 0.02 fC spread between runs.

## Not run

The spur bench at ss and ff, the spur mismatch run, the ten-cycle runs, the whole loop at ss and
ff, the crossings, the pump's wake and preset testbenches and a mismatch run of the follower were
not run with the new schematics.

# Whole loop: run cost

## What failed

The first whole loop at tt cost 1,796 to 2,440 CPU seconds (191,154 accepted points, 652,698
Newton iterations at a 2 ps largest step over 380 ns), against the 20 CPU minutes that CI can give
it. Almost all of that time is the evaluation of the BSIM-CMG devices: in every log the matrix load
time is 85 to 90% of the analysis time, and the step stays at its largest value for the whole run,
because some block switches at every moment.

## What was tried

Each attempt ran the N = 13 deck at tt on this machine, which other runs shared, so CPU seconds
move by up to 30% between runs of the same deck. Steps and options were compared on the first
30 ns with both decks running side by side.

| Attempt | Accepted points | Newton iterations | CPU s | Outcome |
|---|---|---|---|---|
| 2 ps, trap (first 30 ns) | 15,104 | 51,364 | 251.6 | reference |
| 3 ps, trap (first 30 ns) | 10,110 | 37,214 | 177.6 | 1.42 times cheaper, kept |
| 3 ps, reltol=2e-3 (first 30 ns) | 10,109 | 36,899 | 188.4 | no gain |
| 2 ps, KLU | | | | same rate as Sparse on the first 14 ns, dropped |
| 4 and 5 ps, with KLU, xmu, gear or a supply ramp | | | | stopped with "Timestep too small" (see loop-timestep.md) |

The run length was cut in three ways:

- The control block pauses half a reference period after every reference edge, compares the
  last feedback edge with the last reference edge, and ends the run once eleven cycles in a row
  are within 20 ps. The bench then judges lock from the data exactly as before, so the figure
  keeps its meaning and a pause that stops too early can only fail the run.
- The reference is held low until the bias has started and is then placed a chosen time before
  the feedback edge, so the starting phase error is set, not left to the divider's start-up.
- The band, pump code and preset come from a ring run at the corner and the logic's band search,
  as the sequencer would set them.

## A start that ran away

The first starts put the preset above the lock voltage and the first reference edge after the
first feedback edge (feedback leading, 0.6 and 1.8 ns), because both errors then ask for down
pulses. On transistors the loop slipped cycles for 400 ns and the control voltage rose. The
detector drops dn when fbclk falls, one ring cycle after its rising edge, and keeps up high for the
whole high time of the reference, so a feedback edge that leads by more than one ring cycle gives
a net up pulse. The start now has the preset 40 mV below the lock voltage and the reference edge
1.0 ns ahead of the feedback edge, the side on which the detector's sign holds over the whole
period. The detector has since been given static latches (design review D-1), after which only
a leading start gives the right sign (below).

A second fault was in the start itself. Setting the bias nodes to their operating point with
`.ic` let the pump's gate coupling lift vbp to 1.0 V at the supply step. At 3 ns vbp was still at
1.0 V and the ring ran 6% slower than the ring run predicts at that vctrl. The bias now starts from
zero and the reference waits 5 ns for it.

## Why the preset start locked late

The runs with the preset 40 mV below the lock voltage and the feedback lagging by 1.0 ns locked at
341.6 ns before the detector was given its static latches and at 397.7 ns after (design runs
`build/run/loop/final_tt` and the signoff run of `benches/loop/loop.py`, read again here). The
second run's data show three causes, none of them in the loop's own settling:

- The pump was on while the reference was held low. The latched detector holds dn from the first
  feedback edge until a reference edge comes, so the pump pulled vctrl from 0.371 V to 0.305 V
  between 10.6 and 16 ns, before the first reference edge.
- The first reference edge met a detector that already held dn. It reset the detector, and the
  next feedback edge, 1 ns later, set dn again until the following reference edge, so a 1 ns lag
  was taken as a 3 ns lead. The loop slipped in its second cycle and swung to -1.8 ns, then to
  +1.24 ns, and the last 250 ns were the tail of that swing. Only a leading start gives the
  detector the right first state.
- The bias starts from zero and settles with a time constant near 10 ns. With the pump off and
  the filter at 0.4111 V (the ring run's lock voltage for 3.25 GHz, band 5) the ring in the core
  ran at 3.55 GHz at 5 ns, 3.272 GHz at 30 ns and 3.264 GHz from 55 ns on (design run
  `build/run/loop/diag_pumpoff`, 60 ns, pump held off). A reference started at 5 ns therefore
  met a ring 5 to 8% fast. Settled, the ring in the core runs 0.44% above the ring run's
  prediction at that voltage.

The same causes explain the model comparison at tt, which started at 5 ns with a 1 ns lead and had
not locked by 394 ns. A bias started from its operating point instead (`.ic` on vbn and vbp, pump
off) lifted vbp to 1.05 V at the supply step, and it came down only after 18 ns (design run
`build/run/loop/diag_biasic`, 30 ns), so that start is no quicker.

## Phase-step start

The loop now starts from the product's preset instead (note "Loop start from the product's
preset"). This section records the phase-step start that came before it.

The start then followed the sequencer. The filter started 4 mV below the ring run's lock voltage and the pump
is held off (cp_en low, through kit inverters) while the reference is held low. The reference
waits 60 ns for the bias. Its first edge is placed 200 ps after a feedback edge, so the feedback
leads and that edge clears the latched dn. cp_en rises 10 ns before the alignment time.

The pump wakes slowly after cp_en rises, because the disabled pump parks its reference current
mirror. On its own, with up held on, it gave under 0.01 uA for 15 ns and reached its 16.3 uA
only 50 ns after the enable (design run `build/run/loop/pumpstart`, tt, code 11). In the loop,
where its switches toggle, it acted fully from about 16 ns after the enable. Until then the
phase error grows by the ring's frequency error, about 17 ps a cycle at tt.

## Attempts

Each tt attempt is the loop bench through `signoff sim signoff/revel_duty.toml loop --corner tt
--at n=13` (N = 13, band 5, pump code 11), on this machine shared with other runs, with the
model bench's block runs (120 to 390 CPU s) not counted below.

| Attempt | Start | Accepted points | Newton iterations | CPU s | Outcome |
|---|---|---|---|---|---|
| 1 | 40 ns wait, 400 ps lead, cp_en 1 ns after the first reference edge | 84,115 | 305,065 | 2,233 | locked at 209.9 ns, run 251.9 ns. The error grew to 482 ps before the pump woke and overshot by 32 ps, which took 20 cycles to fall under 20 ps |
| 2 | 40 ns wait, 200 ps lead, cp_en 10 ns before the alignment | 45,312 | 164,645 | 1,330 | lock held from 93.7 ns, run 135.7 ns. The error grew from -214 to -230 ps and then fell without crossing zero, because the ring ran 0.49% fast, so the comparison had no zero crossing and the bench exited without figures |
| 3 | 60 ns wait, as attempt 2 | | | | stopped at the alignment, because the model showed no zero crossing for a 200 to 300 ps lead with the ring 0.44 to 0.75% fast at any corner |
| 4 | 60 ns wait, preset 4 mV below the lock voltage, 200 ps lead, cp_en 10 ns before the alignment | 100,191 | 368,092 | 2,685 | locked at 258.0 ns, run 300.0 ns, 3.25047 GHz, 13.6 ps last and 18.8 ps worst of the last ten, 49.97% duty, 0.420 mW. The ring ran 0.31% slow at the start and the error overshot to 81 ps, whose tail set the lock time. Agreement 33.8% |

The same start at ss and ff, through the same command with `--corner ss` and `--corner ff`:

| Corner | Accepted points | Newton iterations | CPU s (loop, blocks) | Outcome |
|---|---|---|---|---|
| ss, 3 ps | 71,460 | 253,340 | 1,891, 181 | 150 ns after the first reference edge, not locked (phase error 53 ps and falling), agreement 34.9% |
| ff, 2 ps | 96,239 | 333,611 | 2,509, 187 | lock held from about 150 ns, run 192.2 ns. The pump woke before the first reference edge and dragged vctrl down through the latched dn, so the ring ran at 3.015 GHz (7.2% slow) when the reference started. The error jumped from -211 to +267 ps in one cycle and never crossed zero, so the bench exited without figures |

At the first runs' ss and ff starts (40 ns wait, 400 ps lead) the loop cost 1,908 CPU s (ss,
64,786 points, 150 ns after the first reference edge) and 2,489 CPU s (ff, 89,997 points,
locked within the 150 ns).

## Cost against the budget

The whole loop costs 9 to 12 CPU s a nanosecond on this machine at 3 ps (about 27 ms an
accepted point and about 7 ms a Newton iteration), more than twice the 3.2 ms an iteration of
the first loop's runs, because the machine was shared with other runs throughout.
The 60 ns that the bias needs before the reference starts alone cost 550 to 700 CPU s. No start
found here brings the tt run under its 20 CPU minutes at this rate, and the three corners together
cost about 131 CPU minutes against the bench's 40 (block runs included).

These changes were found to be needed and have not been run:

- At ff the pump wakes within 12 ns of its enable, so cp_en must rise after the first reference
  edge there (as in the first runs) or closer to it.
- At tt a preset 4 mV below the lock voltage made the ring 0.31% slow at the start and the
  overshoot 81 ps, whose tail sets the lock time. A 2 to 3 mV offset, as the model gives it, would
  still cross zero with less overshoot.

## Bias start

The decks started every node but the filter and one ring node from zero under `uic`, with the
supply stepping from zero at the first time point. The bias then settled over 20 to 40 ns and the
pump's up-source gate (vpa) slewed from VDD at about 10 mV/ns, so the ten-cycle run waited 50 ns,
the settling run 45 ns and the whole loop 60 ns before the reference started. A start with `.ic`
on the bias nodes alone had been tried and dropped, because the supply step kicked vbp to 1.0 V
(above).

The three decks now run an `op` of the bias, pump and V-to-I alone in the same bench run, at the
preset vctrl with the pump disabled and its switches open (`bias_start` in benches/loop/loop.py),
and start the supply and every node of those blocks from it, held there through 0.1 S for the
first 20 ps as in the ring's tuning runs. Because the supply no longer steps, nothing is kicked.
In the ten-cycle runs vpa stayed at 0.4519 V (tt) and 0.4558 V (ss) from the first step, where it
had taken 40 ns to come down from 0.70 V, and the bench's check on its slope passes. The waits are
now 8 ns (ten cycles), 10 ns (settling run) and 20 ns (whole loop).

The ten-cycle run also ends at its tenth cycle: it pauses half a period before the eleventh
reference edge, waits for the next feedback edge, and stops 0.1 ns after that edge or after the
eleventh reference edge, whichever is later. It used to run to half a period past that reference
edge.

The ring's tuning points that set the band and the lock voltage in every loop bench stop on their
fifth rising edge instead of running to a guessed length (note "Ring bench: run cost"), which cut
them from 50 to 18 CPU s in a ten-cycle run.

| Run | First reference edge | End | Accepted points | Newton iterations | CPU s |
|---|---|---|---|---|---|
| loop_cycles tt, N = 13, before | 54.14 ns | 96.14 ns | 36,744 | 134,121 | 1,046.6 |
| loop_cycles tt, N = 13, bias start | 13.89 ns | 53.99 ns | 20,639 | 74,977 | 572.4 |
| loop_cycles ss, N = 8, before | 55.41 ns | 97.41 ns | 38,659 | 127,156 | 927.6 |
| loop_cycles ss, N = 8, bias start | 15.55 ns | 55.65 ns | 22,785 | 74,894 | 520.9 |
| loop_cycles ff, N = 13, bias start | 13.77 ns | 53.87 ns | 29,818 | 103,520 | 812.8 |

Each row is one `signoff sim signoff/revel_duty.toml loop_cycles --corner C --at n=N` on the
schematics (build/cost-cycles-tt13-before, -tt13-after, -ss8-before, -ss8-after, -ff13-after),
two runs side by side on a machine that other runs loaded to about 7 of its 8 cores (load average
6.6 to 7.3), so the CPU seconds are higher than on an idle machine. The ff run has its 2 ps
largest step and no run before the change. It met both rows (count_error 0, correction_ok 1,
0.848 mW, phase error 240 ps in the first cycle and -93 ps in the tenth, clkout duty 50.6%). The
runs at tt N = 8, ss N = 13 and ff N = 8 were not made with the new start.

The printed figures of those runs:

| Figure | tt N = 13 before | tt N = 13 after | ss N = 8 before | ss N = 8 after |
|---|---|---|---|---|
| count_error, correction_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| power_mw | 0.6188 | 0.6181 | 0.5047 | 0.5043 |
| freq_ghz | 3.2687 | 3.2716 | 2.0143 | 2.0154 |
| start_freq_error_pct | -0.400 | -0.082 | 0.070 | 0.242 |
| duty_pct | 50.05 | 53.77 | 51.20 | 55.26 |
| first_phase_error_ps | 236.6 | 239.3 | 233.0 | 235.3 |
| last_phase_error_ps | 14.8 | -18.5 | -40.0 | -57.5 |
| filter_change_mv | 1.064 | 0.774 | 0.458 | 0.377 |

The rows (count, correction, power) keep their values. The clkout duty moved, because the
corrector's verr preset is released with the wait, at 8 ns, and its detectors and OTA, which
start from zero, take about 25 ns after the release to bring the duty within 0.3% of 50%. Before,
they had 50 ns under the preset and the duty over the ten cycles was 50.05%. A settled corrector
in the ten cycles would need the preset released about 30 ns before them, which costs about 30 ns
of simulation a run. The ring's frequency before the first reference edge differs by 0.3% between
the starts (the corrector's load on the tap and vctrl after the following pulses), which moves
the phase error of the last cycles and the filter change.

The settling run was made once with the new start, at ff, where it locks (`signoff sim
signoff/revel_duty.toml loop_settle --corner ff`, schematic, build/cost-settle-ff-after, beside
the tt loop run). Its first reference edge came at 18.1 ns and it locked at 314.2 ns, 296.0 ns later, with
19.2 ps last and 19.8 ps worst of the last ten cycles, and ended at 352.1 ns (129,020 points,
283,790 Newton iterations, 1,159.1 CPU s, 1,090.1 of them in the settling transient). In the CI
run on 7dd861b, with the 45 ns wait, it locked at 348.8 ns with 19.1 and 19.6 ps (1,747 CPU s
under CI's load), and the ff runs of note "Settling run with a behavioural oscillator" had their
first reference edge at 56.7 ns. The saving is the wait, about 38 ns or 11% of a run that locks. At tt the run does not lock and goes on to 800 ns, so the wait is 5% of it. The
tt and ss runs were not made.

The whole loop was run once with the new start, at tt (`signoff sim signoff/revel_duty.toml loop
--corner tt`, schematic, build/cost-loop-tt-after, N = 13, band 5, code 11, preset 0.3898 V). A
design run of the same deck with the pump held off (schematic, 45 ns, 507.7 CPU s, a script
outside the project)
showed the ring in the core at 3.2352 GHz at 10 ns and 3.2348 +- 0.0002 GHz from 14 to 42 ns, so
the wait is 12 ns. The first reference edge came at 14.41 ns and the run went to its end at
316 ns (the wait, one reference period and 300 ns, as before), against 364 ns with the 60 ns wait.
The CI run's CPU seconds were taken under CI's full load, so the points and Newton iterations
are the figures to compare (0.84 and 0.85 of the CI run).

| Run | Accepted points | Newton iterations | CPU s |
|---|---|---|---|
| loop tt, CI run on 7dd861b (60 ns wait, blocks included) | 155,171 | 563,581 | 4,532 |
| loop tt, bias start (blocks included) | 129,675 | 476,596 | 3,295.1 |
| the same, whole-loop transient alone | 105,551 | 384,298 | 3,071.4 |

The loop did not lock, as before: 3.25025 GHz, 29.0 ps last and 31.9 ps worst of the last ten
cycles at the end, against 28.8 and 31.8 ps in the CI run, 49.75% duty, 0.616 mW. The ring ran
0.48% slow before the reference started. agreement_error_pct was 14.9% (row limit 20%), worst in
the overshoot: the transistor loop peaks at 114 ps and the model at 86 ps, and the difference is
the 29 ps of static phase offset that the transistor loop settles to and the model does not have
(note "Static phase offset after the junction change"). No run of the 60 ns start on the
present netlists gave an agreement figure to compare with. The model figures of the same run
(bw_min_mhz 8.8858, bw_max_mhz 10.170, pm_min_deg 68.35) are within 0.04% of a model bench run at
tt before the change (build/cost-model-tt-before, 8.8826, 10.169, 68.35), whose ring block cost
239.9 CPU s against 170.0 s.

## Lead-in of the ten-cycle run

In the CI run on fa06732 the six ten-cycle runs cost 75.2 CPU minutes against their share of 60.
Every run spent its points at its largest step from start to end (18,019 to 18,567 points of the
transient at 3 ps over 54 to 55.5 ns, 26,944 and 27,521 at ff over 55 ns at 2 ps), and its tuning
points and bias operating point cost 22 to 56 CPU s of the 571 to 961. The ten cycles are 40 ns,
so the only lever left was the 13.7 to 15.5 ns before the first reference edge. The largest step
stays at 3 ps (2 ps at ff), and the saved vectors cost nothing measurable.

That lead-in waited for a feedback edge past 8 ns and for the edge after it, and placed the
reference one more feedback period on. The run now takes the divider's first whole output edge
(the first after 1 ns), gives it the following pulse, and predicts the next feedback edge from
the tap's last three periods before that edge. In the CI data that prediction fell 5 to 20 ps
ahead of the real edge, because the following pulse's dn charge slows the ring a little, so the
first phase error is 238 to 254 ps instead of 237 to 240 ps. The first reference edge now comes
at 5.8 to 6.9 ns and the transient ends at 46 to 47 ns.

Schematic, `signoff sim signoff/revel_duty.toml loop_cycles --corner C --at n=N -j 1`, two runs
side by side on a machine that other runs loaded to 9 or 10 processes on its 8 cores at the
start. Points are the bench's total, tuning points included, and the transient's alone.

| Run | Points, CI | Points, now | Transient points, CI and now | CPU s, CI (loaded) and now (loaded) |
|---|---|---|---|---|
| tt, N = 13 (build/cost-lc-tt13) | 20,630 | 17,958 | 18,019, 15,347 | 571.3, 546.7 |
| tt, N = 8 (build/cost-lc-tt8) | 22,528 | 19,867 | 18,524, 15,863 | 690.9, 695.5 |
| ss, N = 8 (build/cost-lc-ss8) | 22,772 | 20,112 | 18,567, 15,907 | 693.7, 677.7 |
| ss, N = 13 (build/cost-lc-ss13) | 21,979 | 19,288 | 18,102, 15,411 | 716.7, 446.0 |
| ff, N = 13 (build/cost-lc-ff13) | 29,796 | 25,805 | 26,944, 22,953 | 881.1, 680.8 |
| ff, N = 8 (build/cost-lc-ff8) | 32,151 | 28,165 | 27,521, 23,535 | 961.2, 721.0 |

The points fell by 12 to 13% and the transient's by 14 to 15%. The six runs cost 3,768 CPU s (62.8 minutes) against 4,514 s (75.2 minutes) in CI, both loaded. The CPU seconds of a run change by up
to 30% with the load, so the points are the figures to compare. At CI's rate a ten-cycle run
would now cost about 0.86 of what it did, about 65 CPU minutes for the six, still over the share
of 60 under CI's load.

| Figure | tt N = 13, CI / now | ss N = 13, CI / now | ff N = 13, CI / now | ff N = 8, CI / now |
|---|---|---|---|---|
| count_error, correction_ok | 0, 1 / 0, 1 | 0, 1 / 0, 1 | 0, 1 / 0, 1 | 0, 1 / 0, 1 |
| power_mw | 0.6194 / 0.6147 | 0.4949 / 0.4849 | 0.8474 / 0.8458 | 0.7864 / 0.7849 |
| freq_ghz | 3.2743 / 3.2753 | 3.2640 / 3.2643 | 3.2793 / 3.2811 | 2.0184 / 2.0193 |
| start_freq_error_pct | 0.058 / 0.479 | -0.720 / -0.401 | 0.530 / 1.110 | 0.570 / 1.044 |
| duty_pct | 50.83 / 55.16 | 52.94 / 56.15 | 49.86 / 52.67 | 50.15 / 51.57 |
| first_phase_error_ps | 239.6 / 246.2 | 238.9 / 238.4 | 239.8 / 254.4 | 239.3 / 249.0 |
| last_phase_error_ps | -51.5 / -56.6 | 75.3 / 71.2 | -119.7 / -127.3 | -126.4 / -133.6 |
| filter_change_mv | 0.850 / 0.802 | 1.495 / 1.429 | -0.354 / -0.413 | -0.358 / -0.431 |

Every cycle counted N and every judged cycle moved the filter against its error. The power fell
by 0.2 to 2.0%, away from its limit. The cause is the corrector, which starts from zero with the
rest of the core: its first cycles now come 6 ns after the start instead of 14 ns, and the clkout
duty of the first reference cycle was 83% at tt (N = 13) against 56% in the CI run, which lowers
the buffer's share of the power in that cycle (0.579 against 0.619 mW). Over the last three cycles
of the tt run (N = 13) the duty per cycle is within 0.1 point of the CI run's and the power within
0.1% (only that run and ff, N = 8, were compared cycle by cycle). The start frequency is now
taken from the tap over the N ring cycles before the first reference edge, because only the
divider's start edge and its first whole edge lie before that edge, so it is not the same span as
in the CI run.

The N = 8 runs at tt and ss (build/cost-lc-tt8, build/cost-lc-ss8) gave count_error 0 and
correction_ok 1, power 0.5916 and 0.5056 mW (CI 0.5926 and 0.5062), first phase error 243.4 and
238.4 ps, last -108.3 and -97.3 ps (CI -103.5 and -94.6), duty 53.72 and 56.73% (CI 50.74 and
52.17).

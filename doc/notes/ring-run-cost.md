# Ring bench: run cost

## What failed

The nine ring runs (tt, ss and ff at -40, 25 and 125 C) cost 4,114 CPU s in the CI run on 7dd861b,
about 2.7 times their cost before the unit-device V-to-I and ring and the junction fields, against
a share of 50 CPU minutes for all the block benches together (ring, ring_mismatch, model, spur,
spur_mismatch, pfd and dcc_preset).

## Where the time went

A run measures 16 tuning points, every band at both ends of the control-voltage window, each in
its own transient of the bias, V-to-I and ring with the tap's loads. Every point ran gear at a
3 ps largest step, and the step stayed at 3 ps throughout, so a point's cost follows its
simulated time. The length of each run was guessed: the fastest band of each end was sized for
2 GHz, so band 7 ran 2.75 ns where it needed 0.8 to 1.8 ns, and each slower band was sized from
the band above it divided by 1.2, for 5.5 of its own cycles. The slow bands dominate. At ss and
-40 C band 0 at the foot of the window ran 9.5 ns (3,184 points, 1.75 ns a cycle) and the eight
bands at 0.20 V took 62% of the points. Every point at 3 ps had 140 to 580 steps a cycle in the
slow bands, where 50 is enough.

## Fix

- Each point pauses on every rising edge of the tap and stops on the fifth, which holds the two
  skipped start-up edges and the two measured cycles. The guess now only sets a time limit at
  twice its old length, and a point that reaches it is run again as before. The first pause comes
  at 30 ps, after the start clamp, because a first pause on the tap's level came at the first
  time point, where `time` is still a scalar and the control block's indexing stopped the run.
- A band slower than one already measured at the same control voltage runs with a largest step
  of 1/(120 f), where f is the faster band's frequency, so it gets about 140 steps a cycle, up to
  6 ps. It falls back to 3 and then 2 ps on 'Timestep too small', as before. The fastest band of
  each end, and every point of the loop benches' band search, keep 3 ps.
- In ring_mismatch the seeds' step is sized from the nominal frequency times 1.25.

At tt, steps of 8 to 11 ps stopped with 'Timestep too small' on vbn in bands 0 to 2 at 0.20 V
(band 0 at 10 ps stopped at 2.63 ns), and 6.5 ps ran. With 80 steps of the faster band's cycle
(about 100 of the point's own) the frequencies moved by up to 0.12% against 3 ps and the least
band overlap at ss and -40 C by 0.11 points (0.34% of its value), so the bench takes 120.

## Results

Schematic, `signoff sim signoff/revel_duty.toml ring --corner C --at temp=T`, before the change in
a copy of the committed tree, on a machine that other runs loaded to about 7 of its 8 cores.

| Run | Simulated ns | Accepted points | Newton iterations | CPU s | f_low_ghz | f_high_ghz | overlap_min_pct | kvco_3g25_ghz_per_v |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C, before (build/cost-ring-tt25-before) | 46.4 | 15,716 | 53,289 | 166.5 | 0.9220 | 5.4339 | 40.17 | 5.511 |
| tt, 25 C, after (build/cost-ring-tt25-after) | 35.2 | 9,208 | 32,799 | 111.9 | 0.9217 | 5.4339 | 40.16 | 5.511 |
| ss, -40 C, before (build/cost-ring-ss-m40-before) | 66.6 | 22,456 | 72,299 | 191.2 | 0.5714 | 4.1415 | 32.39 | 6.055 |
| ss, -40 C, after (build/cost-ring-ss-m40-after) | 53.7 | 11,612 | 39,847 | 135.5 | 0.5713 | 4.1412 | 32.41 | 6.053 |

No point was run again at a shorter step. The three row figures moved by 0.03% at most, and every
band end by 0.054% at most. The points fell to 0.59 (tt) and 0.52 (ss) of their number and the
Newton iterations to 0.62 and 0.55, because a longer step needs more iterations a point (3.6
against 3.4 at tt, 3.4 against 3.2 at ss). A run costs about 0.6 of what it did, not the third that the block benches' share
needs. What remains is about 4.5 cycles a point at 140 to 290 steps a cycle, and the slow bands
can't take a longer step. The other seven ring runs were not made.

The mismatch bench gains more, because its nominal runs were sized from 2 GHz (band 7) and
0.6 GHz (band 0). Design runs of `benches/ring/ring_mismatch.py --corner C --set temp=T`, one seed
at a time, before the change in a copy of the committed tree:

| Run | Accepted points | Newton iterations | CPU s | Worst seed | sigma of ln f |
|---|---|---|---|---|---|
| ss, -40 C, band 7 high end, before | 6,623 | 24,777 | 56.7 | 3.7786 GHz | 5.839% |
| ss, -40 C, band 7 high end, after | 4,135 | 15,503 | 37.4 | 3.7788 GHz | 5.842% |
| ff, 125 C, band 0 low end, before | 17,733 | 57,475 | 111.9 | 1.7537 GHz | 5.650% |
| ff, 125 C, band 0 low end, after | 7,659 | 26,207 | 61.5 | 1.7532 GHz | 5.648% |

The model, spur and loop benches measure the ring through the same module
(benches/ring/tuning.py). The model bench's ring block at tt cost 239.9 CPU s before and 170.0 s
after, and the ten-cycle runs' tuning points 50 and 18 CPU s (note "Whole loop: run cost"). The
spur benches were not run.

## Block benches against their share

In the CI run on fa06732 the block benches cost 56.5 CPU minutes against their share of 50: the
nine ring runs 1,662 CPU s, the three model runs 635 (about 150 s each in their 24 tuning points),
dcc_preset 366, spur_mismatch 322, ring_mismatch 172, spur 174 and pfd 56. The tuning points are
about 2,400 CPU s of that sum. Every other run is pinned at its largest step over a length that
its row sets (dcc_preset runs 98 ns at 4 ps for the duty 90 ns after the preset, and each spur run
7.4 ns at 5 ps for one settling and one measured reference cycle).

A tuning point runs at its largest step from start to end (295 points for 0.83 ns at 3 ps in
band 7 at 0.5 V, tt, 25 C, 822 points for 4.8 ns at 6 ps in band 0 at 0.2 V), so its cost is the
2.5 periods before the two measured ones. We read the tap of the 144 points of the CI ring runs to
see whether one skipped edge would do: measuring from the second rising edge instead of the third
would move the frequency by up to 1.3% (band 0 at 0.465 V, ss, 125 C), and the two periods that
are measured now still differ by 0.14% in the median and 0.41% at most (ff, 125 C, band 7). The
bias and V-to-I nodes all start at their operating point, so what still settles is inside the ring
and its tap loads, which start from uic. No change was made to the tuning points, and the block
benches were not run again.

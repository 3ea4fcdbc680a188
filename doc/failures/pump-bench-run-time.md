# Pump bench run time

## What was seen

The pump bench held four pumps in one deck: the one under test behind the PFD and the converter, two pulsed at fixed duties and one with static inputs. A run took 5 to 6.5 minutes on one core, about 7 s for each operating point and 2.3 s for each simulated nanosecond, and it took 5.4 minutes at slow. Sign-off runs it at three corners and for 20 mismatch samples at slow, about 100 CPU minutes, which does not fit in the 45 minutes on 8 cores that CI allows for the whole run.

In the last 20-sample run at slow, sample 11 stopped at 0.555 V with "too few cycles or a wrong slope near balance", because its balance point lay between the first two cycles of the sweep. Sample 8 put the balance point at 1.15 V at 36.4 ps, near the end of that sweep at 42 ps, and the bench printed a figure from a line through three cycles below the crossing and one above it.

Splitting the deck showed that the figures depended on what else the deck held. With the same pump and the same windows, the deck with one pump gave offsets of -19.5, 1.5 and -2.7 ps at slow and a gain of 319 uA, against -17.8, 3.6 and -1.3 ps and 293 uA from the deck with four. The duty ratios at typical moved by up to 1%. Both decks let the step grow to 20 ps, and the other devices changed where the steps fell.

## Cause

Every transient carried all four pumps, although each figure reads only one or two of them. The net charge of a cycle is the difference of two pulses of about 60 fC, so a 1.5 fC error from a coarse step moves the balance point by 2 ps and a duty ratio by 1.5%. The sweep at 1.15 V ran from -55 to +42 ps, while the mismatch samples at slow spread the balance point from -19 to +36 ps.

## Fix

The bench is split in two, and each deck holds only the pumps its figures read.

| Bench | Deck | Figures |
|---|---|---|
| pump | the pump behind the PFD and the converter, into the loop filter | static_phase_error_ps, offset_low_ps, offset_mid_ps, offset_high_ps, gain_a, ripple_mv, kvco_mhz_v, spur_dbc, ivcca_ua, ivdd_ua |
| pump_duty | the two duty pumps with their detector copies and filter copies, and the static pump | icp_up_ua, icp_down_ua, the four mismatch_*_pct, the six duty_*_ratio |

The step in every sweep and duty run is capped at 5 ps. With a 10 ps cap the offsets at slow were 0.5 ps from those at 5 ps, and the gain agreed within 0.1%. The earlier four-pump deck with the same 5 ps cap gave 3.2 and -18.5 ps at 1.15 and 0.555 V and a gain of 312 uA at slow, within 0.1 ps and 0.1% of the pump bench. Its duty ratios at slow were within 0.05% of those of the duty bench at 50 and 90%, so the split itself does not move the figures.

The sweep at 1.15 V now runs to +62 ps. A sweep now stops with an error that gives its span and the balance point, unless the net charge changes sign exactly once and the fit has two cycles on each side of the crossing. All three duties read the last four of 17 cycles, from 26.5 ns. With the 20 ps step at typical, the 10% ratios moved by 0.1% against a read from 30.5 ns.

| Run | Run time | Figures |
|---|---|---|
| pump at slow, before the split | 5.4 min | offsets -17.8, 3.6 and -1.3 ps, gain 293 uA, spur -95.9 dBc |
| pump at slow | 2.5 min | offsets -18.6, 3.1 and -1.2 ps, gain 312 uA, spur -95.3 dBc |
| pump at typical | 3.1 min | offsets -7.3, 13.7 and 15.5 ps, gain 347 uA, spur -86.1 dBc |
| pump at fast | 2.7 min | offsets -2.8, 19.7 and 22.0 ps, gain 345 uA, spur -77.8 dBc |
| pump_duty at slow | 5.8 min | up 1.007, 1.009 and 0.964, down 0.989, 1.005 and 0.994 at 10, 50 and 90% |
| pump_duty at typical | 5.1 min | up 1.053, 1.011 and 0.936, down 1.138, 1.007 and 0.986 |
| pump_duty at fast | 6.1 min | up 1.058, 1.012 and 0.917, down 1.171, 1.008 and 0.983 |

The offsets are listed at 0.555, 1.15 and 1.745 V. Each run used one core, from `signoff sim signoff/pll16g.toml pump --corner slow --samples 0 -j 1` and the same for the other benches and corners.

## Still open

The sliding sweep does not give the balance point of a pump held at one phase. At slow and 1.15 V, with the 5 ps step and the fb period equal to the reference, fb held near 3 ps gave 3.2 to 3.4 fC a cycle from 17 to 42 ns, and fb held near 17 ps gave 8.5 to 9.0 fC. A line through the two puts the balance point near -6 ps, where the sweep gives 3.1 ps. With the 20 ps step, a sweep that started 50 ps later gave 3 fC more at the same phase. So the net charge of a cycle depends on the phases of the cycles before it, and the charge at 17 ps was still rising after 40 ns. The 20 ns sense filter in front of the servo is the likely cause, but it has not been shown. The offset figures need runs at a held phase, settled for several of its time constants, before they can stand for the locked loop.

## Oxide rows and the restore drivers

The thin-oxide stress check reads about a hundred node pairs from each sweep, which costs well under a second. The restore drivers added in the oxide fix (see the note on the pump restore switch oxide) first had 2u/1u inverters whose sharp edges lengthened the pump and pump_duty runs by 5 to 24%. At 1u/0.5u their edge is as slow as the kick's. Two cuts pay for the rest. The pump bench's sweeps end one cycle earlier, because that cycle lies more than 25 ps from every balance point and is never fitted, and its figures at slow and tt are the same to the last printed digit. The pump_duty bench reads the last three of 14 cycles in place of the last four of 15, which moved its ratios by 0.07% at most at slow and tt and by 0.12% at fast.

Each pair below ran side by side on one core each (`signoff sim signoff/pll16g.toml BENCH --corner C --samples 0 -j 1`), the design before this round against the final one, on a machine shared with other simulations, so single runs vary by about 5%.

| Bench and corner | Before, s | After, s |
|---|---|---|
| pump at tt | 46.1 | 47.4 |
| pump at slow | 50.7 | 47.0 |
| pump_duty at tt | 71.8 | 72.8 |
| pump_duty at slow | 58.6 | 59.7 |

Reading from one cycle earlier together with a sweep at 1.15 V that starts one cycle later moved the balance point at 1.15 V by 3 ps at slow, likely because the 20 ns sense filter in front of the servo had not settled (see Still open above), so neither was kept.

## Thick-oxide restore switches and driver input resistors

The thick-oxide restore switches, the 1.5 kohm driver inputs and the wider first driver stage did not lengthen either bench. Each pair below ran side by side on one core each, from the decks that `signoff sim signoff/pll16g.toml BENCH --corner C --samples 0 -j 1` wrote for the design before and after the change, on a machine shared with other simulations.

| Bench and corner | Before, s | After, s |
|---|---|---|
| pump at tt | 58.9 | 54.8 |
| pump at slow | 65.4 | 65.5 |
| pump_duty at tt | 106.1 | 106.6 |
| pump_duty at slow | 74.0 | 75.7 |

The 20-sample run at slow with the nominal run took 1140 s of processor time, 54 s a run.

## Held phases

The pump bench now holds fb at each phase (see the note on the pump bench sweep lag). A default run does an 8 ns converter run, a short first run at 1.15 V and two to four held runs of 9 cycles at each voltage, 8 to 12 transients in all. The slope rows run the bench once more at each corner with 48 cycles a hold. The runs below are `signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1` on the schematic, three side by side on a machine shared with other simulations, and the sweep figures are from two runs side by side on the design before the change.

| Run | Transients | Time, s |
|---|---|---|
| sweep at tt (before) | 4 | 50.1 |
| sweep at slow (before) | 4 | 49.7 |
| held, 7 cycles, at tt | 8 | 53.9 |
| held, 7 cycles, at slow | 10 | 72.0 |
| held, 7 cycles, at fast | 9 | 65.1 |
| held, 48 cycles, at tt | 8 | 243.4 |
| held, 48 cycles, at slow | 8 | 236.4 |
| held, 48 cycles, at fast | 8 | 228.2 |

Run again in pairs, the sweep's deck and the held deck that signoff wrote for the same corner side by side on one core each, the held bench took 61.5 s against 47.7 s at tt (1.29 times) and 77.9 s against 55.6 s at slow (1.40 times).

The 20 mismatch samples at slow took 1473 s of processor time, 52 to 92 s a run, and 1545 s with the nominal run, against 1140 s before (1.36 times). The runs that repeat a held run or take a third side cost the most. The three 48-cycle runs add about 12 minutes of processor time to the sign-off, once for each corner.

## Where a held run's time goes

Every held run is bound by its 8 ps step cap. A 9-cycle run at slow took 2548 time points, 2179 of them at the cap, and 88% of its time went to loading the devices, so a run's time follows its simulated length. KLU in place of the default solver saved 4%. Of the 7.2 s that such a run takes alone on a core, about 0.5 s go to the reset, the operating point, the oxide list and the measures, and the spur's linearize and fit only run at 1.15 V.

A default run at slow held fb at 7 to 11 phases, 9 in most: the probe, two runs at each voltage and a repeat at most voltages. In the fresh-clone run of commit 022001f, 19 of the 21 runs at slow (nominal and samples) repeated a run at 1.15 V, 19 at 1.745 V and 4 at 0.555 V. At 1.15 V the probe lands near 17 ps where 5 ps is aimed, because fb reaches the detector pin about 12 ps later when its edge comes near the reference edge than in the converter run, where it comes 38 ps after it, and the probe's short hold reads its charge about 15% low. Both leave the first estimate 1 to 4 ps high. At 1.745 V the first estimate is the balance point at 1.15 V, about 2 ps above the one at 1.745 V at slow. Each repeat moved its balance point by 0.05 to 0.39 ps (0.89 ps once), so the 2 mV rule stays.

These were tried and not kept:

| Change, at slow unless named | Run time | Effect on the figures |
|---|---|---|
| step cap 12 ps in place of 8 ps | 24% shorter | balance points 0.35 to 0.43 ps lower, slopes 1 to 4% lower, low ratio 0.957 in place of 0.940 |
| step cap 16 ps | 33% shorter | as above or more |
| one read cycle in place of two, over a period ending 0.5 ns after the reference edge, which ends each run 3 ns earlier | 6% shorter | the window then cuts the pulse current, which runs at up to 150 uA until about 0.6 ns after the edge, the balance points at slow moved by -0.14 to -0.17 ps, and the 48-cycle low ratio at tt fell from 0.852 to 0.799 |

The converter run now ends at 6 ns in place of 8 ns, since the fb edge at about 5 ns is the last thing it reads. The delay it gives is the same to the last digit, and so is every figure.

## Probes for the short holds

With the default hold, each tuning voltage now starts with a probe of 3 settling cycles and one read cycle, 8.6 ns against 18.6 ns for a full run, started at the tuning voltage. Started there, a probe reads its charge scaled down by its short settling, to about 0.83 of the full runs' slope at slow, by nearly the same factor at any phase, so the zero of a line through two probes stays in place. At 1.15 V a second probe goes to the first one's estimate when the two lie more than 2.5 ps apart, and the zero of the line through both places the full runs, so the first probe's landing 12 ps late no longer matters. At the other voltages the probe's charge is divided by the slope at 1.15 V times the scale that the probes at 1.15 V read against the full runs there. The first full run goes 6 ps below the estimate and the second 6 ps above it, with the slope of the first against the estimate, held within 10% of the slope used to place it. At fast the probes read 0.2 to 0.4 fC more than that scale gives, and the 10% bound keeps that error from doubling in the second run's start.

The 48-cycle runs never repeat, so they keep their single 5-cycle probe and their placement. The 48-cycle run at slow gave a low ratio of 0.878766 and a high ratio of 0.991997, the same as before to the last digit.

The ripple and the supply currents are now interpolated to the balance point from the two bracketing runs. The ripple of a held run changes with its phase, from 0.32 mV 6 ps below balance to 0.19 mV 6 ps above it at slow, and the nearer run now lies further from balance than a repeated run did, so taking the nearer run's ripple moved the spur at slow from -86.3 to -88.8 dBc. Interpolated, it reads -86.3 dBc.

Each pair below ran side by side on one core each, the deck before this round against the final one, from the decks that signoff writes for the corner or sample, on a machine shared with other simulations. The balance points are at 0.555, 1.15 and 1.745 V in ps.

| Run | Transients, before and after | Time before, s | Time after, s | static_phase_error_ps, before and after | Balance points after |
|---|---|---|---|---|---|
| slow | 10, 11 | 87.9 | 75.9 | 5.687, 5.694 | -5.69, -0.75, -2.96 |
| tt | 8, 11 | 54.2 | 63.9 | 11.573, 11.578 | 5.82, 11.01, 11.58 |
| fast | 9, 11 | 57.7 | 63.2 | 16.033, 16.059 | 9.21, 15.26, 16.06 |
| slow, sample 3 | 10, 11 | 80.2 | 70.3 | 5.697, 5.636 | 0.47, 5.64, 3.57 |
| slow, sample 8 | 12, 11 | 82.4 | 61.2 | 15.113, 15.133 | -15.13, -10.55, -12.83 |
| slow, sample 11 | 11, 11 | 78.0 | 67.3 | 8.847, 8.777 | 4.31, 8.78, 6.86 |
| slow, sample 13 | 12, 11 | 84.4 | 66.2 | 6.968, 7.018 | -7.02, -1.72, -6.00 |

Every balance point moved by 0.15 ps at most. Only the run at fast repeated a full run, once at 1.745 V. The spur at slow reads -86.28 dBc against -86.26 dBc, and the oxide figure is the same at every corner. At tt and fast, where the old search seldom repeated, the three extra probes cost 5 to 10 s. Over the fresh-clone run of commit 022001f, in which the 21 runs at slow held fb at 7 to 11 phases, the new search takes about 10% less simulated time on those runs (152 ns a run against 132 to 207 ns, 169 ns in most).

Run with `signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 2`, all 20 samples held fb at 10 phases (11 transients with the converter run) and none repeated a full run. Every sample's figure lay within 0.15 ps of the fresh-clone run's, and static_phase_error, the mean plus 3 sigma, reads 18.756 ps against 18.722 ps. The 20 runs take 3040 ns of simulated time against 3444 ns in that fresh-clone run, 12% less.

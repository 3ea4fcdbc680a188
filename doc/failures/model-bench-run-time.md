# Model bench run time

## What was seen

In the fresh-clone sign-off run the model bench took 2259 to 2443 s a corner and 2386 to 2557 s of processor time. The fault that quarters C1 reruns it at all three corners near the end of the sign-off, so its wall time counts twice. The time went as follows at typical, with about seven simulations at once on the machine.

| Run | Processor time, s |
|---|---|
| oscillator at one temperature, 28 points of 0.95 ns and 32 operating points, three temperatures | 333 each |
| detector sweep, 18 points in one 308 ns run, and the blind time | 346 |
| pump duty, up and down, points that the model does not use | 132 each |
| divider chain, 7.5 ns | 106 |
| window triangle | 84 |
| pump currents, 36 operating points | 82 |
| pllmodel rows, two 10 ms ramps one after the other | 72 to 175 |

The divider run waited for the oscillator rows at the corner's temperature to choose its band, so the detector sweep started only after about 20 minutes.

## Cause

Every operating point and transient of the oscillator and pump decks was set with alterparam, which needs a reset, and a reset reloads the kit and the netlist. At typical the 32 ladder-foot points alone took 35 s, and the 36 pump operating points 57 s. The oscillator points read 8 periods after a start-up that takes most of the run. The detector sweep ran its 18 points one after another in one run, and the blind-time runs took the 5 ps print step as their step limit, because ngspice caps the step at the print step when no limit is given.

## Fix

| Change | Effect at typical |
|---|---|
| oscillator at -40 and 125 C only, the model taking a straight line in temperature between them | one run of three saved; the line missed the rows at 27 C by 6.1 MHz at most |
| oscillator bits and vtune set on their sources with alter, no reset | 32 operating points in about 5 s in place of 35 |
| oscillator points read over 4 periods, run stopped at 0.56 ns | every point within 2.8 MHz at 27 C, 5.0 MHz at slow and 125 C |
| KLU for the oscillator and divider decks | 161 s in place of 179 and 75 s in place of 100, same figures |
| only the vectors that the measures read saved in the oscillator and detector runs | 165 s in place of 175 and 65 in place of 68, same figures |
| pump currents as two DC sweeps | 6 s in place of 57, the same currents to 1 nA |
| pump duty runs dropped | 264 s saved; the detector points' drift check holds the pump's settling near lock |
| divider at the loop's starting band for the corner | starts at once; the fb delay moved by 0.98 ps at most from code 4 to 16 |
| detector sweep in three parts of six points, blind time as a fourth run | 70 to 79 s each, side by side |
| blind-time runs with the sweep's 20 ps step limit | 65 s in place of 144, the same blind time |
| at most three runs at a time, the divider first | the detector parts start after about 90 s |
| pllmodel rows with the two ramps in threads | 47 s in place of 84 |

With these changes the bench gave the following, each corner run alone with `signoff sim`, while other simulations kept the machine at a load of 5 to 8. The fresh-clone run shared the machine with up to 23 simulations.

| Corner | Wall time, s | Processor time, s | Fresh-clone run, wall and processor time, s |
|---|---|---|---|
| tt | 339 to 433 in four runs | 848 to 1001 | 2259 and 2386 |
| fast | 385 and 457 | 1003 and 1158 | 2413 and 2557 |
| slow | 324 | 869 | 2443 and 2397 |

The last run at typical, with every change, took 339 s and 848 s. In loop mode, with the loop run replaced by a stand-in that waited for the detector's figures, the predicted settled phase was written 157 s after the start at typical. At a load of 7 to 8 the three runs at a time are bound by their processor time, and the last oscillator run and the blind-time run set the end. The figures moved little. The split sweep gives each point the same neighbours as before except the first of each part, and the points near the null lie within 0.3 fC of the single run, except one at typical that lies 1.1 fC lower. The fit near the null spans only 20 to 30 ps, so the pump gain still moved by -0.2, -2.2 and -1.6% at typical, fast and slow, and the bandwidths by up to 3% with it. The short oscillator reading moved Kvco by up to 1.3%.

## Charge curves at three voltages

The detector stage now also reads the charge curve into 0.555 and 1.745 V, and the blind-time search was mended (doc/failures/model-pump-gain-one-voltage.md, doc/failures/model-blind-time-search.md). Each run below is bench model alone with `signoff sim` and MODEL_JOBS=2, before on commit f6ee0a7 and after on this design, while other simulations kept the machine at a load of 5 to 6 on 8 cores. The times are in seconds of processor time, each ngspice run's taken from its own wall time at one core, and the pllmodel rows as the rest of the bench's total.

| Run | typical, before | typical, after | slow, before | slow, after | fast, before | fast, after |
|---|---|---|---|---|---|---|
| oscillator at -40 and 125 C | 111 | 114 | 120 | 114 | 129 | 136 |
| detector, three parts at vpreset | 68 | 72 | 73 | 71 | 76 | 81 |
| detector, start run and two parts at 0.555 and 1.745 V | | 48 | | 47 | | 57 |
| blind time | 21 | 17 | 23 | 19 | 22 | 19 |
| divider | 24 | 25 | 29 | 23 | 34 | 31 |
| window triangle | 24 | 24 | 28 | 25 | 47 | 45 |
| filter, preset and pump currents | 4 | 6 | 4 | 5 | 7 | 7 |
| pllmodel rows | 31 | 33 | 26 | 27 | 34 | 36 |
| bench, processor time | 283 | 339 | 303 | 331 | 349 | 412 |
| bench, wall time | 142 | 172 | 158 | 174 | 185 | 213 |

The two new parts cost about 48 s at typical, and the blind-time trials, which now start their extra edge at 3 ns in place of 5 ns, save 4 to 5 s. These cuts were tried and not kept:

| Change | Effect | Kept |
|---|---|---|
| window triangle at 1.7 V/ms only within 0.1 V of each threshold, ten times faster between | 17 s in place of 24 at typical, thresholds within 0.3 mV, but at fast the run stopped with a time step too small at the low comparator's trip | no |
| outer detector points dwelling 12 ns in place of 16 | 19 s in place of 24 a part, the gain at 0.555 V moved by 1.2% | no |
| oscillator points read from period 3 to 7, run stopped at 0.5 ns | 10% less, points moved by up to 3 MHz | no |
| code 0 read at seven tuning voltages in place of eleven | 8 points fewer, Kvco of code 12 at 125 C moved from 155.6 to 161.2 MHz/V | no |
| code 0's eleven tuning voltages chained in one transient, vtune stepped through a stiff source | 12 s in place of about 22, but the varactor bias settles slowly and the last point read 63 MHz low | no |

The bench is therefore about 20% above its processor time before these changes, against a target of about a third below it. The oscillator runs, which need an operating point and a start-up for each of their 28 points at each temperature, and the five detector parts are three quarters of the total.

## Operating points of the oscillator deck

Every operating point of the oscillator deck failed its plain Newton solve, with a singular matrix at an emitter of the core's pair, and then converged by dynamic gmin stepping. That is 61 solves a run: the supply point, the 32 ladder-foot points and the start of each of the 28 transients. The deck now sets noopiter, which starts at gmin stepping. Each pair below ran side by side on the same machine, one deck with the option and one without, and each pair gave the same foot levels and points to their last printed digit.

| Oscillator deck, processor time in s | Without noopiter | With noopiter |
|---|---|---|
| slow, -40 C, run alone | 87 | 64 |
| slow, -40 C, ladder-foot points only | 19 | 9 |
| slow, 125 C | 105 | 84 |
| typical, -40 C | 87 | 70 |
| typical, 125 C | 67 | 65 |
| fast, -40 C | 99 | 82 |
| fast, 125 C | 109 | 93 |

The gmin steps converge faster at 125 C at typical, so the option saves little there. It saved 1 s of 20 on a loop fit run and nothing on the blind-time search or the settling run's start, whose plain Newton solves converge, so only this deck takes it.

The runs below are bench model with `signoff sim signoff/pll16g.toml model --corner CORNER -j 1`, schematic, before on commit 39a1226 and after on this design, with MODEL_JOBS=1 at slow before and MODEL_JOBS=2 otherwise, while other runs kept the machine at a load of 5 to 7 on 8 cores. Times are in seconds, each ngspice run's taken from its own wall time at one core.

| Run | Slow, before | Slow, after | Typical, before | Typical, after |
|---|---|---|---|---|
| oscillator at -40 C | 80 | 60 | 86 | 77 |
| oscillator at 125 C | 100 | 72 | 63 | 72 |
| bench, processor time | 428 | 371 | 383 | 392 |

Other runs on the machine move a single run's time by 10 to 15%, as the oscillator at 125 C at typical shows, so the bench totals at typical do not resolve the change. The pairs above put it at about 20 s a bench run at typical, 44 s at slow and 33 s at fast. Every figure of the runs after and every line of their parameter files were those of the fresh-clone run of commit 022001f, apart from cpu_step_s and cpu_ratio, which the model prints for information. The loop mode leaves out the block runs that its phase step does not read (loop-run-time.md).

The divider run saved every node of the chain, although its edges and levels read seven differences and two single nodes. It now saves only those, as the oscillator and detector decks do. At slow it took 27 s in place of 30, side by side with the deck before, and wrote the same data to the last byte. Both benches take this run, so it saves about 3 s in each of the nine bench runs of a sign-off that run it. At fast, with MODEL_JOBS=3 and every change above, the model bench took 515 s of processor time and gave every figure and every line of the parameter file of the fresh-clone run, and the divider's data to the last byte.

With the planted fault that quarters C1 (tests/faults/loop_filter_c1_quarter.patch) applied to a copy of this design, the model bench at slow gave 5.07 dB of peaking against the 2 dB allowed, so the row still fails on it.

# Model bench run time

## What was seen

In the first fresh-clone sign-off run the model bench took 2259 to 2443 s a corner and 2386 to 2557 s of processor time. In the fresh-clone run of commit d1c0e80 its block runs ran nine times (bench model, the faults check and the loop bench, each at three corners), and at typical those other than the oscillator took about 800 s, of which the three detector parts into the loop filter took 570 s.

## Cause

Every operating point and transient of the oscillator and pump decks was set with alterparam, which needs a reset that reloads the kit. The oscillator points read 8 periods after a long start-up, the detector sweep ran its points one after another, and the divider waited for the oscillator rows. Later, each blind-time trial solved the detector's operating point from nothing (about 2.3 s of its 6 s), and the filter parts ran on the sparse solver. The filter parts simulate 336 ns each at a 20 ps step limit, which sets nearly every time point (6678 points in the first 120 ns at typical).

## Fix

| Change | Effect |
|---|---|
| oscillator at -40 and 125 C only, a straight line in temperature between them | one run of three saved, the rows at 27 C missed by 6.1 MHz at most |
| oscillator bits and vtune set with alter, points over 4 periods, noopiter | 64 s in place of 87 a run at slow and -40 C |
| KLU and only the read vectors saved in the oscillator, divider and detector decks | 5 to 25% less a run, the same figures |
| pump currents as two DC sweeps, pump duty runs dropped | 6 s in place of 57, and 264 s saved |
| divider first, at the loop's starting band for the corner | the detector parts start after about 90 s |
| detector sweep in parts side by side, blind-time runs with a 20 ps step limit | 65 s in place of 144 for the blind time |
| loop mode runs only the block runs that its phase step reads | about 125 s saved at slow and 135 s at fast |
| held parts and blind-time trials start from part 6's operating point | blind time 26 s in place of 40, the same nine trials |
| KLU in the filter parts | the same points to the last printed digit, 5% less |

## Processor time and figures

Before is commit d1c0e80 and after is commit 99b4630, both `MODEL_JOBS=1 signoff sim signoff/pll16g.toml model --corner tt -j 1`, started together on the schematic. With one job each run's wall time is its processor time. Commit 99b4630 also shortened the window triangle, which commit eb126b6 took back, so the window row and the totals of eb126b6 are those of the before column for that run (713 s for the block runs).

| Runs at typical | Before, s | After, s |
|---|---|---|
| filter parts at vpreset, 0.555 V, 1.745 V | 154, 217, 201 | 140, 194, 171 |
| held parts 0, 1, blind time, start point | 40, 40, 40, 2 | 38, 44, 26, 3 |
| divider, window triangle, pump currents, preset | 61, 21, 15, 3 | 59, 9, 13, 4 |
| block runs other than the oscillator | 794 | 701 |
| whole bench | 1069 | 1000 |

The figures moved as follows: pump gain 412.69 to 412.37 µA, bandwidth_low 4.10622 to 4.10707 MHz, bandwidth_high 4.69794 to 4.69456 MHz, peaking 1.29818 to 1.29799 dB, the trim rows by 0.08% at most, pfd_overlap 160.2 to 160.3 ps. lock_time and the ramp rows stayed within 0.002%. The held null moved by 0.03 ps, because parts 0 and 1 now solve their operating point from part 6's, which moves the filter parts' centres with it.

At slow and fast, `MODEL_JOBS=1 signoff sim signoff/pll16g.toml model --corner C -j 1` on commit eb126b6 was run without a paired run of d1c0e80, under a load of about 8. Against the fresh-clone run of d1c0e80 every row moved by 0.16% at most (bandwidth_high 5.13506 to 5.14292 MHz at fast, the pump gain there 480.91 to 481.92 µA), and lock_time and the ramp rows not at all. The block runs other than the oscillator took 767 s at slow and 818 s at fast, the blind time 50 and 30 s.

The loop bench at slow on the same commit (`MODEL_JOBS=1 LOOP_JOBS=1 signoff sim signoff/pll16g.toml loop --corner slow -j 2`) gave model_agreement 15.15%, as in the fresh-clone run, and its block runs other than the oscillator took 817 s.

## Cuts tried and dropped

The first three were run with ngspice on copies of the detector decks of the fresh-clone run of commit d1c0e80, the fourth with `pllmodel step` and `pllmeas compare` on that run's loop parameters, and the last as bench model on commit 99b4630.

| Cut | Result |
|---|---|
| settle and lead steps at a 100 ps limit, each read window at 20 ps, chained by wrnodev | out's mean 29 mV off and the first point 0.8 fC off at typical; at 20 ps throughout the chain gave the points to 0.01 fC |
| settle of 40 ns in place of 120 | slopes +0.75% and -1.1% at slow into vpreset and 1.745 V, for 23% less time |
| blind-time trials from part 6's state at 2.5 ns | 381.25 ps in place of 382.81 at typical, in 24 s |
| loop mode without the 1.745 V curve | model_agreement 14.14% in place of 15.15 at slow, so the loop mode reads it |
| window triangle at 1.7 V/ms only within 0.1 V of each reference | 9 s in place of 21 and trip points within 0.2 mV at typical and slow, but a time step too small at node xbias.coll1 at fast |

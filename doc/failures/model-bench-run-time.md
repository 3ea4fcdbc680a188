# Model bench run time

## What was seen

In the first fresh-clone sign-off run the model bench took 2259 to 2443 s a corner and 2386 to 2557 s of processor time. The bench runs three times a corner in a sign-off (bench model, the block runs of the loop bench and the planted fault that quarters C1), so each second of it counts three times. At typical the three oscillator runs took 333 s each, the detector sweep and blind time 346 s, the pump duty runs 132 s each, the divider 106 s, the window triangle 84 s and the pump currents 82 s.

## Cause

Every operating point and transient of the oscillator and pump decks was set with alterparam, which needs a reset, and a reset reloads the kit and the netlist. The oscillator points read 8 periods after a start-up that takes most of the run. The detector sweep ran its points one after another in one run, and the blind-time runs took the 5 ps print step as their step limit. The divider run waited for the oscillator rows to choose its band.

## Fix

| Change | Effect |
|---|---|
| oscillator at -40 and 125 C only, a straight line in temperature between them | one run of three saved, the rows at 27 C missed by 6.1 MHz at most |
| oscillator bits and vtune set with alter, points read over 4 periods to 0.56 ns, noopiter | 32 operating points in 5 s in place of 35, 64 s in place of 87 a run at slow and -40 C |
| KLU and only the read vectors saved in the oscillator, divider and detector decks | 5 to 25% less a run, the same figures |
| pump currents as two DC sweeps, pump duty runs dropped | 6 s in place of 57, and 264 s saved |
| divider at the loop's starting band for the corner, first of the runs | the detector parts start after about 90 s |
| detector sweep in parts side by side, blind-time runs with a 20 ps step limit | 65 s in place of 144 for the blind time |
| pllmodel rows with the two ramps in threads | 47 s in place of 84 |
| loop mode runs only the block runs that its phase step reads | about 125 s saved at slow and 135 s at fast |

## Processor time now

Each run below is bench model on the schematic, `MODEL_JOBS=3 signoff sim signoff/pll16g.toml model --corner C -j 3`, before on commit d41e513 and after on commit 861063d, with each deck's time taken from its own wall time at one core. Other simulations kept the machine at a load of 3 to 10, which moves a run's time by 10 to 15%.

| Corner | Bench processor time before, s | After, s | Filter parts before, s | After, s | Wall time before, s | After, s |
|---|---|---|---|---|---|---|
| slow | 818 | 1182 | 75, 76, 75 | 184, 171, 185 | 294 | 446 |
| tt | 993 | 1258 | 96, 110, 99 | 174, 194, 188 | 375 | 462 |
| fast | 1055 | 1218 | 106, 81, 86 | 168, 181, 180 | 387 | 442 |

The filter parts are listed at vpreset, 0.555 and 1.745 V. The settled parts (see the note on the model bench's settled gain) simulate 336 ns each in place of 164 ns, and the trim sweeps of the pump deck add about 12 s. Summed over the bench model, loop and fault runs of a sign-off, the three corners come to about 2400 s, or 40 processor-minutes, more than before. Every other run took the same time within the machine's spread. No cut was found that pays for the filter parts without moving a figure. A 50 ps step limit in a filter part at slow and 1.745 V saved about a quarter of its time, but its slope moved by up to 4% between reads one cycle apart, and 100 ps gave no usable slope. Setting the blind-time notch with alter in place of a reset saved nothing and was not kept.

# VCO bench run time

## What was seen

The first VCO bench found the band edges, the lock code and Kvco in one ngspice run for each corner and temperature, 45 transients of 1.0 ns at reltol 1e-4 at fast and -40 C. On a clean clone that run took 15 to 17 minutes with other simulations sharing the machine, and once ran past the 30 minutes that signoff allows one run. After the split described below, the range bench still took 329 s of processor time at typical and -40 C and 154 s at 125 C, the Kvco bench 137 and 69 s, and the model bench's oscillator deck 176 and 135 s, which that deck spends nine times in a sign-off (bench model, the loop bench's block runs and the faults check, at three corners).

## Cause

The runs at -40 C take about twice as long as at 125 C with the same transients, because the truncation error and not the 1.25 ps step cap sets the step. At fast, code 25 and 1.15 V, a 0.6 ns run took 1425 time points at -40 C and 615 at 125 C, where the cap alone allows 480. Without the divider or the buffer it took 1464 and 1492 points, so the core's own devices set the steps at the reltol of 1e-4 that the slow corner needs to start (see the note on the slow VCO time step). Looser tolerances do not help. On the same point, read over 8 periods after 0.3 ns at 0.555 and 0.725 V, trtol=14 saved 27% and read 3.8 and 4.1 MHz low, which moved Kvco between the two points from 171.0 to 169.0 MHz/V. At typical and -40 C, trtol=14 read code 12 at 0.3 V 4.3 MHz low and code 13 at 2.0 V 6.9 MHz low, which moves their overlap by 1.2%. Gear integration took 3.3 times the points of trap.

Every operating point of the two benches fails its plain Newton solve and then runs dynamic gmin stepping. A point's fixed cost, mostly that operating point, is about a third of a 0.55 ns point at 125 C. The range bench stopped every point at 0.55 or 0.6 ns, which leaves room for the lowest band, where a band edge near 16 GHz reads its last rise by 0.47 ns.

## Fix

The bench is split in two, so that the halves run on two cores, and each keeps only the points that its rows read. The range bench (fmin, fmax, band overlap, bank oxide) takes the two range extremes and then walks out from the code that a straight line between them puts at 16 GHz, and it skips the far edge of the last band on each side, which no overlap uses.

Every range point now reads 3 periods from the first rise after 0.12 ns, the run's third rise, where it read 4 periods after 0.2 ns. The first point, the lowest band, stops at 0.44 ns. Every later point stops 4 periods of that band's frequency less 2% after 0.12 ns, or 5.8 periods of the lower of the last two points' frequencies less 2% after the start if that is sooner, and runs again to 0.44 ns if its last rise is missing. No point ran again at any corner. The frequency still drifts by a few MHz over the first nanosecond while the varactor gates settle. From 0.95 ns runs of the pair that sets the overlap at slow and 125 C, 4 periods after 0.4 ns read that overlap 2.0 MHz above the old window and the new window 1.0 MHz below it. The short window therefore reads the overlap low, on the safe side.

The Kvco bench searches for the lock code at 1.15 V in two or three runs of 4 periods after 0.2 ns, and its 8 sweep points read 8 periods after 0.3 ns, each stopped 9.5 periods of the lowest frequency expected after the settle. Its windows are left as they were. A rerun of the 8 sweep points at typical and -40 C, each to 0.95 ns, read them up to 0.5 MHz from the recorded run, which moved the largest Kvco from 187.5 to 183.4 MHz/V. The Kvco bench takes its figure from 0.17 V steps of about 27 MHz, so any change to these runs moves Kvco by more than 1%.

Both benches now set noopiter and save only the vectors that they read. Gmin stepping starts from zero, so its solution is the same as before, and a 0.55 ns point (code 15, 0.3 V) at typical and 125 C took 2449 iterations in place of 2550, with every rise the same. The Kvco bench printed every point, Kvco, lock code and lock voltage the same as before.

The model bench's oscillator deck reads rises 4 to 8 and stopped every point at 0.56 ns. Each point now stops 8 periods after the start at the highest frequency, less 2%, already measured at a code that has every bit of this one set and at or below its tuning voltage. Code 15 runs ahead of the single bits to give them such a bound. A point with no bound stops at 0.56 ns, and a point whose eighth rise is missing runs again to 0.56 ns. Over the six corners and temperatures this cut the transient time points from 79082 to 73111 (8%, from 5% at slow to 11% at fast), no point ran again, and every vco_point and vco_foot line was the same as in the fresh-clone run to the last digit. The paired runs at typical took 17% less processor time, so part of that is the load.

## Figures

All runs are on the schematic. The before runs are commit d1c0e80, the after runs commit ac40f33, with `signoff sim signoff/pll16g.toml vco --corner C -j 1` and the same for vco_kvco. The model bench's oscillator deck ran by itself, staged as benches/model.sh stages it, with the corner's header from the fresh-clone run. The processor times of the two benches are ngspice's own (rusage totalcputime), those of the model deck the user time of its ngspice process, one run at a time on a machine shared with other simulations at a load of 4 to 8. The before and after runs at typical ran one after the other. The slow and fast before times of the two benches are from the fresh-clone run, under a heavier load. The model deck's slow and fast before runs came after the after runs, at a load of 3 in place of 6 to 7. The accepted time points compare them better.

| Corner, temperature | vco, s | vco time points | vco_kvco, s | model oscillator deck, s | Overlap, MHz |
|---|---|---|---|---|---|
| tt, -40 C | 328.7 to 250.6 | 31468 to 24773 | 136.7 to 173.0 | 176.1 to 146.1 | 158.964 to 158.708 |
| tt, 125 C | 153.6 to 104.3 | 15225 to 11556 | 69.0 to 71.7 | 134.6 to 111.2 | 145.102 to 144.525 |
| slow, -40 C | 383.2 to 201.0 | 28910 to 20169 | 559.5 to 163.0 | 129.0 to 156.2 | 153.484 to 152.872 |
| slow, 125 C | 157.7 to 124.9 | 12841 to 9260 | 205.7 to 101.1 | 147.6 to 169.2 | 133.939 to 132.880 |
| fast, -40 C | 389.8 to 234.8 | 31759 to 22197 | 524.5 to 210.0 | 130.6 to 178.4 | 182.948 to 182.834 |
| fast, 125 C | 252.7 to 157.1 | 17823 to 12861 | 241.4 to 98.3 | 158.4 to 154.4 | 172.977 to 171.848 |

At typical the range bench took 482.7 s of user time before and 354.6 s after (27% less), with 30 transients at -40 C in place of 28, because code 21 at 2.0 V read 15.6505 GHz in place of 15.6483 and so reached into 15.65 to 16.35 GHz. Over the six runs its accepted time points fell from 138026 to 100816 (27%). Against the fresh-clone run, fmin read 1.4 to 10.2 MHz higher, fmax 2.8 MHz lower to 1.8 MHz higher, the overlap at most 1.06 MHz (0.8%) lower, at slow and 125 C, and the bank oxide the same at every corner and temperature. The Kvco bench printed every point and figure as the fresh-clone run did at every corner, and its pair at typical took the same time points, so the 19% rise there is the machine's load.

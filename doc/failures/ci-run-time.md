# Sign-off run time

## What was seen

The fresh-clone run of `.ci/run` on commit acdbcf5 took 110 min 52 s on 8 cores against the 45 minutes aimed at, and 614 minutes of processor time. The spec check took 4303 s and the faults check 2276 s.

## Cause

signoff runs at most 8 bench runs at once, in the order of the rows, and a command bench takes one of them however many simulations it starts. The loop and model benches started three to seven each, so the machine ran up to 23 simulations at once, and the total processor time set the run time rather than the longest bench. The faults check runs only after every row, and the fault that quarters C1 reran the model bench at the three corners two at a time, so the model bench's wall time counted twice at the end.

Most of the processor time went to work that no row needed.

| Bench | Waste |
|---|---|
| model | an oscillator run at 27 C between the two temperatures that the rows name, oscillator points read over 8 periods where 4 read within 2.8 MHz, pump duty points that the model does not use, a reset that reloaded the kit for every operating point, and a divider run that waited about 20 minutes for the oscillator rows |
| loop | align and both ten-cycle runs waiting for the 900 ns settling run, fit runs of 7.5 ns, and no KLU on the all-transistor decks |
| divider | sweep points from 8 to 12 GHz, below the oscillator's lowest band, and every point at the 16 GHz point's step cap |
| pump, pump_duty | step caps of 5 ps where 8 and 10 ps moved the offsets by 0.4 ps at most and the ratios by 0.25% at most |
| vco_kvco | a bisection of five runs for the lock code where a step by the band's slope takes two or three |

## Fix

Each bench was cut where its figures stayed put, as given in the notes on the model bench and loop bench run times and in the comments of the block decks. Single runs at tt on a machine loaded with other runs then gave the model bench in 339 to 457 s and about 850 to 1000 s of processor time, against 2259 and 2386 s in the fresh-clone run, and the loop bench in 1110 s with 2781 s of processor time, against 3144 and 3603 s.

## Result

The fresh-clone run of commit e3683b8 passed in 46 min 48 s with 311 minutes of processor time: spec check 2132 s, faults check 596 s. The model bench was then given six places and a lower priority than the loop bench, and the run of commit 73228db passed in 46 min 28 s with 331 minutes: spec check 2194 s, faults check 534 s, every figure the same. The six places shortened the faults check, and the lower priority did not shorten the spec check, which still ends with the loop bench's settling runs about 36 minutes in. Both runs are still over the 45 minutes aimed at.

## Where the time went in the run of commit 73228db

The spec check ended with the loop bench, whose three corners started about 11 minutes in, after the runs of the rows listed before it, and took 1516 to 1540 s under the load of the other benches. Its settling runs set that time. The faults check reran the model bench at the three corners two at a time, 255 to 280 s each. The model bench's figures moved by up to 3% with the split detector sweep and the short oscillator reading (see the note on the model bench run time), and every loop figure stayed within 0.1 ns and 0.01 ps of the earlier run.

## Processor time on this machine

`.ci/run` now prints the processor time of the whole run, user and system time of every process that make waited for, so that a machine with fewer cores can be judged from the log. The run must end inside 120 minutes on 2 cores, so that figure must stay under 240 minutes.

The benches ran about three times faster here than in the runs above. The loop bench's runs at typical took 715 s of processor time alone on a core, against 2133 s in the notes of the earlier round, and the model bench 283 s against 848 s. The fresh-clone run of commit 11669a1 took 1396 s with 160.6 minutes of processor time and ended SIGNOFF OPEN. In that run the charge curves at two more tuning voltages, the model bench's oscillator runs in loop mode and the settled fit run were added, and the window triangle, the blind-time trials, the pump bench's last sweep cycle and one cycle of the pump duty bench's reading were cut (see the notes on the model, loop and pump bench run times).

| Bench, processor time of a corner in that run | s |
|---|---|
| loop, loop.sh's runs | 973 to 1043 |
| loop, with its block runs | 1357 to 1470 |
| model | 428 to 476 |
| vco, vco_kvco, divider, pump, pump duty and the rest of the block benches | under 200 each |
| pump, each of the 20 mismatch samples at slow | about 50 |

The loop bench's three corners started 240 to 260 s into the spec check, after the runs of the rows listed before them had taken their places, and ended it 825 to 893 s later. The faults check then reran the model bench at the three corners side by side in 222 s.

## Settled pump reads

The pump bench now holds fb at each phase and reads each balance point from a confirmed run on either side, after the pump's slow nodes have settled, and the slope rows take their own runs with 48 cycles at each phase (see the note on the pump bench's lagging charge curve). The model bench reads its points near the null into the loop filter (see the note on the pump gain read into a held output). Both read what the sweeps and the held output had flattered, and both cost processor time. The loop bench's starting points now lie under each corner's lock point, which saves its second round of fits and its second settled run.

The fresh-clone run of commit 022001f passed in 1670 s with 193.2 minutes of processor time and ended SIGNOFF OPEN, against 160.6 minutes for commit 11669a1. An earlier fresh-clone run of the same design without the 10 ohm at the model bench's zero node took 184.8 minutes and failed its faults check. The loop bench is 2 to 4% cheaper, and the rest of the rise is in the pump and model benches.

| Bench, in the two runs | Commit 11669a1 | Commit 022001f |
|---|---|---|
| loop, loop.sh's runs, processor time a corner | 973 to 1043 s | 910 to 1026 s |
| loop, with its block runs | 1357 to 1470 s | 1359 to 1533 s |
| model, processor time a corner | 428 to 476 s | 504 to 571 s |
| pump, wall time of all its runs | about 1200 s in 23 runs | 2498 s in 26 runs |
| vco and vco_kvco, wall time of all their runs | 1492 s | 1634 s |

The run still fits the 240 minutes that a 2-core machine allows, but it is 33 minutes over the run before. The pump's 20 mismatch samples take about 36% more each than with the sweep, and the three slope runs about 250 s each. The processor time is not yet back to where it was.

## Block bench cuts after commit 022001f

The block benches were cut where no row reads the part cut, with the figures of every row kept (see the notes on the pump and VCO bench run times). Each bench ran on this machine before and after, which other simulations shared, and the last column scales the change to that bench's wall time in the fresh-clone run of commit 022001f.

| Bench | Cut | Before, s | After, s | Estimate for that run, s |
|---|---|---|---|---|
| pump, default hold | probes place the full runs, converter run 6 ns | 7 runs: 524.8 | 7 runs: 468.0 | about -200 of 1783 |
| pump, 48-cycle hold | converter run 6 ns | | | about -2 of 714 |
| vco_kvco | each sweep point stops after its last rise | 6 runs: 308.6 | 6 runs: 296.7 | about -37 of 960 |
| pfd | lock run to 9 ns, sign runs over five beat periods | 3 corners: 89.9 | 3 corners: 60.3 | about -63 of 190 |

That is about 300 s, well short of the 32.6 minutes (1956 s) of processor time by which the run of commit 022001f exceeded the one of commit 11669a1. The pump's held runs are bound by their step cap, so their time follows their simulated length, and the hold, the two read cycles, the read window and the step cap all move the rows' figures when they are cut. The VCO runs at -40 C are bound by the truncation error, and looser tolerances move Kvco by 2 MHz/V.

## Run of commit 7fc2332

The fresh-clone run of commit 7fc2332 passed in 1642 s with 190.3 minutes of processor time and ended SIGNOFF OPEN, against 193.2 minutes for commit 022001f. It carries the cuts above and in the notes on the loop and model benches (the loop mode's oscillator rows at the corner's own temperature only, the oscillator deck's operating points from gmin stepping, the divider run's saved vectors), and the pump with the replica down rail, whose held runs take about 10% longer each because of the down_base servo. The loop bench took 1331 to 1489 s of processor time a corner and the model bench 521 to 576 s. The run is still 29.7 minutes over the run of commit 11669a1. The largest remaining items are the loop bench's all-transistor runs, the pump bench's 26 runs and the model bench, which the faults check runs again at every corner.

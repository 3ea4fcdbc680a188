# Sign-off run time

## What was seen

The fresh-clone run of `.ci/run` on commit acdbcf5 took 110 min 52 s on 8 cores against the 45 minutes aimed at, and 614 minutes of processor time. The spec check took 4303 s and the faults check 2276 s.

## Cause

signoff runs at most 8 bench runs at once, in the order of the rows, and a command bench takes one place however many simulations it starts. The loop and model benches started three to seven each, so up to 23 simulations ran at once and the total processor time, not the longest bench, set the run time. The faults check runs only after every row, and the fault that quarters C1 reruns the model bench at the three corners, so that bench's wall time counts twice.

Most of the processor time went to work that no row read. The model bench ran its oscillator at 27 C as well as at the two temperatures that the rows name, read 8 periods where 4 read within 2.8 MHz, and reloaded the kit for every operating point. The loop bench ran its ten-cycle runs after the settling run instead of beside it and its all-transistor decks without KLU. The divider swept 8 to 12 GHz, below the lowest band, and the Kvco bench took five runs to bisect for the lock code.

## Fix

Each bench was cut where no row's figure moved. The notes on the model, loop, pump and VCO bench run times give each cut with its figures before and after. `.ci/run` prints the processor time of the whole run (user and system time of every process that make waited for), so that a machine with fewer cores can be judged from the log. The run must end inside 120 minutes on 2 cores, so that figure must stay under 240 minutes.

## Result

The table gives the fresh-clone runs of `.ci/run`. The benches ran about three times faster on this machine than in the first three runs (the loop bench's runs at typical took 715 s of processor time alone on a core, against 2133 s in the earlier round).

| Commit | Wall time, s | Processor time, min | Verdict | Change |
|---|---|---|---|---|
| acdbcf5 | 6652 | 614 | | first run |
| e3683b8 | 2808 | 311 | passed | bench cuts |
| 73228db | 2788 | 331 | passed | model bench given six places |
| 11669a1 | 1396 | 160.6 | SIGNOFF OPEN | charge curves at three voltages, settled fit run |
| 022001f | 1670 | 193.2 | SIGNOFF OPEN | pump held at each phase, model bench into the loop filter |
| 7fc2332 | 1642 | 190.3 | SIGNOFF OPEN | block bench and loop mode cuts, replica down rail |

The rise after commit 11669a1 is in the pump and model benches, which now read the pump after its slow nodes settle. The pump bench holds fb at each phase and its slope rows take 48 cycles a phase, and the model bench reads its points near the null into the loop filter. The block bench cuts made after commit 022001f save about 300 s of the 1956 s that it added. Little more can be cut there without moving a row. The pump's held runs are bound by their step cap, and their hold, read cycles, read window and step cap all move the figures. The VCO runs at -40 C are bound by the truncation error, and looser tolerances move Kvco by 2 MHz/V.

In the run of commit 7fc2332 the loop bench took 1331 to 1489 s of processor time a corner and the model bench 521 to 576 s. The run is still 29.7 minutes over the run of commit 11669a1. The largest items are the loop bench's all-transistor runs, the pump bench's 26 runs and the model bench, which the faults check runs again at every corner.

## Run of commit d1c0e80

The fresh-clone run of commit d1c0e80 passed in 4142 s with 491.6 minutes of processor time and ended SIGNOFF OPEN, against 24.2 minutes and 165.5 minutes for commit aaf582a. That is over the 240 minutes that a 2-core machine allows, so this design is not yet fit for one. The spec check took 3473 s, the loop bench 1882 to 1970 s a corner and the model bench 2059 to 2180 s, while the faults check ran the model bench in 294 to 359 s a corner on a quieter machine, so most of the spec check's wall time is the load of up to 30 simulations on 8 cores.

| Part, processor time | Commit aaf582a or before | Commit d1c0e80 |
|---|---|---|
| loop bench, a corner | 1331 to 1489 s | 3073 to 3535 s |
| model bench, a corner | 521 to 576 s | 1363 s at tt |
| pump bench at tt, 7-cycle hold, alone on an idle machine | 130 s | 182 s (163 s with the new sense branch alone, commit d41e513) |
| pump event bench, a corner | none | 460 to 532 s of wall time |

The new parts are the model bench's settled filter parts (336 ns of simulation each in place of 164 ns, three of them in every model bench and loop block run), the pump event bench and the logic buffers on the oscillator benches' bank bits. The 250 kohm sense resistor and the and-or-invert driver stages make every pump run about 40% slower on its own. The loop bench's processor time doubled under the run's load, which these parts explain only in part. The next step is to rerun the loop bench alone at one corner on commits aaf582a and d1c0e80, find what costs the rest, and cut it or the filter parts' length.

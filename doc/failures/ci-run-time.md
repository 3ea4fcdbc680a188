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
| aaf582a | 1452 | 165.5 | SIGNOFF OPEN | documents only |
| d1c0e80 | 4142 | 491.6 | SIGNOFF OPEN | steering pump disable, settled filter parts, pump event bench, on this slower machine |
| 285e679 | 3869 | 443.2 | SIGNOFF OPEN | operating-point starts, shorter range reads, bounded oscillator stops |
| 591a3e1 | 1713 | 196.3 | SIGNOFF OPEN | documents and the model bench's part writer only, benches as in 285e679 |

The rise after commit 11669a1 is in the pump and model benches, which now read the pump after its slow nodes settle. The pump bench holds fb at each phase and its slope rows take 48 cycles a phase, and the model bench reads its points near the null into the loop filter. The block bench cuts made after commit 022001f save about 300 s of the 1956 s that it added. Little more can be cut there without moving a row. The pump's held runs are bound by their step cap, and their hold, read cycles, read window and step cap all move the figures. The VCO runs at -40 C are bound by the truncation error, and looser tolerances move Kvco by 2 MHz/V.

In the run of commit 7fc2332 the loop bench took 1331 to 1489 s of processor time a corner and the model bench 521 to 576 s. The run is still 29.7 minutes over the run of commit 11669a1. The largest items are the loop bench's all-transistor runs, the pump bench's 26 runs and the model bench, which the faults check runs again at every corner.

## Runs of commits d1c0e80 and 285e679

The fresh-clone run of commit d1c0e80 passed in 4142 s with 491.6 minutes of processor time, against 24.2 and 165.5 minutes for commit aaf582a on the machine of that run. Most of the rise is the machine. Commit aaf582a holds the benches of commit 7fc2332, and on this machine its loop bench at tt took 2223 s of processor time and its model bench 752 s (`LOOP_JOBS=3 MODEL_JOBS=1` and `MODEL_JOBS=3 signoff sim signoff/pll16g.toml BENCH --corner tt`, each beside the same run of commit d1c0e80), against 1331 to 1489 s and 521 to 576 s a corner in the CI run of commit 7fc2332 with the whole sign-off beside them. The sign-off's own load adds to that. Eight copies of the model bench's part 0 deck started together took 55 s each against 43 s for one alone, and 24 copies took 60 s. This machine runs the same decks about twice as slowly as the machine of the aaf582a run, so that run would take about 330 processor-minutes here.

Paired runs on this machine give what commit d1c0e80 itself added, in processor seconds at tt.

| Bench | aaf582a | d1c0e80 |
|---|---|---|
| loop | 2223 | 2350 |
| model | 752 | 944 |
| pump, 7-cycle and 48-cycle runs | 129 and 500 | 172 and 535 |
| pump_events | none | 458 |

The settled filter parts cost about 200 s in each of the nine model bench runs of a CI run. Commit 285e679 cuts what no figure reads: the pump, pump_duty and ten-cycle loop decks start their operating points with gmin steps, the pump's probes skip the oxide and ripple reads, the model bench's held parts start from part 6's operating point, the range bench reads 3 periods after 0.12 ns and stops each point from the lowest band, and the model bench's oscillator points stop at a bound on their frequency. The notes on the pump, model, loop and VCO bench run times give each cut with its figures before and after. Looser step caps, shorter settles and holds, fewer cycles and looser tolerances were tried there and dropped, because each moved a row's figure.

The fresh-clone run of commit 285e679 passed in 3869 s with 443.2 minutes of processor time and ended SIGNOFF OPEN (52 of 57 spec items, 3 of 3 faults). Its loop bench took 2696 to 3024 s a corner and its model bench 1188 to 1301 s, against 3073 to 3535 s and 1363 to 1501 s for commit d1c0e80, and every row figure lies within the tolerances of the run-time notes. The run is still over the 240 minutes that a 2-core machine allows. What remains is simulated time that the rows read, and on this machine even the benches of commit aaf582a would exceed it, so the bar can be met here only with about half of the simulation that the rows now read, or on a machine as fast as that of the aaf582a run.

## Run of commit 591a3e1

Commit 591a3e1 holds the benches of commit 285e679: only the documents changed, and the model bench writes each part's settings in one place, which commit 2fb420b showed gives the same part files byte for byte. Its fresh-clone run passed in 1713 s with 196.3 minutes of processor time and ended SIGNOFF OPEN (52 of 57 spec items in 1355 s, 3 of 3 faults in 325 s), with every row figure the same as in the run of commit 285e679 to the digits that the README gives. By `make times` its loop bench took 736 to 742 s a corner and its model bench 798 to 848 s, against 2696 to 3024 s and 1188 to 1301 s in the run of commit 285e679. The benches did not change, so the machine ran them faster. The processor time is under the 240 minutes that a 2-core machine allows. It depends on the machine, and a machine as slow as that of the runs of commits d1c0e80 and 285e679 would take it over again.

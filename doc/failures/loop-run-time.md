# All-transistor loop too slow for a settling run

## What was seen

A 2 ns stretch of the all-transistor loop took 1633 time points and 5977 Newton iterations, 45 s at typical on a loaded machine, with 80% of it in device evaluation for about 470 kit devices (the PSP and HBT models are compiled OSDI code). A settling run of 1.3 us would take several hours a corner, against the 30 minutes that one run may take. With the two-run scheme below, the first settling run still took 15 to 17 minutes for 1.3 us, although the loop locks near 400 ns and the lock figure needs only 300 ns of run after that (design review, row 17). In the fresh-clone run of commit acdbcf5 the loop bench took 3144 s at typical with 3603 s of processor time, because its runs followed one another.

## Fix

The loop bench uses the two runs that the specification allows in that case. The settling run keeps every block on transistors except the oscillator and dividers, which become a phase integrator whose frequency is a quadratic in vtune fitted to three transistor runs of the real oscillator, dividers and converter at the same corner. Two runs of ten reference cycles put every block on transistors, started in lock, and give the divide ratio, the sign of the correction and the power. The full-length all-transistor run stays available as `make loop-full`.

The settling run checks its phase error every 50 ns from 800 ns on and ends once it has stayed within 8 ps of its mean over the last 100 ns for 320 ns, or at 1000 ns. ngspice reports each pause as "Too many iterations without convergence" and an interrupted run, so the bench counts the pauses that the deck reports against the interruptions in the log.

The rest of the time was cut where the figures stayed put:

- The three fit points of the starting band run side by side, at a vtune about 20 mV under the corner's last lock point. The outer points are kept if the middle point confirms the band and they still lie 0.19 V or more beyond its estimate.
- A settled oscillator run goes beside the fit points and stops 0.55 ns ahead of an fb edge. The ten-cycle runs start from its end state, at the fitted locked vtune and the settled phase that the loop model predicts, beside the settling run. They run again if their start lies more than 10 mV or 10 ps from the settled vtune and phase.
- The loop decks use KLU, which gave the same count, power, correction and cycle table to every printed digit and a settling time within 0.02 ns.
- The loop mode runs only the block runs that its phase step reads.
- The ten-cycle runs go straight to gmin stepping for their operating point (`noopiter`). From the settled state the plain Newton solve never converged and cost 100 iterations, 9 s of the 26 s operating point at typical. The runs gave the same data files to every digit.

Each loop run's log ends with its time points and iterations, and loop.sh prints both beside the run's time.

## What the remaining runs are bound by

The settling run and the two ten-cycle runs make up about 80% of loop.sh's processor time. About 81% of the settling run's steps and 99% of the ten-cycle runs' steps sit at the 20 ps and 1.25 ps step caps, with 3.6 Newton iterations a step. The cuts below were measured at typical on the decks of the fresh-clone run of commit d1c0e80, one setting changed at a time, and none was kept.

- Settling run with a 40 ps step cap: 34967 time points to its end at 850 ns against 50729 to 900 ns, but settle_ns 460.6 ns against 513.9 and model_agreement 11.08% against 5.89%.
- Settling run with `reltol=2e-3`: settle_ns 518.8 ns, 4.9 ns off.
- An earlier end of the settling run: its own data cut at 800 and 850 ns give settle_ns 496.4 and 506.0 ns at typical against 513.9 at 900 ns. At slow the cut at 800 ns leaves under 300 ns after the settling point and the cut at 850 ns gives 516.9 against 531.1 ns, and at fast a cut at 750 ns gives 405.2 against 408.2 ns. The phase error still creeps by about 0.5 ps in 50 ns there, and the settling point follows the final mean.
- Ten-cycle run with `reltol=2e-3` or `vntol=1e-5`: 54303 and 55408 iterations against 55455, so no gain.
- Ten-cycle run with `itl1=400`: the plain solve still failed, and the operating point took 50.6 s against 26.2.
- Fewer reference cycles: the lagging run's own data cut after five cycles give count 32.004 and power 51.6119 mW against 32.003 and 51.6121. The specification names ten reference cycles for this run, so they stay.

## Figures

`signoff sim signoff/pll16g.toml loop --corner CORNER -j 1` with LOOP_JOBS=2 MODEL_JOBS=1 on the schematic, on a machine kept at a load of 4 to 8 by other runs. Times are loop.sh's processor time in seconds, from its own `times` line. The first two columns are runs of commits 39a1226 and f3608bb, the third is the fresh-clone run of commit d1c0e80 while the rest of the sign-off ran beside it, and the last is commit 408ac56, which holds the ten-cycle operating point cut.

| Corner | 39a1226 | f3608bb | d1c0e80, fresh clone | 408ac56 | Figures of 408ac56 against the fresh clone |
|---|---|---|---|---|---|
| Typical | | 738 | 1879 | 1608 | every data file the same to the digit, settle_ns 513.920, count 32.003, power 51.6121 mW, model_agreement 5.89% |
| Slow | 740 | 729 | 1909 | 1715 | every data file the same to the digit, settle_ns 531.096, count 32.003, power 40.5685 mW, model_agreement 15.15% |
| Fast | 861 | 861 | 2328 | | ten-cycle runs alone on the fresh clone's fast decks with `noopiter`: the same data files to the digit, count 32.002, power 62.5688 mW, correction sign +1 |

The whole bench was not run at fast on commit 408ac56. Its fit and settling decks differ from commit d1c0e80 only by their closing `rusage` line, and they gave the same data files at typical and slow. Other runs on the machine move a single run's time by 10 to 20%, so the operating point cut, about 18 s a corner, is not seen in these totals.

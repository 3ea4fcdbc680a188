# All-transistor loop too slow for a settling run

## What was seen

A 2 ns stretch of the all-transistor loop took 1633 time points and 5977 Newton iterations, 45 s at typical on a loaded machine, with 80% of it in device evaluation for about 470 kit devices (the PSP and HBT models are compiled OSDI code). A settling run of 1.3 us would take several hours a corner, against the 30 minutes that one run may take. With the two-run scheme below, the first settling run still took 15 to 17 minutes for 1.3 us, although the loop locks near 400 ns and the lock figure needs only 300 ns of run after that (design review, row 17). In the fresh-clone run of commit acdbcf5 the loop bench still took 3144 s at typical with 3603 s of processor time, because its runs followed one another and the ten-cycle runs waited for the settling run only for their start.

## Fix

The loop bench uses the two runs that the specification allows in that case. The settling run keeps every block on transistors except the oscillator and dividers, which become a phase integrator whose frequency is a quadratic in vtune fitted to three transistor runs of the real oscillator, dividers and converter at the same corner. Two runs of ten reference cycles put every block on transistors, started in lock, and give the divide ratio, the sign of the correction and the power. The full-length all-transistor run stays available as `make loop-full`.

The settling run checks its phase error every 50 ns from 800 ns on and ends once it has stayed within 8 ps of its mean over the last 100 ns for 320 ns, or at 1000 ns. It does not end earlier, because near 800 ns the phase error still creeps by about 1 ps in 50 ns, so an earlier end shortens the settling time found (cut at 650, 700, 750 and 800 ns, the typical run of an earlier CI run gave 330, 360, 383 and 401 ns). ngspice reports each pause as "Too many iterations without convergence" and an interrupted run, so the bench counts the pauses that the deck reports against the interruptions in the log.

The rest of the time was cut where the figures stayed put:

- The three fit points of the starting band run side by side, at a vtune about 20 mV under the corner's last lock point. The outer points are kept if the middle point confirms the band and they still lie 0.19 V or more beyond its estimate, so that an estimate a few mV off the last one does not cost a second round.
- A settled oscillator run goes beside the fit points and stops 0.55 ns ahead of an fb edge (see the note on the fitted oscillator in the loop). The ten-cycle runs start from its end state, at the fitted locked vtune and the settled phase that the loop model predicts, beside the settling run. They run again if their start lies more than 10 mV or 10 ps from the settled vtune and phase.
- The loop decks use KLU. The lagging run took 397 s against 547 s with the same count, power, correction and cycle table to every printed digit, and the settling run 794 s against 819 s with a settling time of 512.009 ns against 511.991.
- The loop mode runs only the block runs that its phase step reads. The oscillator runs at the corner's own temperature at slow and fast and at both at typical, and the window triangle is left out at every corner.

The settling run and the two ten-cycle runs make up about 80% of loop.sh's processor time. Their lengths and their 1.25 ps and 20 ps maximum steps are what give the loop figures, so a larger cut has to change one of them.

## Figures

`signoff sim signoff/pll16g.toml loop --corner CORNER -j 1` on the schematic, before on commit 39a1226 and after with the loop mode cuts of commit f3608bb, while other runs kept the machine at a load of 4 to 7 on 8 cores. The slow run before had LOOP_JOBS=1 and every other run LOOP_JOBS=2, all with MODEL_JOBS=1. Times are processor seconds, each ngspice run's from its own wall time on one core.

| Run | Slow, before | Slow, after | Fast, before | Fast, after | Typical, after |
|---|---|---|---|---|---|
| oscillator at -40 C | 77 | | 112 | 76 | 69 |
| oscillator at 125 C | 87 | 73 | 96 | | 65 |
| window triangle | 10 | | 10 | | |
| divider, detector parts, pump currents, preset and filter | 206 | 196 | 220 | 229 | 203 |
| loop.sh's runs | 740 | 729 | 861 | 861 | 738 |
| bench | 1121 | 998 | 1298 | 1163 | 1075 |

Other runs on the machine move a single run's time by 10 to 15%. The runs after gave every row figure of the fresh-clone run of commit 022001f to its last digit at each corner (settle_ns 521.239, 398.882 and 490.610 at slow, fast and typical, count 32.003, 32.002 and 32.003, correction sign +1).

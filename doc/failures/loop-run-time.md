# All-transistor loop too slow for a settling run

A 2 ns stretch of the all-transistor loop took 1633 time points and 5977 Newton iterations, 45 s at typical on a loaded machine, with 80% of it in device evaluation for about 470 kit devices (the PSP and HBT models are compiled OSDI code). A settling run of 1.3 us at 1.25 ps steps would therefore take several hours a corner, far over the 30 minutes that a corner may take. The loop bench now uses the two runs that the specification allows in that case. The settling run keeps every block on transistors except the oscillator and dividers, which become a phase integrator whose frequency is a quadratic in vtune fitted to three transistor runs of the real oscillator, dividers and converter at the same corner. A second run of ten reference cycles puts every block on transistors, started in lock, and shows the divide ratio, the sign of the correction and the power. The full-length all-transistor run stays available as `make loop-full`.

The settling run then took 15 to 17 minutes for 1.3 us, although the loop locks near 400 ns and the lock figure needs only 300 ns of run after that (design review, row 17). It now stops at 800 ns and fails with a clear error if the phase error has not held for 300 ns by then. At typical it took 684 and 710 s in two runs and gave a settling time of 400 ns. A pause at 750 ns with a `stop when` breakpoint and `resume` was tried first, but in this deck ngspice reported a convergence failure at the breakpoint instead of a pause, so the run length is fixed. The two ten-cycle runs of the sign run in parallel, which brings one corner of the loop bench at typical to about 28 minutes.

In the last CI run on a loaded machine one corner of the loop bench took 37 to 45 minutes. The band search ran one middle point at a time, 136 to 240 s each, and took one or two rounds more than the fit needed. The settling run took 990 to 1160 s, the fb edge run 100 to 170 s after it, and the two ten-cycle runs 600 to 635 s side by side. The band search now starts at each corner's band from the last fits and runs the middle and both outer points side by side, and it keeps the outer points when the middle point confirms the band and its estimate. The fb edge run goes beside the settling run at the fitted locked vtune. At typical it gave the same edge, 2.7280 ns, as the run at the settled vtune 1.3 mV away.

The settling run must now cover settling times of up to 650 ns. A fixed end at 1000 ns would cost a quarter more time. An end as soon as the phase error has held for 300 ns would shorten the settling time found, because near 800 ns the phase error still creeps by about 1 ps in 50 ns. Cut at 650, 700, 750 and 800 ns, the typical run of the last CI gives 330, 360, 383 and 401 ns. The deck therefore pauses at 800 ns and every 50 ns after it, and ends at the first pause at which the phase error, sampled every 10 ns, has stayed within 8 ps of its mean over the last 100 ns for 320 ns, or at 1000 ns. ngspice reports such a pause as "Too many iterations without convergence" and an interrupted run, which the earlier attempt took for a convergence failure. The time points before a pause are the same as in a run without one, so a run that ends at 800 ns gives the same figures as before. The bench counts the pauses that the deck reports against the interruptions in the log.

With two runs at a time beside the block runs, on a machine that other runs kept at a load of 8 to 10, the loop part took 1995 s at typical and 1970 s at fast, against 2343 and 2696 s in the last CI. Both corners ended the settling run at 800 ns and gave every loop figure of the last CI to its last digit. The settling run and the ten-cycle runs now make up nearly all of the time, and their 20 ps and 1.25 ps maximum steps set their time points.

## Ten-cycle runs waiting for the settling run

In the fresh-clone CI run the loop bench took 3144 s at typical and 3603 s of processor time. Its runs followed one another: three fit points side by side (306 s), the settling run beside the fb edge run (1942 s), and then the lagging and leading runs side by side (893 s). The ten-cycle runs waited for the settling run only for their start, the settled vtune and phase.

They now start beside the settling run. Their vtune is the fitted locked vtune, where the fb edge run also goes, and their phase is the settled phase that the loop model predicts from the detector sweep, which model.sh writes as predicted_offset.txt when its detector stage ends. Once the settling run ends, the bench keeps them if their start lies within 10 mV and 10 ps of the settled vtune and phase, and otherwise runs them again at the settled values. A vtune 10 mV off moves the oscillator by 1.6 MHz, which moves fb by 2 ps over ten cycles and the count by 0.003. A phase 10 ps off shifts both runs alike, and on the typical charge curve of the detector sweep the difference of their charges, which gives the correction sign, then changes by under 2%. The recorded predictions missed the settled phase by 1.0 ps at typical, 5.4 ps at slow and 2.5 ps at fast.

Three other changes were measured on single runs of the recorded typical decks, with the figures compared to the recorded ones.

| Change | Processor time | Figures |
|---|---|---|
| KLU on a fit point | 83 s | frequency, converter delay and levels the same to every printed digit |
| KLU on the fb edge run | 82 s | edge 2.7280 ns, the same |
| KLU on the lagging run | 397 s, against 547 s without it | count, power, correction and cycle table the same to every printed digit |
| KLU on the settling run | 794 s, against 819 s without it | settling time 512.009 ns against 511.991, phase error within 0.04 ps in every cycle |
| KLU and a 30 ps step cap on the settling run | 675 s | settling time 525.8 ns and a fourth check, phase error 3.8 ps off at 4 ns, not taken |
| Fit read over rises 24 to 88 and stopped at 5.7 ns, with KLU | 60 s | 0.22 to 0.25 MHz higher, fitted vtune 1.4 mV lower, Kvco 160.5 MHz/V the same |
| Settling run from that fit | 825 s | settling time 511.94 ns, phase error 10.631 ps the same, no cycle more than 1.7 ps off |

The fit window moved earlier, and the tank still slows by about 0.2 MHz a nanosecond there. The first round's outer fit points were then kept only if the estimate lay at or above the last one, so a first bench run with the new window ran both outer points again. They are now kept while they lie 0.19 V or more beyond the estimate.

The fb edge run now stops at 3.5 ns, since the edge came at 2.52 to 2.97 ns over the corners.

With these changes the loop bench took 1110 s at typical, 1156 s at fast and 906 s at slow, with 2133, 2315 and 1810 s of processor time in loop.sh's runs. Other runs kept the machine at a load of 5 to 7 during the first two and near 2 at the end of the third. At typical the fits and the settling run (1006 s) set the time. At fast the ten-cycle runs did, because they started only when the detector stage ended, 568 s in, and took 584 s. The ten-cycle runs were kept at every corner. At slow they started 5.4 ps from the settled phase, which a 5 ps bound would have run again.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| settle_ns | 511.991 | 511.937 | 532.884 | 532.938 | 404.747 | 404.842 |
| phase_error_ps | 10.631 | 10.631 | -3.569 | -3.575 | 12.220 | 12.224 |
| vtune_v | 1.05612 | 1.05473 | 0.79524 | 0.79422 | 1.03562 | 1.03419 |
| count | 32.016 | 32.016 | 32.035 | 32.035 | 32.013 | 32.013 |
| power_mw | 51.3183 | 51.3185 | 40.2307 | 40.2302 | 62.3744 | 62.3763 |
| correction_v | 0.005244 | 0.005239 | 0.003782 | 0.003757 | 0.007148 | 0.007150 |
| correction_sign | +1 | +1 | +1 | +1 | +1 | +1 |
| step_error_pct | 4.91 | 4.94 | 4.95 | 4.95 | 5.50 | 5.51 |
| kvco_mhz_v | 160.5 | 160.5 | 144.2 | 144.1 | 171.5 | 171.5 |

## Ten-cycle runs from the settled run's state

The ten-cycle runs now start from the end state of the settled run (see the note on the fitted oscillator in the loop), which goes beside the fit points and stops 0.55 ns ahead of an fb edge. The run that found the first fb edge is gone, because the settled run gives that edge itself, and the ten-cycle runs no longer spend 2.7 ns on the oscillator's start-up. The fit deck saves only the vectors that its measures read, which took the settled run from 61 to 55 s with the same figures and the same state to every digit, since wrnodev reads the circuit and not the saved data.

The runs below are loop bench runs on this machine. The run before the change ran one simulation at a time (LOOP_JOBS=1) and the runs after it two (LOOP_JOBS=2), so only the processor times compare. The fast run after the change shared the machine with more of other runs, and its fit runs took 25 to 33 s.

| Run | Typical, before | Typical, after | Slow, after | Fast, after |
|---|---|---|---|---|
| Fit points | 3 runs of 18 s | 21 to 23 s each | 19 to 20 s each | 25 to 33 s each |
| Settled run | | 64 s | 62 s | 93 s |
| fb edge run | 33 s | | | |
| Settling run | 285 s, to 900 ns | 279 s, to 900 ns | 275 s, to 950 ns | 260 s, to 800 ns |
| Lagging and leading runs | 187 and 159 s | 158 and 149 s | 157 and 149 s | 188 and 176 s |
| loop.sh's runs, processor time | 715 s | 715 s | 708 s | 786 s |
| loop.sh, wall time | 718 s | 372 s | 369 s | 457 s |

The settled run costs what the fb edge run and the shorter ten-cycle runs save, so the bench's processor time stays where it was. The settling run and the two ten-cycle runs make up about 80% of it. Their lengths, and the 1.25 ps and 20 ps steps that set their time points, are those that give the loop figures, so a larger cut has to change one of them.

## Starting points above the lock point

In the fresh-clone run of commit 11669a1 the starting table put the settled run at 1.0807 V at typical and 1.0035 V at slow, while the loop locked at 1.0226 and 0.9151 V. The estimate from the middle point then lay less than 0.19 V above the low outer point, so the bench ran both outer points again, and the settled run lay over 50 mV from the fitted lock point, so it ran that too. That cost about 60 s for the outer pair and 170 s for the settled run at each of the two corners. At fast the guess of 0.9899 V was 44 mV above the lock point of 0.9457 V, and the outer points ran again there as well.

The table gives each corner a vtune about 20 mV under its last lock point. It was first set to 1.000, 0.895 and 0.920 V, and moved up by 20 to 25 mV when the bank gate drive lowered every band by about 3.5 MHz (the loop bench at typical then locked at 1.0443 V). At slow the loop bench (`LOOP_JOBS=2 MODEL_JOBS=1 signoff sim signoff/pll16g.toml loop --corner slow`, schematic, on an otherwise lightly loaded machine) kept its first round's outer points and its settled run, and loop.sh's runs took 736 s of processor time against 973 s in that CI run, with the same count (32.003), correction (+1) and a lock vtune of 0.9169 V.

## Block runs of the loop mode

The loop bench ran every block run of the model bench, although it uses them only for the parameter file of the model's phase step and the figures it prints. The step reads the oscillator at the corner's own temperature, which at slow (125 C) and fast (-40 C) is one of the two oscillator runs. It runs pll_ctrl in a manual band, where the window flags are not read, so the window triangle gave it nothing. The bench now runs the oscillator at the corner's temperature alone at slow and fast, and both runs at typical, where the step takes the straight line between them. The window triangle is left out at every corner. The loop model reads rows at one temperature for that temperature only, and a file without the window thresholds for the step only (see the loop model's section on the parameter file), so a mode that needs what was left out stops with an error.

The blind time and the detector parts far from the null and at 0.555 and 1.745 V stay. The model applies the blind time at every detector reset of the step. The step's comparisons reach 234 ps at slow, beyond the 40 ps about the null that the parts into the filter cover, and the filter input moves by up to 0.4 V within a step, across the curves at the other two voltages.

The runs below are the loop bench at one corner with `signoff sim signoff/pll16g.toml loop --corner CORNER -j 1`, schematic, before on commit 39a1226 and after on this design, while other runs kept the machine at a load of 4 to 7 on 8 cores. The slow run before had LOOP_JOBS=1 and MODEL_JOBS=1, and every other run LOOP_JOBS=2 and MODEL_JOBS=1. The oscillator runs after also take the operating point change given in the note on the model bench run time. Times are in seconds, each ngspice run's taken from its own wall time at one core, and the bench's from its last line.

| Run | Slow, before | Slow, after | Fast, before | Fast, after | Typical, after |
|---|---|---|---|---|---|
| oscillator at -40 C | 77 | | 112 | 76 | 69 |
| oscillator at 125 C | 87 | 73 | 96 | | 65 |
| window triangle | 10 | | 10 | | |
| divider, detector parts, pump currents, preset and filter | 206 | 196 | 220 | 229 | 203 |
| loop.sh's runs, processor time | 740 | 729 | 861 | 861 | 738 |
| bench, processor time | 1121 | 998 | 1298 | 1163 | 1075 |

The bench saves about 125 s of processor time at slow and 135 s at fast. At typical it saves the window triangle and the operating point change, about 30 s. Other runs on the machine move a single run's time by 10 to 15%, which is why the runs that were not changed differ from one column to the next.

The runs after gave every figure of the fresh-clone run of commit 022001f at each corner to its last digit, and the same parameter file apart from the rows and the window lines that were left out. The window figures are no longer printed in loop mode, and derive_error_mhz, which no row reads, now covers the one temperature at slow and fast (1.762 MHz at fast, against 5.658 over both). With LOOP_JOBS=1 the ten-cycle runs start from the settling run's end values and not from the predicted phase, which gave a count of 32.002 and 40.4597 mW at slow in the run before.

| Figure | Slow, fresh-clone run | Slow, after | Fast, fresh-clone run | Fast, after | Typical, fresh-clone run | Typical, after |
|---|---|---|---|---|---|---|
| settle_ns | 521.239 | 521.239 | 398.882 | 398.882 | 490.610 | 490.610 |
| step_error_pct | 18.58 | 18.58 | 6.44 | 6.44 | 4.88 | 4.88 |
| count | 32.003 | 32.003 | 32.002 | 32.002 | 32.003 | 32.003 |
| power_mw | 40.4659 | 40.4659 | 62.5126 | 62.5126 | 51.5057 | 51.5057 |
| correction_sign | +1 | +1 | +1 | +1 | +1 | +1 |

# All-transistor loop too slow for a settling run

A 2 ns stretch of the all-transistor loop took 1633 time points and 5977 Newton iterations, 45 s at typical on a loaded machine, with 80% of it in device evaluation for about 470 kit devices (the PSP and HBT models are compiled OSDI code). A settling run of 1.3 us at 1.25 ps steps would therefore take several hours a corner, far over the 30 minutes that a corner may take. The loop bench now uses the two runs that the specification allows in that case. The settling run keeps every block on transistors except the oscillator and dividers, which become a phase integrator whose frequency is a quadratic in vtune fitted to three transistor runs of the real oscillator, dividers and converter at the same corner. A second run of ten reference cycles puts every block on transistors, started in lock, and shows the divide ratio, the sign of the correction and the power. The full-length all-transistor run stays available as `make loop-full`.

The settling run then took 15 to 17 minutes for 1.3 us, although the loop locks near 400 ns and the lock figure needs only 300 ns of run after that (design review, finding 16). It now stops at 800 ns and fails with a clear error if the phase error has not held for 300 ns by then. At typical it took 684 and 710 s in two runs and gave a settling time of 400 ns. A pause at 750 ns with a `stop when` breakpoint and `resume` was tried first, but in this deck ngspice reported a convergence failure at the breakpoint instead of a pause, so the run length is fixed. The two ten-cycle runs of the sign run in parallel, which brings one corner of the loop bench at typical to about 28 minutes.

In the last CI run on a loaded machine one corner of the loop bench took 37 to 45 minutes. The band search ran one middle point at a time, 136 to 240 s each, and took one or two rounds more than the fit needed. The settling run took 990 to 1160 s, the fb edge run 100 to 170 s after it, and the two ten-cycle runs 600 to 635 s side by side. The band search now starts at each corner's band from the last fits and runs the middle and both outer points side by side, and it keeps the outer points when the middle point confirms the band and its estimate. The fb edge run goes beside the settling run at the fitted locked vtune. At typical it gave the same edge, 2.7280 ns, as the run at the settled vtune 1.3 mV away.

The settling run must now cover settling times of up to 650 ns. A fixed end at 1000 ns would cost a quarter more time. An end as soon as the phase error has held for 300 ns would shorten the settling time found, because near 800 ns the phase error still creeps by about 1 ps in 50 ns. Cut at 650, 700, 750 and 800 ns, the typical run of the last CI gives 330, 360, 383 and 401 ns. The deck therefore pauses at 800 ns and every 50 ns after it, and ends at the first pause at which the phase error, sampled every 10 ns, has stayed within 8 ps of its mean over the last 100 ns for 320 ns, or at 1000 ns. ngspice reports such a pause as "Too many iterations without convergence" and an interrupted run, which the earlier attempt took for a convergence failure. The time points before a pause are the same as in a run without one, so a run that ends at 800 ns gives the same figures as before. The bench counts the pauses that the deck reports against the interruptions in the log.

With two runs at a time beside the block runs, on a machine that other runs kept at a load of 8 to 10, the loop part took 1995 s at typical and 1970 s at fast, against 2343 and 2696 s in the last CI. Both corners ended the settling run at 800 ns and gave every loop figure of the last CI to its last digit. The settling run and the ten-cycle runs now make up nearly all of the time, and their 20 ps and 1.25 ps maximum steps set their time points.

# All-transistor loop too slow for a settling run

A 2 ns stretch of the all-transistor loop took 1633 time points and 5977 Newton iterations, 45 s at typical on a loaded machine, with 80% of it in device evaluation for about 470 kit devices (the PSP and HBT models are compiled OSDI code). A settling run of 1.3 us at 1.25 ps steps would therefore take several hours a corner, far over the 30 minutes that a corner may take. The loop bench now uses the two runs that the specification allows in that case. The settling run keeps every block on transistors except the oscillator and dividers, which become a phase integrator whose frequency is a quadratic in vtune fitted to three transistor runs of the real oscillator, dividers and converter at the same corner. A second run of ten reference cycles puts every block on transistors, started in lock, and shows the divide ratio, the sign of the correction and the power. The full-length all-transistor run stays available as `make loop-full`.

The settling run then took 15 to 17 minutes for 1.3 us, although the loop locks near 400 ns and the lock figure needs only 300 ns of run after that (design review, finding 16). It now stops at 800 ns and fails with a clear error if the phase error has not held for 300 ns by then. At typical it took 684 and 710 s in two runs and gave a settling time of 400 ns. A pause at 750 ns with a `stop when` breakpoint and `resume` was tried first, but in this deck ngspice reported a convergence failure at the breakpoint instead of a pause, so the run length is fixed. The two ten-cycle runs of the sign run in parallel, which brings one corner of the loop bench at typical to about 28 minutes.

# VCO bench run time

The VCO bench found the band edges, the lock code and Kvco in one ngspice run for each corner and temperature. It took 45 transients at fast and -40 C, 5 to bisect for the lock code, 30 for the band edges walked out from it, 8 for Kvco and the 2 range extremes, each a 1.0 ns run at reltol 1e-4. On a clean clone that run took 15 to 17 minutes with other simulations sharing the machine and once ran past the 30 minutes that signoff allows one run. Here `signoff sim signoff/pll16g.toml vco --corner fast --at temp=-40 -j 1` took 17 minutes 46 seconds while other simulations shared the machine.

The bench is now split in two, so the two halves run on two cores, and each keeps only the points that its rows read. A shorter window alone saves too little, because the oscillator's growth from its 40 mV kick takes the smallest time steps. At fast and -40 C a 0.55 ns run of one point took 9.2 s against 17.8 s for the full 1.0 ns run.

| Bench | Figures | Points at fast, -40 C |
|---|---|---|
| vco | fmin_ghz, fmax_ghz, overlap_min_mhz | 2 range extremes on the long window, 28 band edges on a short window |
| vco_kvco | kvco_min_mhz_v, kvco_max_mhz_v, lock_code, lock_vtune_v | 5 bisection points and 8 sweep points, as before |

The range bench no longer bisects for the lock code. It starts its walk at the code that a straight line between the two range extremes puts at 16 GHz, and it skips the far edge of the last band on each side, which no overlap uses. The band edges of the walk read 4 periods after 0.2 ns instead of 8 periods after 0.3 ns, because the overlap is a difference of two edges and their shift from the earlier window is nearly the same. The Kvco bench keeps the earlier window, so its figures are unchanged.

Both benches now print their ngspice time at the end of the log. The earlier bench printed none, so its entry below is the wall-clock time of its run. The new figures come from `signoff sim signoff/pll16g.toml vco --corner fast -j 2` and the same for vco_kvco, each running both temperatures on two cores.

| Bench at fast, -40 C | Transients | Run time, s | Figures |
|---|---|---|---|
| vco before the split | 45 | 1066 | fmin 15.5004 GHz, fmax 18.2027 GHz, overlap 187.36 MHz, Kvco 161.72 to 192.84 MHz/V |
| vco | 30 | 423 | fmin 15.5004 GHz, fmax 18.2027 GHz, overlap 187.10 MHz |
| vco_kvco | 13 | 255 | Kvco 161.72 to 192.84 MHz/V |

At every other corner and temperature each run took 106 to 412 s. The overlap at slow and 125 C, the smallest of all, moved from 138.7 MHz in the recorded sign-off run to 137.6 MHz with the short window, and every Kvco figure is as before.

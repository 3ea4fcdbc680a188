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

## Bank gate drive

The two inverters a bit that drive the bank gates (see the note on the VCO bank gate oxide) add 21 MOS devices to vco_core. They add no time points, but each time point costs about 15% more. A deck of the range bench's two extremes at fast and -40 C took 16.3 to 17.7 s of processor time with the earlier core and 18.7 to 19.3 s with the new one, in three runs of each side by side.

To pay for part of that, both benches now read their search points in a shorter window. The range extremes read 4 periods after 0.2 ns in a 0.6 ns run instead of 8 periods after 0.3 ns in 1.0 ns, which moved fmin up by 1.9 to 7.4 MHz and fmax by 2.2 MHz at most, and left the walk and the overlap as they were. The Kvco bench's search for the lock code uses the same window, which reads its bands up to 4.3 MHz high, and its sweep keeps the long one. The lock code and every Kvco figure stayed the same at all three corners and both temperatures. The range bench takes about 5% fewer time points and the Kvco bench about 10% fewer.

The table gives the ngspice time that each bench prints. The earlier design and the design with the inverters but the earlier windows ran side by side on one core each. The final benches ran two at a time, while other simulations shared the machine, so their times scatter by about 10%. The time points are the sum over the bench's transients.

| Bench, corner, temperature | Earlier design, s | Inverters, earlier windows, s | Final, s | Time points, earlier and final |
|---|---|---|---|---|
| vco, fast, -40 C | 162.4 | 183.6 | 168.3 | 33430, 31588 |
| vco, fast, 125 C | 108.4 | 116.8 | 123.7 | 18846, 17845 |
| vco, tt, -40 C | 128.0 | 162.4 | 175.8 | 32933, 31468 |
| vco, tt, 125 C | 78.1 | 101.7 | 81.6 | 16028, 15186 |
| vco, slow, -40 C | 135.3 | 153.9 | 152.6 | 30285, 28769 |
| vco, slow, 125 C | 62.7 | 70.2 | 70.1 | 13531, 12861 |
| vco_kvco, fast, -40 C | 81.4 | 90.6 | 91.2 | 20616, 18342 |
| vco_kvco, fast, 125 C | 42.4 | 45.6 | 49.9 | 10360, 9205 |
| vco_kvco, tt, -40 C | 67.1 | 76.9 | 74.9 | 17635, 16240 |
| vco_kvco, tt, 125 C | 36.9 | 45.0 | 34.5 | 9868, 8848 |
| vco_kvco, slow, -40 C | 79.0 | 85.4 | 75.9 | 17976, 16163 |
| vco_kvco, slow, 125 C | 41.1 | 40.6 | 41.1 | 9708, 8741 |
| Sum | 1022.8 | 1172.7 | 1139.6 | 231216, 215256 |

From the time points and the cost of a point, the range bench now takes about 9% and the Kvco bench about 4% more processor time than before, about 75 s over both benches at three corners and both temperatures. The model and loop benches also carry the core, where the 21 devices are a smaller share of each deck.

## Runs at -40 C

Both benches take about twice as long at -40 C as at 125 C, with the same number of transients. Each run is bound by the truncation error and not by its 1.25 ps step cap. At fast, code 25 and 1.15 V, a 0.6 ns run took 1425 time points at -40 C and 615 at 125 C, where the cap alone would allow 480. The median step at -40 C is 0.5 ps over the whole run and not only during start-up. Taking the divider or the buffer out of the deck left 1464 and 1492 points, so the steps are set by the core's own devices at reltol 1e-4, which the slow corner needs to start (see the note on the slow VCO time step).

The frequencies follow that step. On the same point at -40 C, read over 8 periods after 0.3 ns at 0.555 and 0.725 V, trtol=14 took 27% less time and read 3.8 and 4.1 MHz low, and trtol=28 took 38% less and read 8.7 and 9.2 MHz low. Kvco between the two points fell from 171.0 to 169.0 and 168.1 MHz/V. Both are beyond what the Kvco rows can absorb (0.5 MHz/V), so the tolerances stay.

The Kvco bench's sweep points used to run to a fixed 1.0 ns, 0.1 to 0.2 ns past the ninth rise that they read. Each now stops 9.5 periods of the lowest frequency expected at it after the 0.3 ns settle: 3% below the band's frequency at 1.15 V for the first point and 1% below the point before for the others. A point whose last rise falls past that end runs again to 1.0 ns. The simulation up to the end is the same, so every figure that a row reads is the same to the last digit.

The table gives each run of `signoff sim signoff/pll16g.toml vco_kvco --corner C -j 2`, both temperatures side by side, on a machine shared with other simulations, before and after the change. The Kvco figures, the lock code and the lock voltage are the same in every pair, and only core_current_ma, an average up to the end of the run, moved (by 0.005 mA at fast and -40 C).

| Corner, temperature | Kvco, MHz/V | Before, s | After, s |
|---|---|---|---|
| fast, -40 C | 159.9 to 189.6 | 70.1 | 66.7 |
| fast, 125 C | 157.6 to 183.7 | 35.3 | 34.6 |
| tt, -40 C | 145.3 to 187.6 | 65.3 | 61.1 |
| tt, 125 C | 140.7 to 178.2 | 33.3 | 29.3 |
| slow, -40 C | 133.7 to 172.0 | 69.8 | 69.4 |
| slow, 125 C | 130.1 to 170.6 | 34.8 | 35.6 |
| Sum | | 308.6 | 296.7 |

The range bench has no such slack. Its band edges stop at 0.55 ns, within a few picoseconds of the fifth rise at the lowest band edge of the walk, and its two extremes need 0.6 ns at the slow corner's 14.0 GHz. Its runs took 146.4, 97.4, 140.8, 76.0, 119.6 and 62.3 s in the same order of corners and temperatures, 642.5 s in all, with fmin, fmax, the overlap and the bank oxide as in the recorded sign-off run.

# VCO bench run time

## What was seen

The first VCO bench found the band edges, the lock code and Kvco in one ngspice run for each corner and temperature, 45 transients of 1.0 ns at reltol 1e-4 at fast and -40 C. On a clean clone that run took 15 to 17 minutes with other simulations sharing the machine, and once ran past the 30 minutes that signoff allows one run. Here `signoff sim signoff/pll16g.toml vco --corner fast --at temp=-40 -j 1` took 17 minutes 46 seconds on a shared machine.

## Cause

The one run held every point of the range and Kvco figures, and each point is slow. The runs at -40 C take about twice as long as at 125 C with the same transients, because the truncation error and not the 1.25 ps step cap sets the step. At fast, code 25 and 1.15 V, a 0.6 ns run took 1425 time points at -40 C and 615 at 125 C, where the cap alone allows 480, and the median step at -40 C was 0.5 ps over the whole run. Without the divider or the buffer it took 1464 and 1492 points, so the core's own devices set the steps at the reltol of 1e-4 that the slow corner needs to start (see the note on the slow VCO time step). Looser tolerances do not help. On the same point, read over 8 periods after 0.3 ns at 0.555 and 0.725 V, trtol=14 saved 27% and read 3.8 and 4.1 MHz low, and trtol=28 saved 38% and read 8.7 and 9.2 MHz low, which moved Kvco between the two points from 171.0 to 169.0 and 168.1 MHz/V.

## Fix

The bench is split in two, so that the halves run on two cores, and each keeps only the points that its rows read. At fast and -40 C the single run of 45 transients had taken 1066 s of wall time. With `signoff sim signoff/pll16g.toml vco --corner fast -j 2` and the same for vco_kvco, the range bench took 30 transients and 423 s of ngspice time and the Kvco bench 13 transients and 255 s, with the same fmin, fmax and Kvco.

The range bench (fmin, fmax, band overlap, bank oxide) takes the two range extremes and then walks out from the code that a straight line between them puts at 16 GHz, and it skips the far edge of the last band on each side, which no overlap uses. Every point reads 4 periods after 0.2 ns, in 0.55 ns for a band edge and 0.6 ns for an extreme, where the first bench read 8 periods after 0.3 ns in 1.0 ns. The short window moved the overlap at fast and -40 C from 187.36 to 187.10 MHz, because the overlap is a difference of two edges that shift nearly alike. On the extremes it read fmin 1.9 to 7.4 MHz high and fmax at most 2.2 MHz high, and left the walk and the overlap as they were.

The Kvco bench searches for the lock code at 1.15 V, stepping by the distance to 16.0 GHz over the band step, which takes two or three runs where a bisection took five. Its search reads 4 periods after 0.2 ns in 0.6 ns, which reads the bands up to 4.3 MHz high and left the lock code the same at every corner and temperature. Its 8 sweep points read 8 periods after 0.3 ns. Each stops 9.5 periods of the lowest frequency expected there after the settle (3% under the band at 1.15 V for the first point, 1% under the point before for the others), and runs again to 1.0 ns if its last rise falls later. That leaves every figure the same to the last digit.

The two inverters a bit that drive the bank gates (see the note on the VCO bank gate oxide) add 21 devices to vco_core, which cost about 15% more a time point. On a deck of the range bench's two extremes at fast and -40 C, three runs took 16.3 to 17.7 s of processor time with the earlier core and 18.7 to 19.3 s with the new one. The shorter windows pay for part of that, and the range bench takes about 9% and the Kvco bench about 4% more than before the inverters, about 75 s over both benches at three corners and both temperatures.

## Figures

The Kvco bench's times are from `signoff sim signoff/pll16g.toml vco_kvco --corner C -j 2`, both temperatures side by side, on the schematic and on a machine shared with other simulations, before and after the early stop of the sweep points (commit b21810a). The Kvco figures, the lock code and the lock voltage were the same in every pair. The range bench's runs on the same design took the times in the last column, with fmin, fmax, the overlap and the bank oxide as in the recorded sign-off run.

| Corner, temperature | Kvco, MHz/V | vco_kvco before, s | vco_kvco after, s | vco, s |
|---|---|---|---|---|
| fast, -40 C | 159.9 to 189.6 | 70.1 | 66.7 | 146.4 |
| fast, 125 C | 157.6 to 183.7 | 35.3 | 34.6 | 97.4 |
| tt, -40 C | 145.3 to 187.6 | 65.3 | 61.1 | 140.8 |
| tt, 125 C | 140.7 to 178.2 | 33.3 | 29.3 | 76.0 |
| slow, -40 C | 133.7 to 172.0 | 69.8 | 69.4 | 119.6 |
| slow, 125 C | 130.1 to 170.6 | 34.8 | 35.6 | 62.3 |
| Sum | | 308.6 | 296.7 | 642.5 |

The range bench's band edges stop within a few picoseconds of the fifth rise at the lowest band edge of the walk, and its extremes need 0.6 ns at the slow corner's 14.0 GHz, so it has no such slack.

# Pump bench run time

## What was seen

The first pump bench held four pumps in one deck (the one under test behind the PFD and the converter, two at fixed duties and one with static inputs) and took 5 to 6.5 minutes a run on one core. With 20 mismatch samples at slow it needed about 100 processor-minutes, more than the whole CI run could spare. Its figures also moved with what else the deck held: at slow the offsets read -19.5, 1.5 and -2.7 ps from a deck with one pump and -17.8, 3.6 and -1.3 ps from the deck with four, because the other devices changed where the 20 ps steps fell.

## Cause

Every transient carried all four pumps, although each figure reads one or two. The net charge of a cycle is the difference of two pulses of about 60 fC, so a 1.5 fC error from a coarse step moves a balance point by 2 ps and a duty ratio by 1.5%.

## Fix

The deck was split in two. The pump bench holds the pump behind the PFD and the converter, and the pump_duty bench the two duty pumps and the static pump. Every held run of the pump bench is capped at 8 ps, and every duty run at 10 ps. A held run is bound by its cap (2179 of 2548 time points at slow), so its time follows its simulated length. The default hold starts each tuning voltage with a probe of 3 settling cycles and one read cycle, and the slope rows hold 48 cycles.

These were tried and not kept, because they moved the figures:

| Change, at slow | Run time | Effect |
|---|---|---|
| step cap 12 ps in place of 8 ps | 24% shorter | balance points 0.35 to 0.43 ps lower, low ratio 0.957 in place of 0.940 |
| step cap 16 ps | 33% shorter | as above or more |
| one read cycle ending 0.5 ns after the reference edge | 6% shorter | the window cuts the pulse current, low ratio at tt 0.799 in place of 0.852 |

## Figures

Each figure is the time that the deck prints with `rusage totalcputime`, which on this ngspice is the elapsed time of the run (`Total elapsed time`), from `signoff sim signoff/pll16g.toml BENCH --corner C --samples 0 -j 1` on the schematic. The runs went three side by side on a machine shared with other simulations, under a load of about 8 before and about 10 after on 8 cores, so the two columns differ by the load as well as by the design. For the pump_events runs the processor time from `/usr/bin/time` is given.

| Bench | slow, d41e513 | slow, aa742a0 | tt, d41e513 | tt, aa742a0 | fast, d41e513 | fast, aa742a0 |
|---|---|---|---|---|---|---|
| pump, 7-cycle holds, s | 141.6 | 157.8 | 188.6 | 281.7 | 130.1 | 181.2 |
| pump, 48-cycle holds, s | 452.0 | 642.3 | 424.0 | 574.2 | 462.3 | 691.8 |
| pump_duty, s | 126.7 | 197.5 | 127.8 | 165.2 | 220.4 | 221.5 |
| pump_events, processor s | | 492.6 | | 507.3 | | 513.8 |

The 7-cycle run at tt took 14 held runs against 13. pump_events spends 380 to 400 s in the 1 us enable window, which runs without a step cap, about 70 s in the edge run with its 10 ps cap, and about 40 s in the converter run, the probes and the ramp, at slow and fast.

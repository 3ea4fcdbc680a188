# Pump bench run time

## What was seen

The first pump bench held four pumps in one deck (the one under test behind the PFD and the converter, two at fixed duties and one with static inputs) and took 5 to 6.5 minutes a run on one core. With 20 mismatch samples at slow it needed about 100 processor-minutes, more than the whole CI run could spare. Its figures also moved with what else the deck held: at slow the offsets read -19.5, 1.5 and -2.7 ps from a deck with one pump and -17.8, 3.6 and -1.3 ps from the deck with four, because the other devices changed where the 20 ps steps fell.

In the clean-clone CI run of commit d1c0e80 the pump, pump_duty and pump_events benches still took 8750 s together, about a third of the run. The 20 samples took 3854 s, the 48-cycle holds 1928 s, pump_events 1496 s, pump_duty 886 s and the 7-cycle holds 586 s.

## Cause

Every transient carried all four pumps, although each figure reads one or two. The net charge of a cycle is the difference of two pulses of about 60 fC, so a 1.5 fC error from a coarse step moves a balance point by 2 ps and a duty ratio by 1.5%.

Most of what remains is simulated time that a figure reads. A 7-cycle run, and each sample, is bound by its six held runs of 18.6 ns at the 8 ps cap (about 2550 time points and 20 s each), about two thirds of its time. The rest is four probes of about 9 s, the converter run and on average 0.75 repeats, and each of them places the held runs, so a change there moves the balance points. The enable window of pump_events takes 396 s of its 541 s at tt (42736 time points and 166888 iterations, 85 points a cycle with no cap), and its edge run 86 s (9833 points, bound by the 10 ps cap). The row defines that window as the first 1 us, so it stays.

## Fix

The deck was split in two. The pump bench holds the pump behind the PFD and the converter, and the pump_duty bench the two duty pumps and the static pump. Every held run of the pump bench is capped at 8 ps, and every duty run at 10 ps. The default hold starts each tuning voltage with a probe of 3 settling cycles and one read cycle.

The pump and pump_duty benches now start each operating point with `noopiter gminfactor=100`. The plain Newton start never converged from the .ic levels and spent 100 iterations before gmin stepping, and gmin steps of 100 reach the same solution in about 270 iterations in place of 590. Probes no longer read the oxide stress, the ripple or the supply currents (about 1 s a probe), because no figure takes them. The slope rows keep their 48-cycle holds. At slow the low ratio reads 0.9386 after 32 cycles (from the slopes of a run stopped after 0.555 V), 0.9358 after 40 and 0.9335 after 48, so the slow nodes settle with a time constant of about 17 cycles, and a shorter hold reads the ratios nearer 1 than the settled pump gives them.

These were tried and not kept, because they moved the figures:

| Change | Run time | Effect |
|---|---|---|
| step cap 12 ps in place of 8 ps, slow | 24% shorter | balance points 0.35 to 0.43 ps lower, low ratio 0.957 in place of 0.940 |
| step cap 16 ps, slow | 33% shorter | as above or more |
| one read cycle ending 0.5 ns after the reference edge | 6% shorter | the window cuts the pulse current, low ratio at tt 0.799 in place of 0.852 |
| slope rows held 32 cycles | 33% shorter | low ratio at slow 0.9386 against 0.9335 (0.55%) |
| slope rows held 40 cycles | 16% shorter | ratios 0.20 to 0.25% nearer 1 at slow and fast, which flatters the pump |
| `noopiter gminfactor=100` in pump_events | about 1 s a run | the uncapped enable window took other steps, enable charge at slow 0.030 pC in place of 0.044 pC (tt unchanged) |
| pump_duty static currents from the up duty pump with its load held by .ic, and no static pump | duty runs a third lighter | the current into a node held by .ic resolves only to 1 uA, and 2 ps later the load takes 30 uA of it |

## Figures

Each time is the one the deck prints with `rusage totalcputime` (on this ngspice the elapsed time of the run) from `signoff sim signoff/pll16g.toml BENCH --corner C --samples 0 -j 1` on the schematic. The d1c0e80 column is the clean-clone CI run, the tt pair ran side by side on a copy of d1c0e80 and on commit a1626a5 under a load of 5 to 7, and the other new runs beside it. The processor time of each signoff call from `/usr/bin/time` (user and system) is given in brackets. The new 7-cycle and duty figures equal those of d1c0e80 in every printed digit at each corner run.

| Run | d1c0e80, CI | tt pair, d1c0e80 | tt pair, new | slow, new | fast, new |
|---|---|---|---|---|---|
| pump, 7-cycle, s | 192 / 225 / 168 | 205 | 237 | 142 | 110 |
| pump, slope hold, s | 637 / 663 / 628 (48) | 485 (48) | 409 (40, not kept) | 421 (40, not kept) | 420 (40, not kept) |
| pump, both runs, processor s | | (693) | (648) | (565) | (532) |
| pump_duty, s | 294 / 298 / 295 | 147 (148) | 180 (182) | 157 (157) | 173 (175) |
| pump_events, s | 459 / 532 / 505 | 473 (474) | unchanged | unchanged | unchanged |
| 20 samples at slow, s | 3854 | | | 3267 (`--samples 20 -j 2`) | |

The d1c0e80 column gives slow / tt / fast. On this machine the paired runs differ by 15 to 25% with the load alone (the duty runs, whose transients did not change, took 180 s against 147 s), so only the 40-cycle slope holds showed their cut above that noise. The slope ratios after 40 cycles, with those after 48 in brackets, read 0.9358 (0.9335) and 0.9703 (0.9679) at slow, 0.9559 (0.9535) and 0.9592 (0.9592) at tt, and 0.9817 (0.9798) and 0.9456 (0.9455) at fast. With the 20 samples at slow every sample's figure equals that of d1c0e80, and static_phase_error (mean plus three sigma) reads 24.9858 ps as before.

The 40-cycle columns come from commit a1626a5, whose slope hold was not kept. Counted by the work taken out (about 320 fewer iterations at each operating point and about 1 s a probe), the three benches cost about 3% less processor time than in the CI run of d1c0e80, about 300 s of 8750 s. The rest is held, capped or windowed simulation that the rows read.

# Pump bench read a lagging charge curve

## What was seen

The pump bench slid fb 10 ps later every cycle and fitted the cycles within 25 ps of balance. Runs with fb held at one phase for 64 ns gave other figures. At slow the sweep put the balance points at 9.6, -7.9 and 2.0 ps at 1.15, 0.555 and 1.745 V, and the held runs at 0.2, -4.9 and -2.7 ps. The sweep's charge slopes at slow were 1.059, 0.869 and 0.822 times 300 uA, and the held runs gave 1.279, 1.105 and 1.209. At fast the sweep's low ratio was 0.696 and the held one 0.792.

## Cause

The sweep read the pump before its slow nodes had followed the phase. The net charge of a cycle lifts the filter input by R1 times the mean current, and the pump's sense node (XRsense and XCsense) follows the input. Since XCsense hung on the filter input through 20 kohm, the pair settled with (R1 + 20 kohm) 1 pF, about 30 ns, and not with the 20 ns of the sense filter alone. With the present 250 kohm into 79 fF it is (R1 + 250 kohm) 79 fF, about 21 ns. At slow the idle buffer's output (vbuf) settles on the same scale, 4 to 12 mV above the sense node. A sweep of 10 ps a cycle leaves every one of these behind the phase, so the balance point comes out late and the slope flat.

Two more faults showed up once fb was held. The converter's coupling was started with gate_n 140 mV above its bias, while it settles 13 to 20 mV nearer (127, 124 and 120 mV at slow, tt and fast, against 137 to 139 mV for gate_p). That slid fb by 5 to 6 ps within the first 60 ns of every run, so no phase was held. A held run that started its filter at the tuning voltage also read slopes 11 to 22% low after 16 ns at slow, since the sense node then starts up to 12 mV from its settled level, and one run's charge moves by about 0.03 to 0.04 fC for each mV of that error.

## Fix

Every figure now comes from runs with fb held at one phase.

| Step | How the bench does it |
|---|---|
| Converter delay | an 8 ns run, as before, places the first held run |
| First estimate | one short run at 1.15 V (5 cycles settled, 1 read) at 5 ps, whose charge over a slope of 1.3 times 300 uA gives a balance estimate |
| Pair | a run 6 ps below or above the latest estimate, on the side that has no confirmed charge yet, started with the filter input, vtune and the sense node at the level that its expected charge gives (R1 is read from a copy of the resistor) |
| Next run | until the runs nearest balance confirm opposite signs within 16 ps of each other, the estimate follows the line through the last two runs. A run is repeated when its start level lay more than 2 mV from the one the final line gives |
| Figures | the balance point and slope from the two bracketing runs |
| Other voltages | the same from the balance point at 1.15 V (5 ps lower at 0.555 V) |

Each held run settles for hold_cycles cycles (7 by default) and reads the mean net charge of the next two. Every cycle read must have the sign of its run for that run to count, and fb must hold within 1 ps over the cycles read. The converter's coupling now starts at 0.8 vdd - 0.138 V and 0.74 vdd + 0.196 V, its settled levels at the three corners within 2 mV.

The short holds place the balance points well, because the slow nodes move little near balance, but they overstate the slope at 0.555 V by 7 to 9%. The slope rows therefore run the bench with hold_cycles = 48 (the rows' `at` key), and every other row reads the short holds. With 48 cycles the start level has decayed to about 4% of its error, so those runs are never repeated.

## Comparison with long held runs

The reference is a copy of the bench that holds each phase 32 cycles and reads the next four (72 ns in all), with the filter and the sense node started at the tuning voltage and the converter's earlier start levels, whose drift had ended by the cycles read. Each run is on the schematic, nominal, at the corner named. The bench runs are `signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1`. The balance points are in ps and the slopes in units of 300 uA, at 1.15, 0.555 and 1.745 V.

| Corner | Read | Balance points | Slopes | Low ratio | High ratio |
|---|---|---|---|---|---|
| slow | sweep of 10 ps a cycle (before) | 9.6, -7.9, 2.0 | 1.059, 0.869, 0.822 | 0.821 | 0.776 |
| slow | held 7 cycles | -0.67, -5.69, -2.87 | 1.310, 1.231, 1.310 | 0.940 | 1.001 |
| slow | held 48 cycles | 0.40, -4.65, -2.23 | 1.305, 1.147, 1.295 | 0.879 | 0.992 |
| slow | reference, held 64 ns | 0.22, -4.89, -2.66 | 1.279, 1.105, 1.209 | 0.864 | 0.946 |
| tt | sweep (before) | 18.8, 3.5, 18.4 | 1.155, 0.864, 0.963 | 0.748 | 0.833 |
| tt | held 7 cycles | 11.10, 5.79, 11.57 | 1.387, 1.273, 1.369 | 0.917 | 0.987 |
| tt | held 48 cycles | 11.94, 6.55, 12.40 | 1.376, 1.172, 1.348 | 0.852 | 0.980 |
| tt | reference, held 64 ns | 11.78, 6.25, 12.20 | 1.340, 1.091, 1.289 | 0.814 | 0.962 |
| fast | held 7 cycles | 15.35, 9.15, 16.03 | 1.368, 1.232, 1.327 | 0.900 | 0.970 |
| fast | held 48 cycles | 15.73, 9.55, 16.33 | 1.419, 1.133, 1.380 | 0.798 | 0.973 |
| fast | reference, held 64 ns | 15.88, 9.23, 16.22 | 1.344, 1.064, 1.332 | 0.792 | 0.991 |
| fast | held 96 cycles | 15.75, 9.54, 16.36 | 1.417, 1.081, 1.387 | 0.763 | 0.979 |

The short holds put every balance point 0.1 to 0.9 ps below the reference's at slow and fast, and 0.3 to 1.1 ps below the 48-cycle holds. At 0.555 V, which sets static_phase_error at slow, that reads about 1 ps more error, not less. The 48-cycle slopes lie 2 to 7% above the reference's, and the low ratios 0.015 above at slow and 0.006 at fast. The reference itself has not settled. At slow and 0.555 V a pair held 148 ns from the tuning voltage gives 1.126, where 72 ns gives 1.107, and a pair started at the settled level gives 1.141 after 98 ns and still falls by about 0.02 every 50 ns. The settled slope there is therefore near 1.13, between the two readings, and the settled low ratio at slow near 0.87. At fast the 48-cycle hold is further from settled. Holding 96 cycles (`--at hold_cycles=96`) takes the slope at 0.555 V from 1.133 to 1.081 and the low ratio from 0.798 to 0.763, while the other slopes and every balance point move by less than 0.6% and 0.05 ps. The 48-cycle low ratio therefore reads about 0.035 high at fast and about 0.01 high at slow. At fast and slow a longer hold lowers the low ratio, which already misses 0.9 at every corner, and at fast it moved the high ratio by 0.006, so the verdicts of both rows are not expected to change. A 96-cycle run took 513 s at fast against 228 s for 48 cycles.

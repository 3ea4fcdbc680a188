# Model agreement judged on the initial phase error

## What was seen

The loop bench at typical gave step_error_pct = 100. In the settling run (build/work/loop/tt_pump), fb lagged the first reference edge by 236.4 ps, and the phase error fell without a turn to about -48 ps near 134 ns, then settled after 400.6 ns. The comparison took the phase error of largest magnitude as the peak, which after a phase step is the start itself. The transistor peak was 235.7 ps at 3.0 ns, because lock pairing leaves out a reference edge that comes before every fb edge. The model peak was 200 ps at 0 ns. The time to peak then differed by more than its 2 ns floor, and the figure said nothing about the loop.

## Cause

There were two faults. The peak was not the overshoot, so its time was set by the first pairing rather than by the loop. The model also started from the 200 ps that the reference placement aims at, while the transistor run started from 236.4 ps. The placement rests on the fitted frequency at the start voltage and misses the aimed lag by 36 ps.

## Fix

The step figures are now read as a step response. The peak is the largest excursion beyond the final value on the side away from the initial error, as a magnitude, and 0 when the response does not overshoot. Its time is counted from the first reference edge. The settling time keeps the 10 ps band of the lock rows. Peak times are compared only when both overshoots reach 10 ps.

Both sides go through one code path. `pllmeas phase` writes the settling run's phase error by cycle from its first reference edge, `pllmodel step` writes the model's in the same table, and `pllmeas compare` measures both. The model starts from the lag measured at the first reference edge, with the same vtune and code, and runs as long as the settling run.

The comparison was repeated on the settling run of build/work/loop/tt_pump, with the block parameters of the model bench at typical and the loop run's three fit points as the oscillator rows.

| Figure | Transistors | Model |
|---|---|---|
| Initial phase error | 236.4 ps | 236.4 ps |
| Final phase error | 3.6 ps | 2.8 ps |
| Overshoot | 51.9 ps | 38.0 ps |
| Time to overshoot | 134 ns | 106 ns |
| Settling time | 399.2 ns | 371.5 ns |

step_error_pct is now 26.7, set by the overshoot. The loop bench's own settling run and parameters at slow gave 26.7 as well, with an overshoot of 53.0 ps at 138 ns on transistors and 38.9 ps at 114 ns in the model. The model loop is faster and better damped than the transistor loop. With pump_gain_a set to the 293 µA static pump current instead of the 446 µA near-lock gain, the model's overshoot came at 168 ns, so the loop's gain over this step lies between the two.

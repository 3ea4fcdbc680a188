# Model comparison on the settling run's own oscillator

## What was seen

In loop mode the model bench replaced its oscillator rows by the loop run's three fit points, the quadratic that the settling run itself integrates. The comparison of the model's phase step with the settling run (step_error_pct) could not then see an error in the oscillator rows that the bandwidth, lock and ramp rows use, and the fit points themselves miss the all-transistor oscillator by about 0.1%.

## Cause

The step needs f(code, vtune, T) for one band, and the fit points were at hand in the loop run. The oscillator runs were left out of loop mode to save their time.

## Fix

Loop mode runs the bench's own oscillator runs at -40 and 125 C beside the loop run, derives every code as the model rows do, holds the derivation to the same 15 MHz check, and runs the step on those rows at the corner's temperature. The oscillator runs start after the three detector parts that give the predicted settled phase, so loop.sh gets its prediction as early as before. fit_points.txt must still exist, hold only vco rows and hold at least two points of the step's code, because the step's band comes from it.

With the rows' oscillator, the charge curves at three voltages and the blind time of the mended search, the loop bench at typical (schematic blocks, pump of this design, one loop job and one model job at a time) gave step_error_pct = 3.19 on the 236.4 ps step in band 12 from 1.0958 V: a peak of 53.4 ps at 194 ns in the model against 53.9 ps at 188 ns in the settling run. The block runs of loop mode now take 310 s of processor time at typical beside the loop run, about 150 s more than without the oscillator runs and the two outer detector parts.

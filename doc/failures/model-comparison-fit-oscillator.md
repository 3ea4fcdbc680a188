# Model comparison on the settling run's own oscillator

## What was seen

In loop mode the model bench replaced its oscillator rows by the loop run's three fit points, the quadratic that the settling run itself integrates. The comparison of the model's phase step with the settling run (step_error_pct) could not then see an error in the oscillator rows that the bandwidth, lock and ramp rows use, and the fit points themselves miss the all-transistor oscillator by about 0.1%.

## Cause

The step needs f(code, vtune, T) for one band, and the fit points were at hand in the loop run. The oscillator runs were left out of loop mode to save their time.

## Fix

Loop mode runs the bench's own oscillator runs at -40 and 125 C beside the loop run, derives every code as the model rows do, holds the derivation to the same 15 MHz check, and runs the step on those rows at the corner's temperature. The oscillator runs start after the three detector parts that give the predicted settled phase, so loop.sh gets its prediction as early as before. fit_points.txt must still exist, hold only vco rows and hold at least two points of the step's code, because the step's band comes from it.

With the rows' oscillator, the charge curves at three voltages and the blind time of the mended search, the loop bench at typical (schematic blocks, pump of this design, one loop job and one model job at a time) gave step_error_pct = 3.19 on the 236.4 ps step in band 12 from 1.0958 V: a peak of 53.4 ps at 194 ns in the model against 53.9 ps at 188 ns in the settling run. The block runs of loop mode now take 310 s of processor time at typical beside the loop run, about 150 s more than without the oscillator runs and the two outer detector parts.

## What remains

At slow the same bench gave step_error_pct = 81.53, against the 20% of model_agreement. The step runs in band 3 at 125 C from 0.8365 V with fb 233.5 ps late. The model overshot by 85.8 ps at 206 ns and the settling run by 47.2 ps at 202 ns. On the same parameter file, the fit points in place of the rows gave 10.89, and the fit points with the curve at vpreset alone gave 4.95, the figure before. So the oscillator causes the miss.

| Source of f(3, vtune, 125 C) | 0.64 V | 1.15 V | at the settled 0.794 V |
|---|---|---|---|
| model rows (derived, read over 4 periods) | 15.9871 GHz | 16.0618 GHz | 16.0105 GHz |
| loop bench fit points | 15.9768 GHz (0.6362 V) | 16.0503 GHz | 16.0000 GHz |
| all-transistor ten-cycle run (count 32.035) | | | 16.0175 GHz |

The rows lie about 11 MHz above the fit, so the model locks about 76 mV below the settling run and starts the step 11 MHz off frequency, which the overshoot shows. The all-transistor oscillator lies above both, 7 MHz above the rows and 17.5 MHz above the fit. At typical, at 27 C between the two row temperatures, the rows and the fit agree within 1.1 MHz. The comparison now sees the oscillator error. The miss at slow is mostly in the settling run's oscillator, whose fit must match the all-transistor frequency, and the rows' own 4-period reading adds up to 5 MHz at slow and 125 C.

## Second fix

Two causes were then taken out. The fit deck had driven the bank bits from ideal sources, which made its oscillator 27 MHz fast at slow (loop-fit-frequency.md), and the model bench's oscillator deck did the same. Both now drive the bits through the logic's sg13g2_buf_2. The rows still lie a few MHz from the fit, from the 4-period reading and the derivation, and such an offset adds a frequency step of its own to the phase step. The model therefore starts as far above its own 16.0 GHz point as the settling run starts above the fit's (40 mV), and the bench prints both lock points (lock_vtune_rows_v, lock_vtune_fit_v), so the offset is still seen.

`signoff sim signoff/pll16g.toml loop --corner slow -j 1` on the schematic, before the pump's matching and oxide repair, then gave step_error_pct = 9.49, with band 3 reaching 16.0 GHz at 0.8374 V on the rows and at 0.9151 V on the fit, about 10.6 MHz apart at 136.8 MHz/V.

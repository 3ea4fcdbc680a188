# Pump gain read into a held output

## What was seen

The model bench read the detector and pump's slope near the null into an output held through 10 ohm at 0.555 V, vpreset and 1.745 V, and the bandwidth and peaking rows took those slopes at each band's lock vtune. Runs with fb held at fixed phases into the real loop filter gave lower slopes towards the ends of the tuning range than into a held output (see the note on the pump charge slope). In the loop the pump drives loop_filter, never a held voltage.

## Cause

The held output leaves out two things that the filter does to the pump: the ripple on C2 within each cycle, and the movement of out's mean by R1 times the mean current of the point. Copies of the bench's part at 0.555 V at fast on the schematic, with the same four shifts and only the load or the dwell changed, separate the two.

| Load of the pump at fast and 0.555 V | Slope near the null |
|---|---|
| output held through 10 ohm (bench before this change, six points) | 452 µA |
| loop filter, zero node stepped by R1 times the expected current, so out's mean stays at 0.555 V with the ripple | 477 µA |
| loop filter, zero node held at 0.555 V, 100 ns a point | 419 µA |

The ripple alone does not lower the slope here. The pump's net charge at a fixed phase falls as out's mean rises near 0.555 V, by about 45 fC/V at fast once the pump has settled, which acts as an output conductance of about 22 µS. Through R1 (8.9 kohm at fast) it takes the slope down by about 1/(1 + 0.2). Above the loop's zero, where the bandwidth is set, C1 is a short beside R1 and the loop sees the same reduction.

A zero node held at the voltage moves out's mean by about 20 mV at each 10 ps step. The pump's sense node follows through R1 and its own resistor with about 33 ns, and its servo and idle buffer follow over about 100 ns, so a point read after 16 ns lags. At fast and 0.555 V the slope of four points read after 32 ns lay 9% under that of points read after 100 ns.

## Fix

| Part | Before | After |
|---|---|---|
| near the null at vpreset, 0.555 and 1.745 V | six points 10 ps apart, 16 ns each, into an output held through 10 ohm (the vpreset points from the wide sweep) | parts 2, 4 and 5: four points 10 ps apart about the held sweep's null, 40 ns each, into loop_filter with a source at its zero node at the voltage, the 15 fF vtune wire and the measured tuning load |
| wide sweep at vpreset | 18 points in three parts, 16 ns each | 12 points from the ends to 40 ps about the nulls in two parts, 12 ns each, into the held output |
| curve at vpreset | the 18 held points | the 12 held points and the four filter points |

A source in place of C1 (11 ohm at 500 MHz beside R1's 10 kohm) leaves the impedance at out unchanged at the reference and its harmonics. Each filter part settles 20 ns one step below its first point, so that every point is reached by the same step. The zero node also takes 0.75 times out's mean through two 1 ns poles less the pump's sense node, which vanishes once a point has settled and speeds the sense node about four times. At fast and 0.555 V the slope of four points read after 40 ns then lies 4% under the 100 ns reading. The filter parts use the default solver and a 1 ohm in series with the ammeter, because with KLU, or without the 1 ohm, the run stopped with a time step too small at a reference edge at slow.

The wide sweep stays into the held output. The model uses it for large phase errors in acquisition, blends the curves by the voltage of its own filter input and adds R1 times the mean current there itself, so a row far from the null must be read with out's mean at vpreset. Into the filter with its zero node held, the ends of the sweep (up to 50 µA) would stand about 0.5 V away from vpreset, and the sense node would need about 100 ns a point to follow. The held sweep's null, from a straight line between its two points about zero charge, centres the filter parts. On the earlier 18-point sweeps it lay within 2.1 ps of the fitted null, and the filter nulls lay within 7.2 ps of it.

## Figures

Each run is bench model on the schematic with `signoff sim signoff/pll16g.toml model --corner C -j 1`, before on commit cd90d97 and after on this design with MODEL_JOBS=3. The slopes and nulls are at 0.555 V, vpreset and 1.745 V.

| Corner | Slopes before (µA) | Slopes after (µA) | Nulls before (ps) | Nulls after (ps) |
|---|---|---|---|---|
| slow | 352.8, 359.9, 333.7 | 309.2, 361.3, 331.8 | -2.26, 2.22, 1.13 | -1.35, 2.77, 1.69 |
| tt | 411.8, 439.6, 410.7 | 347.4, 425.1, 387.4 | 6.01, 11.77, 12.71 | 7.84, 12.23, 13.69 |
| fast | 452.0, 525.2, 496.3 | 394.6, 512.6, 470.3 | 6.89, 13.60, 14.16 | 8.85, 14.97, 14.73 |

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | peaking_db | time_check_pct |
|---|---|---|---|---|
| slow, before and after | 3.528, 3.343 | 3.791, 3.782 | 1.414, 1.463 | 1.78, 1.72 |
| tt, before and after | 4.103, 3.751 | 4.600, 4.462 | 1.456, 1.546 | 5.05, 3.12 |
| fast, before and after | 4.308, 3.879 | 5.045, 4.862 | 1.638, 1.764 | 4.46, 5.59 |

lock_us (12.664, 12.688 and 12.664 us at slow, tt and fast), ramp_lol_flags (0) and the ramp's vtune span (23.8 to 77.1% at slow, 27.7 to 76.5% at tt, 23.3 to 63.5% at fast) did not move. The lowest bandwidth at each corner is the band that locks lowest in vtune: code 4 at -40 C and 0.771 V at slow (327.9 µA), code 11 at 125 C and 0.740 V at typical (371.6 µA) and code 21 at 125 C and 0.617 V at fast (407.0 µA), which also gives the largest peaking at fast.

## Run time

| Corner | Bench processor time before, s | After, s | Detector runs before, s | After, s | Oscillator runs before, s | After, s |
|---|---|---|---|---|---|---|
| slow | 429 (MODEL_JOBS=2) | 366 | 192 | 177 | 153 | 123 |
| tt | 382 (MODEL_JOBS=2) | 454 | 162 | 219 | 142 | 158 |
| fast | 434 (MODEL_JOBS=1) | 420 | 175 | 184 | 166 | 154 |

Other simulations kept the machine at a load of 4 to 6, which moved the oscillator runs, which did not change, by -20 to +11%. Scaled by the oscillator runs, the detector runs grew by 23 to 35 s a corner, about 7% of the bench. The filter parts run 180 ns each against 116 ns before, and the held parts 92 ns.

## What remains

The filter points still lag: at fast and 0.555 V the slope lies about 4% under a 100 ns reading, which lowers bandwidth_min_mhz and raises peaking_db a little. The slope is the gain above the loop's zero. Below it the pump's output conductance also works against C1, which the model does not have beyond the straight blend between the curves.

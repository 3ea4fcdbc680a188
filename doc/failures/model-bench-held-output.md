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
| near the null at vpreset, 0.555 and 1.745 V | six points 10 ps apart, 16 ns each, into an output held through 10 ohm (the vpreset points from the wide sweep) | parts 2, 4 and 5: four points 10 ps apart about the held sweep's null, 36 ns each, into loop_filter with a source at its zero node at the voltage, the 15 fF vtune wire and the measured tuning load |
| wide sweep at vpreset | 18 points in three parts, 16 ns each | 12 points from the ends to 40 ps about the nulls in two parts, 12 ns each, into the held output |
| curve at vpreset | the 18 held points | the 12 held points and the four filter points |

A source in place of C1 (11 ohm at 500 MHz beside R1's 10 kohm) leaves the impedance at out unchanged at the reference and its harmonics. Each filter part settles 20 ns one step below its first point, so that every point is reached by the same step. The zero node also takes 0.75 times out's mean through two 1 ns poles less the pump's sense node, which vanishes once a point has settled and speeds the sense node about four times. At fast and 0.555 V the slope of four points read after 40 ns then lay 4% under the 100 ns reading in a copy of the part. In the bench, where the slope comes from three of the points, 36 ns a point gives 387.6 µA and 40 ns 394.6 µA against 417 µA from the same three points at 100 ns. The bench uses 36 ns for its run time. The filter parts use the default solver and a 1 ohm in series with the ammeter, because with KLU, or without the 1 ohm, the run stopped with a time step too small at a reference edge at slow.

The wide sweep stays into the held output. The model uses it for large phase errors in acquisition, blends the curves by the voltage of its own filter input and adds R1 times the mean current there itself, so a row far from the null must be read with out's mean at vpreset. Into the filter with its zero node held, the ends of the sweep (up to 50 µA) would stand about 0.5 V away from vpreset, and the sense node would need about 100 ns a point to follow. The held sweep's null, from a straight line between its two points about zero charge, centres the filter parts. On the earlier 18-point sweeps it lay within 2.1 ps of the fitted null, and the filter nulls lay within 7.2 ps of it.

## Figures

Each run is bench model on the schematic with `signoff sim signoff/pll16g.toml model --corner C -j 1`, before on commit cd90d97 and after on this design with MODEL_JOBS=3, run at slow, tt and fast in that order. The slopes and nulls are at 0.555 V, vpreset and 1.745 V.

| Corner | Slopes before (µA) | Slopes after (µA) | Nulls before (ps) | Nulls after (ps) |
|---|---|---|---|---|
| slow | 352.8, 359.9, 333.7 | 298.6, 354.9, 318.6 | -2.26, 2.22, 1.13 | -1.32, 2.86, 1.95 |
| tt | 411.8, 439.6, 410.7 | 341.3, 420.7, 381.5 | 6.01, 11.77, 12.71 | 8.06, 12.35, 13.99 |
| fast | 452.0, 525.2, 496.3 | 387.6, 511.6, 468.7 | 6.89, 13.60, 14.16 | 9.16, 15.20, 15.01 |

| Corner | bandwidth_min_mhz | bandwidth_max_mhz | peaking_db | time_check_pct |
|---|---|---|---|---|
| slow, before and after | 3.528, 3.263 | 3.791, 3.672 | 1.414, 1.487 | 1.78, 1.28 |
| tt, before and after | 4.103, 3.702 | 4.600, 4.421 | 1.456, 1.560 | 5.05, 2.37 |
| fast, before and after | 4.308, 3.826 | 5.045, 4.850 | 1.638, 1.781 | 4.46, 5.42 |

lock_us (12.664, 12.688 and 12.664 us at slow, tt and fast), ramp_lol_flags (0) and the ramp's vtune span (23.8 to 77.1% at slow, 27.7 to 76.5% at tt, 23.3 to 63.5% at fast) did not move. The lowest bandwidth at each corner is the band that locks lowest in vtune: code 4 at -40 C and 0.771 V at slow (318.8 µA, 3.263 MHz), code 11 at 125 C and 0.740 V at typical (366.0 µA, 3.702 MHz) and code 21 at 125 C and 0.617 V at fast (400.6 µA, 3.826 MHz), which also gives the largest peaking at fast.

With 40 ns a point the same runs gave slopes of 309.2, 361.3 and 331.8 µA at slow, 347.4, 425.1 and 387.4 µA at tt and 394.6, 512.6 and 470.3 µA at fast, and bandwidth_min_mhz of 3.343, 3.751 and 3.879.

## Run time

The machine was shared with other simulations throughout, and the processor time of one run moved by up to 20% with the load, as the oscillator runs show, which this change does not touch. Two runs at typical side by side, before and after, with MODEL_JOBS=1, give the fairest comparison.

| Runs | Bench processor time before, s | After, s | Detector runs before, s | After, s | Oscillator runs before, s | After, s |
|---|---|---|---|---|---|---|
| tt side by side, 36 ns a filter point | 482 | 485 | 216 | 223 | 179 | 174 |
| tt side by side, 40 ns a filter point | 388 | 431 | 156 | 194 | 153 | 153 |
| slow, before with MODEL_JOBS=2, after with 3 | 429 | 496 | 192 | 228 | 153 | 165 |
| tt, before with MODEL_JOBS=2, after with 3 | 382 | 446 | 162 | 188 | 142 | 160 |
| fast, before with MODEL_JOBS=1, after with 3 | 434 | 540 | 175 | 242 | 166 | 190 |

The detector parts simulate 676 ns in all, against 580 ns before: the filter parts 164 ns each, the held parts 92 ns each. Scaled by the oscillator runs, the three corners put the bench 1 to 8% above its time before. With MODEL_JOBS=3 the bench took 170 to 195 s a corner.

## What remains

The filter points still lag. At fast and 0.555 V the slope lies about 7% under a 100 ns reading, which lowers bandwidth_min_mhz and raises peaking_db, and at slow the lowest band's bandwidth (3.263 MHz) lies near the 3 MHz limit partly for that reason. The pump also starts each part from its idle operating point: with 8 ns of settling in place of 20 ns the slopes at slow fell by 4 to 8% (348.4, 292.8 and 307.2 µA), so part of the start still shows in the slopes. A bench that reads the settled gain needs about 100 ns a point, or a start from a settled run's end state, and about twice the processor time of these parts.

The slope is the gain above the loop's zero. Below it the pump's output conductance also works against C1, which the model does not have beyond the straight blend between the curves.

## The planted C1 fault stopped a filter part

In the first fresh-clone run after this change the faults check failed. With C1 patched to a quarter, the filter part at vpreset at slow stopped at 146 ns with a time step too small at the ammeter, so the model bench gave no peaking and the fault was not seen. The zero node was held by an ideal source straight across C1's plates. Its current through C1 at each reference edge is what the solver could not follow, and a changed C1 was enough to trip it. The source now drives the zero node through 10 ohm. A copy of the failing deck then ran to its end, and its points lay within 0.003 fC of the unpatched run at slow. With the 10 ohm, `MODEL_JOBS=2 signoff sim signoff/pll16g.toml model --corner C` on the schematic gave bandwidth_low 3.257, 3.723 and 3.810 MHz, bandwidth_high 3.660, 4.405 and 4.829 MHz and peaking 1.489, 1.554 and 1.787 dB at slow, tt and fast. A method of gear in place of trap also ran the patched deck through, but it moved every point's phase by about 2 ps, so it was not kept.

In that fresh-clone run (commit 022001f) the model_agreement row read 4.88, 18.58 and 6.44% at tt, slow and fast, against 12.7 and 4.45% at slow and fast in loop bench runs on the held output just before this change (`signoff sim signoff/pll16g.toml loop --corner C`, schematic). The model's step at slow is now slower than the transistor settling run, which fits a gain read before the sense node has settled. The row is met, with 1.4% of margin at slow. Reading the filter points settled (about 100 ns a point) should bring the model and the transistor loop closer.

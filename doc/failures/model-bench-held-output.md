# Pump gain read into a held output

## What was seen

The model bench read the detector and pump's slope near the null into an output held through 10 ohm at 0.555 V, vpreset and 1.745 V, and the bandwidth and peaking rows took those slopes at each band's lock vtune. Runs with fb held at fixed phases into the real loop filter gave lower slopes towards the ends of the tuning range (see the note on the pump charge slope). In the loop the pump drives loop_filter, never a held voltage.

## Cause

The held output leaves out the movement of out's mean by R1 times the mean current of a point. The pump's net charge at a fixed phase falls as out's mean rises, by about 45 fC/V at fast and 0.555 V, which acts as an output conductance of about 22 µS. Through R1 (8.9 kohm at fast) it takes the slope down by about 1/(1 + 0.2). Above the loop's zero, where the bandwidth is set, C1 is a short beside R1 and the loop sees the same reduction. The ripple on C2 alone did not lower the slope. Copies of the part at fast and 0.555 V, schematic, gave 452 µA into the held output, 477 µA into the filter with out's mean kept at 0.555 V, and 419 µA into the filter with its zero node held at 0.555 V and 100 ns a point.

## Fix

Near the null the bench reads four points 10 ps apart about the held sweep's null into loop_filter, with a source at the zero node at the voltage (parts 2, 4 and 5), the 15 fF vtune wire and the measured tuning load. A source in place of C1 (11 ohm at 500 MHz beside R1's 10 kohm) leaves the impedance at out unchanged at the reference and its harmonics. It drives the zero node through 10 ohm, because with C1 patched to a quarter (the planted fault) an ideal source straight across C1's plates stopped the part at slow with a time step too small. The wide sweep stays into the held output, because the model blends the curves by the voltage of its own filter input and adds R1 times the mean current there itself, so a row far from the null must be read with out's mean at vpreset.

Each run below is bench model on the schematic, `signoff sim signoff/pll16g.toml model --corner C -j 1`, before on commit cd90d97 and after on commit 022001f with MODEL_JOBS=3. The slopes are at 0.555 V, vpreset and 1.745 V.

| Corner | Slopes before (µA) | Slopes after (µA) | bandwidth_min_mhz, before and after | peaking_db, before and after |
|---|---|---|---|---|
| slow | 352.8, 359.9, 333.7 | 298.6, 354.9, 318.6 | 3.528, 3.263 | 1.414, 1.487 |
| tt | 411.8, 439.6, 410.7 | 341.3, 420.7, 381.5 | 4.103, 3.702 | 1.456, 1.560 |
| fast | 452.0, 525.2, 496.3 | 387.6, 511.6, 468.7 | 4.308, 3.826 | 1.638, 1.781 |

lock_us, ramp_lol_flags and the ramp's vtune span did not move. With the planted fault that quarters C1 (tests/faults/loop_filter_c1_quarter.patch) applied to commit 861063d, the bench at slow gave 4.20 dB of peaking against 2 dB, so the fault is still caught with the settled read.

These parts read each point after 20 ns of settling and 36 ns a point, with a speed-up of the pump's sense node, and so lay 4 to 9% under a settled reading. The note on the model bench's settled gain gives how they are read now.

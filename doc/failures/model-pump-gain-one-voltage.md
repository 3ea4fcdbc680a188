# Bandwidth rows with the pump gain of one tuning voltage

## What was seen

The model bench measured the detector and pump's settled charge curve into an output held at vpreset only, and every band's bandwidth and peaking used its slope there (pump_gain_a). At slow the pump bench's charge slope is 1.002, 0.835 and 0.766 times 300 µA at 1.15, 0.555 and 1.745 V, because the switches and sources leave saturation towards the ends of the range. A linear loop on the slow filter with 0.78 times the gain gives 2.63 MHz, under the 3 MHz of bandwidth_low, while the model printed 3.31 MHz. Drift tracking lets vtune sit anywhere from 0.70 to 1.60 V, so a band can lock far from vpreset.

## Cause

One voltage stood for the whole tuning range. The bands that hold 16.0 GHz at -40 and 125 C lock from about 0.76 to 1.40 V at typical, and the linear loop of each took the gain of 1.15 V.

## Fix

The detector stage runs two more parts into an output held at 0.555 and 1.745 V. Each reads six points 10 ps apart, from 25 ps below to 25 ps above the shift that puts fb at the null at vpreset, which the three parts at vpreset give first. The points are taken upwards, as the sweep's part 1 takes its points near the null. Each voltage's null and slope come from the same line fit within 20 ps of the null as at vpreset, and each curve must bracket its null with at least three points near it, or the bench stops. The parameter file gives `pump_charge VOLTS PHASE CHARGE` rows for the three curves and `pump_gain VOLTS GAIN` rows. The model blends the two curves on either side of the filter input's voltage at each comparison, and gives each band's linear loop the gain at its own lock vtune, straight between the rows and level beyond them. A file whose rows give no voltage reads as before, with its curve at vpreset_v and pump_gain_a at every voltage.

At slow the operating point into 1.745 V did not converge (gmin and source stepping both failed), while 1.70 V did. The outer parts therefore start their solution from the operating point at vpreset, which a 10 ps run writes with wrnodev and the bench passes on as .nodeset lines.

Each figure below is from bench model on the schematic blocks with the pump of this design, run with `signoff sim` at one corner.

| Corner | Pump gain at 0.555 V, vpreset, 1.745 V (µA) | Null at the same voltages (ps) | bandwidth_min_mhz, before and after | bandwidth_max_mhz, before and after | peaking_db, before and after |
|---|---|---|---|---|---|
| typical | 390.69, 404.75, 386.71 | 8.04, 12.00, 13.32 | 4.0881, 4.0217 | 4.2966, 4.2714 | 1.4599, 1.4757 |
| slow | 351.19, 327.45, 306.52 | -2.34, 1.74, 0.51 | 3.3093, 3.2709 | 3.6230, 3.7854 | 1.4733, 1.4846 |
| fast | 437.20, 485.44, 443.70 | 9.90, 14.84, 16.21 | 4.6120, 4.3552 | 5.0392, 4.9463 | 1.5632, 1.6260 |

## What remains

The gain read near the null depends on which points the line fit takes, because the curve bends within 20 ps of the null. At typical the slope between the points about 7 and 17 ps is 369 µA at vpreset and between 17 and 26 ps 473 µA. At 0.555 V the same six shifts taken down and then up gave 362 µA in place of 391 µA, and the shifts that the sweep at vpreset uses, placed without regard to the null, gave 406 µA. So each gain has an uncertainty of about 5%.

The gain read here, with fb through the converter, moves less over the tuning range than the pump bench's charge slope (0.835 and 0.766 times 300 µA at 0.555 and 1.745 V at slow). At slow it is 1.07 and 0.94 times its value at vpreset, so bandwidth_min_mhz stays at 3.27 MHz. The two benches read different quantities, and the difference is not explained yet.

# Bandwidth rows with the pump gain of one tuning voltage

## What was seen

The model bench measured the detector and pump's settled charge curve into an output held at vpreset only, and every band's bandwidth and peaking used its slope there (pump_gain_a). At slow the pump bench's charge slope is 1.002, 0.835 and 0.766 times 300 µA at 1.15, 0.555 and 1.745 V, because the switches and sources leave saturation towards the ends of the range. A linear loop on the slow filter with 0.78 times the gain gives 2.63 MHz, under the 3 MHz of bandwidth_low, while the model printed 3.31 MHz. Drift tracking lets vtune sit anywhere from 0.70 to 1.60 V, so a band can lock far from vpreset.

## Cause

One voltage stood for the whole tuning range. The bands that hold 16.0 GHz at -40 and 125 C lock from about 0.76 to 1.40 V at typical, and the linear loop of each took the gain of 1.15 V.

## Fix

The detector stage runs two more parts, each six points within 25 ps of no shift (-3 to +47 ps at the pins at typical) into an output held at 0.555 and 1.745 V. Each voltage's null and slope come from the same line fit within 20 ps of the null as at vpreset, and each curve must bracket its null with at least three points near it, or the bench stops. The parameter file gives `pump_charge VOLTS PHASE CHARGE` rows for the three curves and `pump_gain VOLTS GAIN` rows. The model blends the two curves on either side of the filter input's voltage at each comparison, and gives each band's linear loop the gain at its own lock vtune, straight between the rows and level beyond them. A file whose rows give no voltage reads as before, with its curve at vpreset_v and pump_gain_a at every voltage.

| Run (bench model, schematic, pump of this design) | 0.555 V | vpreset | 1.745 V |
|---|---|---|---|
| typical, pump gain | 406.09 µA | 404.75 µA | 401.06 µA |
| typical, null | 6.77 ps | 12.00 ps | 11.59 ps |

At typical the gain of this pump moves by 1.3% over the range, and bandwidth_min_mhz moved from 4.0881 to 4.0745 MHz, bandwidth_max_mhz from 4.2966 to 4.2915 MHz and peaking_db from 1.4599 to 1.4631 dB.

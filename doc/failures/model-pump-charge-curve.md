# Pump taken as one near-lock gain over a large phase step

## What was seen

After the loop bench's 236 ps phase step at typical, the model overshot by 38.0 ps at 106 ns and the transistor settling run by 51.9 ps at 134 ns, which gave step_error_pct = 26.7. The model drove each comparison's charge as pump_gain_a times the phase error, with pump_gain_a = 446 µA read within 20 ps of the null. In the first 24 ns the settling run's phase error fell by 54.7 ps and the model's by 89.1 ps.

## Cause

The settled net charge per cycle is far from a straight line in the phase at the pins. A sweep of 18 shifts at typical, each read over four cycles after three cycles of settling, gave these slopes.

| Span of fb phase | Mean slope of the net charge |
|---|---|
| -307 to -91 ps | 299 µA |
| -91 to -23 ps | 380 µA |
| -23 to +17 ps, about the null | 480 µA (462 µA fitted within 20 ps of the null) |
| +17 to +123 ps | 349 µA |
| +123 to +303 ps | 295 µA |

Beyond about 100 ps the charge rises at about the 293 µA of the static currents, and near the null it rises 1.6 times as fast. One gain of 446 µA therefore gives 36% too much charge at the start of the step, 103 fC a cycle where the curve gives 76 fC.

## Fix

The detector stage now runs one sweep from -307 to +303 ps at the pins, 10 ps apart near the nulls of the corners, in place of the two or three five-point runs. It writes `pump_charge PHASE CHARGE` lines into its log and the parameter file, and it still fits pump_gain_a and pump_offset_s within 20 ps of the null for the bandwidth rows. Each point's drift from the first half of its window to the second stays within 0.9 fC a cycle at typical. The stage took 6 min 51 s at typical on a machine with a load of 12 on 8 cores, against 836 to 930 s before.

When the parameter file holds pump_charge rows, the model delivers each comparison's charge from the curve, and beyond the rows at the static currents.

## What remains

With the curve at typical, the model's early response follows the settling run more closely and its overshoot comes at 120 ns, but the overshoot falls to 33.7 ps, so step_error_pct is 35.0. The recorded slow and fast runs with their own curves gave 36.6 and 35.2, against 27.0 and 29.8 with one gain. The pump in the loop does not give the charge that it gives into a held output. A copy of the settling run at typical with the pump output current recorded gave, at the same phase error, 7 to 14 fC less charge a cycle than the curve in the first 10 ns, and 4 to 7 fC more from 65 to 150 ns, through the zero crossing and the overshoot. The pump senses its output through a resistor and a capacitor to its sense node, 24.1 kΩ and 1.00 pF from the kit at typical, and in the step the output runs up to 290 mV above the sensed level and then 140 mV below it. That branch is part of the filter that the loop sees, and the model's filter did not have it. It takes up to 18 fC a cycle from the filter in the first 25 ns and gives back up to 9 fC a cycle from 80 to 120 ns. In the first 25 ns the switches themselves give up to 16 fC a cycle more than the curve, while the servo's gate_up sits 20 mV below its start, so the branch alone does not account for the whole difference.

| Time after the step | Phase error | Charge in the loop | Curve at that phase | Sense branch | Rest |
|---|---|---|---|---|---|
| 9 ns | 227.9 ps | 60.5 fC | 73.6 fC | -14.8 fC | +1.7 fC |
| 25 ns | 181.7 ps | 58.8 fC | 59.9 fC | -16.8 fC | +15.7 fC |
| 57 ns | 61.7 ps | 23.9 fC | 22.1 fC | -0.4 fC | +2.2 fC |
| 89 ns | -18.0 ps | -4.8 fC | -11.6 fC | +8.7 fC | -1.9 fC |
| 121 ns | -46.6 ps | -17.5 fC | -22.8 fC | +8.6 fC | -3.3 fC |
| 153 ns | -45.9 ps | -19.6 fC | -22.5 fC | +4.9 fC | -2.0 fC |

The settling run's copy was build/work/settle (200 ns, the recorded typical run's deck and start, with a zero-volt source at the pump output).

The model's filter can now hold that branch, as pump_sense_r_ohm and pump_sense_c_f, and leaves it out when the file does not give them. The kit gives 24.1 kΩ and 1.00 pF at typical, 23.9 kΩ and 1.10 pF at slow and 21.1 kΩ and 0.90 pF at fast. With those values added to the recorded parameter files, step_error_pct came out as below.

| Corner | One gain | One gain and branch | Curve | Curve and branch |
|---|---|---|---|---|
| typical | 26.7 | 9.8 | 35.1 | 15.2 |
| slow | 27.0 | 8.7 | 36.6 | 15.3 |
| fast | 29.8 | 11.3 | 35.2 | 8.5 |

With the curve and the branch at typical the model overshoots by 49.0 ps at 142 ns, against 51.9 ps at 134 ns, and settles at 339 ns against 399 ns. The branch also moves the bandwidth rows at typical from 6.78 to 7.22 MHz with 0.92 dB of peaking to 5.50 to 5.78 MHz with 1.39 dB. The bench does not yet write the branch into the parameter file.

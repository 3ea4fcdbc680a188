# Ten-cycle count above 32 from a kicked start

## What was seen

The ten-cycle runs with every block on transistors counted 32.016 tank cycles per fb cycle at typical, 32.035 at slow and 32.013 at fast, and fb drifted later by 2.5 to 4 ps a cycle at slow. This was read as the fitted oscillator missing the transistor oscillator by about 0.1%.

## Cause

The count is the number of tank cycles between fb edges, so a divider that divides by exactly 32 can only read above 32 while the delay from the tank to fb grows. The fit deck was run for 40 ns from its kicked start at the locked vtune, and the table below gives the count of each fb cycle and the drift of that delay.

| fb edge | Count, typical | Drift, typical | Count, slow | Drift, slow |
|---|---|---|---|---|
| 2nd (4.7 ns) | 32.077 | 4.8 ps | 32.208 | 13.0 ps |
| 3rd | 32.021 | 1.3 ps | 32.047 | 2.9 ps |
| 4th | 32.011 | 0.70 ps | 32.018 | 1.1 ps |
| 10th (20.7 ns) | 32.0043 | 0.27 ps | 32.0046 | 0.29 ps |
| 19th (38.7 ns) | 32.0011 | 0.07 ps | 32.0011 | 0.07 ps |

The runs used code 12 at 1.0558 V (typical) and code 3 at 0.7942 V (slow, 125 C). The mean of the first nine counts is 32.016 at typical and 32.035 at slow, which are the ten-cycle runs' figures. The dividers settle in the first two cycles. After that, the converter's coupling capacitors (96 fF into about 100 kΩ of rhigh) set the drift. At typical their gates start 17 mV apart on average and end 1.3 mV apart, with a time constant of about 13 ns. The ten-cycle runs started from the same kind of kick and read their count over the first ten cycles, so they measured the start-up of the divider and converter and not the oscillator.

The fit itself was also off, but by far less. The fit points were read from 1.5 to 5.7 ns, while the tank's amplitude and bias still settled. Over 2 ns windows the typical run read 16.0017, 15.9999 and 15.9995 GHz from 0 to 6 ns and 15.99916 GHz from 10 ns on, and the slow run read 16.0011 GHz from 4 to 6 ns and 16.0006 GHz from 20 ns on. The fitted frequency was therefore 0.5 to 0.8 MHz (about 0.005%) high, and the fitted locked vtune was about 4 mV low.

## Fix

A fourth oscillator run, the settled run, goes beside the three fit points at the band's estimated locked vtune and runs to 16 ns. Its frequency over the last 128 periods, less its own reading from 1.5 to 5.7 ns, is added to every fit point before the quadratic is fitted. At typical it read 15.99956 GHz settled against 16.00022 GHz early, so every point moved by -0.66 MHz and the locked vtune moved from 1.0558 to 1.0600 V.

The settled run then stops at the first tank zero crossing 0.35 ns ahead of an fb edge and writes its node voltages with wrnodev. Both ten-cycle runs start from that state, with the detector, pump and filter set as before, and the reference is placed against the fb edge that the settled run gave after the snapshot. No separate run finds the first fb edge any more.

Note that a restart cannot carry the coil's current as a node voltage. With every node set from the snapshot, the operating point shorts each half-winding and forces the tank and series nodes against each other, and the run failed with a singular matrix. With the tank nodes set and the series nodes left free, the coil current at the start came from the tank voltage over the 2.3 Ω winding, so the tank started 27% over its amplitude and fb ran 1.0 to 1.3 ps late. The tank nodes therefore take the voltage of the coil's series node, and the series nodes are left free. The operating point then carries each half-winding's current exactly, and the tank's swing is off only by the small voltage across the inductance at the crossing. From a snapshot at 40 ns at typical, the restarted fit deck gave its first three fb edges within 0.11 ps of the uninterrupted run and its tank amplitude within 1.4%. The tuning nodes inside the oscillator are left free, so they follow the ten-cycle run's own vtune.

## Figures after the fix

| Figure, ten-cycle lagging run | Typical, before | Typical, after |
|---|---|---|
| count | 32.016 | 32.003 |
| converter delay, cycle 2 to cycle 10 | 224.39 to 228.20 ps | 228.19 to 229.37 ps |
| fb phase, cycle 2 to cycle 10 | 65.5 to 66.6 ps | 64.0 to 61.4 ps |

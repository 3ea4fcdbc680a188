# Pump switch gates coupled through capacitors

## What was seen

Each switch gate was driven from 1.2 V logic through 0.6 pF into 200 kohm to a bias. The review of the first loop (design review, row 13) ran the pump at slow with a fixed up duty and the gates settled, and got a net charge per cycle of +20 fC at 30% duty (ideal 114 fC), +13 fC at 45%, -9 fC at 60% and -27 fC at 80%. Above about 50% duty the pump pushed the wrong way.

## Cause

A coupled gate settles to its bias as an average over the waveform, so its on level moved by about 1.05 V times the duty. At long up duty the out switch was barely on and the idle switch barely off.

## Fix

Each gate now hangs on a resistive divider between its driver output and vcca, with a third resistor to ground on the down side, so both levels are set at DC. A capacitive divider across it passes the edge. The levels at slow are in the table.

| Gate | On level | Off level |
|---|---|---|
| up, 0.375 vcca + 0.625 of the driver | 0.89 V | 1.60 V |
| down, 0.225 vcca + 0.625 of the driver | 1.25 V | 0.53 V |

The first divider was 60 and 100 kohm, a 26 ns time constant with the gate. The switch gate charge is far from linear, so the capacitive ratio cannot match the resistive one at every level. In a 10% duty run at slow the up gates then stood up to 0.13 V off their DC levels, and that offset would take some 80 ns of settling in every bench run. The divider is now 15 and 25 kohm (5.6 ns), which brings the same gates within 40 mV of their DC levels, and the pad capacitor on each gate is trimmed so that a 10% duty gives its ideal charge at slow (96 fF on the up gates, 74 fF on the down gates).

With the pump bench's duty rows, which drive each pump from a copy of the detector's output stage into the real filter, the net charge per cycle against the settled static current times the duty and 2 ns is:

| Duty | Up, slow | Up, tt | Up, fast | Down, slow | Down, tt | Down, fast |
|---|---|---|---|---|---|---|
| 10% | 0.99 | 1.04 | 1.05 | 0.97 | 1.14 | 1.17 |
| 50% | 1.01 | 1.01 | 1.02 | 1.00 | 1.01 | 1.01 |
| 90% | 0.96 | 0.94 | 0.93 | 0.99 | 0.99 | 0.98 |

The pump now steers the right way at every duty. The down path at 10% duty still delivers 14% too much at typical and 17% at fast, above the 10% allowed. Its 10% figure moves by about 0.2 from slow to fast for pads of 7 to 9 um, while the up path moves by 0.06, so no pad value holds all three corners, and the pad is left at the value that suits slow, where the static phase error is held.

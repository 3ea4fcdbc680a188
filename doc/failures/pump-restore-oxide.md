# Pump restore switch oxide

## What was seen

The down-gate restore switches (see the note on the pump down charge at short pulses) were thin-oxide PMOS devices with their source at down_rail, which is 0.225 vcca + 0.625 vdd, 1.379 V at fast. XRsd and XRsf held that voltage from gate to source all the time and XRsi for about 89% of each cycle in lock, above the 1.2 V + 10% rating of the thin oxide.

## First fix, dropped

All four switches were made thick oxide (sg13_hv_pmos, 30u/0.45u for the two that switch and 60u/0.45u for the series pair). At slow the pump bench's balance points moved by about -29 ps, and the pump_duty bench's 10% down ratio at slow fell from 0.966 to 0.768, well under its 0.9 limit (0.985 at fast). Wider switches made it worse: 60u/0.45u gave -35.7, -42.5 and -37.9 ps at 1.15, 0.555 and 1.745 V. A thick-oxide switch needs 0.45 um of length, so for the same resistance it carries about ten times the channel charge. At slow a 30u/0.45u switch has 667 ohm and 51 fF of gate against 249 ohm and 5.6 fF for the 10u/0.13u thin-oxide switch. When it turns on at the start of a pulse, part of that charge comes from the down gate it restores, which pulls the gate down just when the pulse needs it up.

## Fix

The two switches that move (XRso, XRsi) stay thin oxide at 12u/0.13u, but their gates no longer swing to ground. Each down level shift has a small inverter in parallel with its driver's last stage, whose low side is restore_low, a 0.1 vdd rail from a 90/10 kohm rhigh divider with 1 pF. The gate then sees at most the rail less 0.1 vdd, 1.25 V at fast, against 1.38 V before. In lock the restore edges charge restore_low to about 0.23 V, which leaves 1.17 V on the switches at fast. The two static series switches (XRsf, XRsd) carry no edges, so they are thick oxide, 120u/0.45u for about the resistance of the earlier 20u/0.13u devices.

The inverter is 1u/0.5u, so its edge is about as slow as the kick's. At 2u/1u the restore turned on earlier in each short down pulse, the 10% duty ratios at slow fell to 0.913 up and 0.900 down with the earlier pads, and the pump and pump_duty benches ran 5 to 24% longer than before this round, mostly in the time steps of that sharper edge. The up and down pads are 121 and 74 fF as before. The pump_duty figures below come from `signoff sim signoff/pll16g.toml pump_duty --corner C` on the schematic, read over the last four of 15 cycles (the bench now reads three, see the note on the pump bench run time).

| Row | slow | tt | fast |
|---|---|---|---|
| up 10% | 0.913 | 0.949 | 0.939 |
| up 50% | 0.997 | 1.001 | 1.004 |
| up 90% | 0.981 | 0.968 | 0.967 |
| down 10% | 0.923 | 1.063 | 1.066 |
| down 50% | 0.997 | 0.998 | 0.996 |
| down 90% | 0.998 | 0.993 | 0.992 |

## Oxide row

The pump bench now reads the largest gate-to-source and gate-to-drain voltage of every thin-oxide device in the pump over its three settled phase sweeps (row pump_oxide, at most 1.32 V). At fast the restore switches stay at 1.17 V and their inverters at 1.29 V or below. At fast the figure is 1.348 V (1.292 V at tt and 1.224 V at slow), from the detector's up pin, which rises about 90 mV above vdd for about 15 ps at the start of each falling edge, as its output inverter's gate-to-drain capacitance couples the rising input edge. The pump's first driver stage sees that pin directly. Doubling that stage to 6u/3u halved the bump on the pin but left its own input node at 1.334 V, and it would have doubled the detector's load, so it was not kept. Every 1.2 V gate in the design shows the same kind of bump at fast, where vdd is already 1.26 V.

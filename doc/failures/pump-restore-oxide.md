# Pump restore switch oxide

## What was seen

The down-gate restore switches (see the note on the pump down charge at short pulses) were thin-oxide PMOS devices with their source at down_rail, which is 0.225 vcca + 0.625 vdd, 1.379 V at fast. XRsd and XRsf held that voltage from gate to source all the time and XRsi for about 89% of each cycle in lock, above the 1.2 V + 10% rating of the thin oxide. The design review (finding 18) asks for thick-oxide switches of about 30u/0.45u for the two that switch.

## First fix, dropped

All four switches were made thick oxide (sg13_hv_pmos, 30u/0.45u for the two that switch and 60u/0.45u for the series pair). At slow the pump bench's balance points moved by about -29 ps, and the pump_duty bench's 10% down ratio at slow fell from 0.966 to 0.768, well under its 0.9 limit (0.985 at fast). Wider switches made it worse: 60u/0.45u gave -35.7, -42.5 and -37.9 ps at 1.15, 0.555 and 1.745 V. A thick-oxide switch needs 0.45 um of length, so for the same resistance it carries about ten times the channel charge. At slow a 30u/0.45u switch has 667 ohm and 51 fF of gate against 249 ohm and 5.6 fF for the 10u/0.13u thin-oxide switch. The pads were not trimmed again for it.

## Second fix, replaced

The two switches that moved (XRso, XRsi) stayed thin oxide at 12u/0.13u, with their gates swinging from restore_low, a 0.1 vdd rail from a 90/10 kohm rhigh divider with 1 pF, which left 1.17 V on them at fast. Only the static pair (XRsf, XRsd) was thick oxide, 120u/0.45u. The restore inverter is 1u/0.5u, so its edge is about as slow as the kick's. At 2u/1u the restore turned on earlier in each short down pulse, the 10% duty ratios at slow fell to 0.913 up and 0.900 down, and the pump and pump_duty benches ran 5 to 24% longer, mostly in the time steps of that sharper edge.

## Fix

Every restore switch is now thick oxide. XRso and XRsi are 30u/0.45u, and their gates swing from ground to vdd, so restore_low and its divider are gone. The down pads are 63 fF (6.5u) in place of 74 fF.

A look at the gates in a 10% down duty run shows why the earlier thick-oxide result does not come back. The 1u/0.5u restore inverter is small, so within a 200 ps pulse the switch gate fell only from 1.14 to about 1.08 V at slow, and to 0.7 V (thin) or 1.0 V (thick) at fast, with restore_low as its low level. A short pulse therefore ends before its restore switch conducts much. Its out gate peaks at 1.32 to 1.33 V against a 1.24 V rail at slow, and at 1.43 to 1.47 V against 1.37 V at fast, so the pad, not the switch, sets the charge of a short pulse. The thick switch mainly widens the spread between the corners (its gate charge and overlap load the gate and the restore node), which a pad alone cannot take back. Driving its gate to ground brings the spread back near that of the thin-oxide design. The switch then conducts earlier in the pulse, which clamps the overshoot at typical and fast, where the gate is up for most of the pulse, and changes little at slow, where the gate is still rising when the pulse ends. The pad then centres the three corners.

The other ways out were tried and are worse. A half-size dummy (15u/0.45u, source and drain on the restored gate, gate on the opposite restore edge) cannot cancel channel charge here. The gate it sits on is at 0.5 V or more when its own gate is low, so the dummy is hardly inverted and cancels overlap charge only. Its 25 fF on each gate and each restore node took about 0.1 off every corner. Timing the restore edge does not help either. A faster inverter (2u/1u) widens the spread, and a slower one (0.6u/0.3u) leaves it as it is with less room at typical.

Each run below is the pump_duty deck cut to its 10% duty run, on the schematic, at the corner named, with the 121 fF up pad (the up ratios stayed at 0.913, 0.949 and 0.940 in every run). The figures are the 10% down ratio.

| Restore switches XRso, XRsi | Gate low level | Restore inverter | Down pad | slow | tt | fast |
|---|---|---|---|---|---|---|
| thin, 12u/0.13u (design before) | restore_low | 1u/0.5u | 74 fF | 0.923 | 1.062 | 1.064 |
| thick, 30u/0.45u | restore_low | 1u/0.5u | 74 fF | 0.902 | 1.073 | 1.096 |
| thick, 30u/0.45u | restore_low | 2u/1u | 74 fF | 0.893 | 1.070 | 1.085 |
| thick, 30u/0.45u | ground | 1u/0.5u | 74 fF | 0.890 | 1.026 | 1.039 |
| thick, 30u/0.45u | ground | 2u/1u | 74 fF | 0.857 | 1.018 | 1.055 |
| thick, 30u/0.45u | ground | 0.6u/0.3u | 74 fF | 0.899 | 1.054 | 1.041 |
| thick, 30u/0.45u, with 15u/0.45u dummies | ground | 1u/0.5u | 74 fF | 0.793 | 0.967 | 0.978 |
| thick, 30u/0.45u | ground | 1u/0.5u | 63 fF | 0.934 | 1.059 | 1.066 |
| thick, 30u/0.45u | ground | 1u/0.5u | 54 fF | 0.977 | 1.091 | 1.092 |

The pump bench at slow with the 63 fF pad (and the driver input resistors below) puts the balance points at 9.6, -7.9 and 2.0 ps at 1.15, 0.555 and 1.745 V, against 8.0, -9.0 and 0.3 ps before, so the up pad stays at 121 fF.

## Oxide row

The pump bench reads the largest gate-to-source and gate-to-drain voltage of every thin-oxide device in the pump over its three settled phase sweeps (row pump_oxide, at most 1.32 V). The restore switches are no longer on its list, and their inverters now swing from ground to vdd.

Before this change the figure at fast was 1.348 V (1.292 V at tt and 1.224 V at slow), from the detector's up and dn pins, which rise about 90 mV above vdd for about 15 ps at the start of each falling edge, as the detector's output inverter's gate-to-drain capacitance couples its rising input. The pump's first driver stage saw that pin directly, and its own output rose to 1.330 V at fast in the same way. Each driver now takes its pin through a 1.5 kohm rppd resistor, and its first two stages are 3.6u/1.8u and 10u/5u (3u/1.5u and 8u/4u before), the same in all four chains. The runs below are the pump bench's sweep at 1.15 V alone at fast, on the schematic, with the thick-oxide restore switches.

| Driver input | First and second stages | Largest stress, V | Where | Charge slope at 1.15 V, times 300 uA |
|---|---|---|---|---|
| pin direct | 3u/1.5u, 8u/4u | 1.348 | the pin at the first stage's gate | 1.112 |
| 1 kohm | 3u/1.5u, 8u/4u | 1.325 | the first stage's gate | 1.154 |
| 2 kohm | 3u/1.5u, 8u/4u | 1.317 | the first stage's output | 1.235 |
| 3 kohm | 3u/1.5u, 8u/4u | 1.311 | the first stage's output | 1.496 |
| 1 kohm | 3u/1.5u, 10u/5u | 1.323 | the first stage's gate | 1.165 |
| 1.3 kohm | 3u/1.5u, 10u/5u | 1.318 | the first stage's gate | 1.189 |
| 1.5 kohm | 3u/1.5u, 10u/5u | 1.314 | the first stage's output | 1.214 |
| 1.5 kohm | 3u/1.5u, 8u/4u | 1.321 | the first stage's output | 1.187 |
| 1.5 kohm | 3.6u/1.8u, 10u/5u | 1.316 | the first stage's output | 1.167 |

Above 1.5 kohm the resistor narrows short pulses, so the charge slope near balance rises quickly (by 30% at 3 kohm). At 1.5 kohm with the 3u/1.5u stage, the 10% up ratio at slow fell to 0.900. The wider first stage takes it back to 0.916, and the 10% down ratio at slow rises from 0.934 to 0.947. Each chain is about 10 ps slower than before, alike in all four.

The full pump bench (`signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1`, schematic) gives 1.316 V at fast and 1.258 V at tt, both at the output of the idle down driver's first stage, and 1.197 V at slow at the up-out driver's first stage gate. The margin at fast is 4 mV. The detector's own output inverters still see the 90 mV overshoot on their drains, which is outside this row.

The pump_duty figures (`signoff sim signoff/pll16g.toml pump_duty --corner C -j 1`, schematic) are in the table.

| Row | slow | tt | fast |
|---|---|---|---|
| up 10% | 0.916 | 0.950 | 0.937 |
| up 50% | 0.997 | 1.001 | 1.003 |
| up 90% | 0.978 | 0.966 | 0.965 |
| down 10% | 0.947 | 1.064 | 1.061 |
| down 50% | 0.998 | 0.998 | 0.993 |
| down 90% | 0.998 | 0.993 | 0.991 |

## Replica rail

The down rail now comes from a replica of the down switch (see the note on the pump charge slope) and lies at 1.152, 1.077 and 0.996 V at slow, tt and fast, so the thick-oxide restore switches have less gate drive than on the 1.25 to 1.38 V divider rail. The restore inverters are now 3u/1.5u, the down gates' last driver stage is 18u/9u and the down pads are 50 fF, which put the 10% down ratio at 0.956, 1.061 and 1.071. The oxide row is unchanged at 1.196, 1.258 and 1.316 V.

# Pump restore switch oxide

## What was seen

The down-gate restore switches (see the note on the pump down charge at short pulses) were thin-oxide PMOS devices with their source at down_rail, then 0.225 vcca + 0.625 vdd, 1.379 V at fast. XRsd and XRsf held that voltage from gate to source all the time and XRsi for about 89% of each cycle in lock, above the 1.2 V + 10% rating of the thin oxide (design review, row 19). The detector's up and dn pins also rise about 90 mV above vdd for about 15 ps at each falling edge, and the pump's first driver stage saw that directly, so the largest thin-oxide stress at fast was 1.348 V.

## Cause

The restore switches were sized for drive at 0.13 um, and the driver chain took the pin straight onto its first gate.

## Fix

Every restore switch is thick oxide, XRso and XRsi 30u/0.45u with their gates swinging from ground to vdd, and XRsf and XRsd 120u/0.45u. A thick switch carries about ten times the channel charge of a thin one of the same resistance, so the down pads were trimmed for it. Each driver takes its pin through an rppd resistor into its first stage, which filters the overshoot at the gate. A larger resistor narrows short pulses, so the charge slope near balance rises quickly (by 30% at 3 kohm).

These were tried on the way and not kept. Each is the 10% down ratio from the pump_duty deck cut to its 10% run, on the schematic.

| Change | slow | tt | fast |
|---|---|---|---|
| thin 12u/0.13u switches from a 0.1 vdd rail (design before) | 0.923 | 1.062 | 1.064 |
| thick 30u/0.45u switches from the 0.1 vdd rail | 0.902 | 1.073 | 1.096 |
| thick switches driven from ground, 74 fF pad | 0.890 | 1.026 | 1.039 |
| the same with 15u/0.45u dummies on each gate | 0.793 | 0.967 | 0.978 |
| thick switches driven from ground, 63 fF pad (kept then) | 0.934 | 1.059 | 1.066 |

## Figures

The pump_oxide row reads the largest gate-to-source and gate-to-drain voltage of every thin-oxide device in the pump over the settled held phases at 0.555, 1.15 and 1.745 V. On the design of commit 262b4ed (`signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1`, schematic) it read 1.196, 1.258 and 1.316 V at slow, tt and fast, at fast at the output of the idle down driver's first stage. The margin at fast is 4 mV, so any change to the first stage must keep its Miller kick. The row over the control edges and a supply ramp is in the note on the pump oxide over control events.

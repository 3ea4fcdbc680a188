# Pump bench read before settling, with an ideal fb edge

## What was seen

The review of the first loop (design review, rows 14 and 15) found two faults in the pump bench. It read every figure within 9 ns of the operating point, while in a 420 ns run at slow the charge moved per unit of phase fell from 2.27 to 1.22 times 300 uA. It also drove fb from a pulse source through 1 kohm, a 41 ps edge, where the converter in the synthesizer gives 107 ps at slow, and that moved the balance point at slow from -5.8 to -33.1 ps.

## Cause

Each run started from the operating point and read the net charge from 4.5 to 8.5 ns, so the coupled switch gates were still far from their settled levels. The converter was left out to save the 30 ns that its input coupling takes to settle.

## Fix

The bench now measures the pump as the loop uses it.

| Part | How the bench does it |
|---|---|
| fb | the real cml2cmos, driven like the last divider stage (0.3 V below vcca, 50 ps edges, 1 kohm), loading the detector pin, 8 fF of wire and a 5 fF clock pin, with its coupling capacitors started charged |
| Balance point and gain | three runs, at 1.15, 0.555 and 1.745 V, that settle for 16 ns and then slide fb 10 ps later each cycle. A straight line through the cycles within 25 ps of balance gives the offset and `gain_a`, the net charge per unit time of phase error |
| Static currents | the operating point of a fourth pump with static inputs, whose gate levels are set at DC, so it is its settled state |
| Duty rows | two more pumps, one pulsed on up and one on dn from a copy of the detector's output stage, into copies of the real filter held near 1.15 V by a bench current, read over four cycles after 22 ns or more |
| Ripple, spur and supply currents | two cycles at the balance point of the run at 1.15 V |

One run of the bench does four transients after eight static operating points, and takes 5.4 minutes at slow on one core. Before the last widening of the sweeps it took 4.6 at slow, 5.0 at typical and 6.4 at fast, the last two run side by side. The converter's delay is read in a short first transient and used to place the sweeps. The duty rows and the static currents have since moved to a bench of their own (see the note on the pump bench run time).

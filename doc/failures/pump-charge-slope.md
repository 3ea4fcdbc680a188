# Pump charge slope over the tuning range

## What was seen

The pump bench fits the settled net charge against phase near each balance point. At slow its slope was 1.002, 0.835 and 0.766 times 300 uA at 1.15, 0.555 and 1.745 V (design review, row 20), so with the tuning voltage near either end of the middle 70% of the range the loop ran with 0.77 to 0.84 of the pump gain it has at 1.15 V. The rows pump_slope_low and pump_slope_high hold each end's slope within 0.9 to 1.1 of the slope at 1.15 V.

## Cause

The static currents are flat within 0.2% over the range, so the loss comes from the short pulses near balance. Their switch gates have not finished their capacitive swing, and near either end of the range the switch sits at the edge of saturation, where a gate that is still moving changes the current. At 0.555 V the down switch was in triode at fast (its on level was 1.38 V from the 0.225 vcca + 0.625 vdd divider, with ndown at 0.44 V), so ndown followed out during each overlap and shared its charge with the idle branch. The filter takes part through the pump's output conductance and R1, which a model bench with its output held through 10 ohm had hidden (see the note on the model bench's held output).

## Attempts

| Attempt | Change | Low and high ratio, slow, tt, fast | Outcome |
|---|---|---|---|
| 1 | every NMOS mirror finger 24u/2u and the up source 960u/1u, half the current density | 0.895/0.817, 0.794/0.812, 0.694/0.861 (sweep) | not kept, the larger drains cost the high end |
| 2 | down rail from a third of a down switch, the gate edge still from the supply-based divider | fast 0.646/0.815 (7-cycle holds), 10% down duty 1.266 at tt and 1.447 at fast | not kept, a short down pulse overshoots the lower rail for most of its width |
| 3 | down levels and edge from one replica | 0.923/1.005, 0.956/0.980, 1.009/0.915 (48-cycle holds) | kept |

## Fix

A third of a down switch (XSrail, 13.3u/0.45u) carries 100 uA from a copy of the amplifier tails above 1.8 kohm of rppd and sets down_rail. A copy of the down gate divider, with its kick held at vdd, is servoed onto the rail by a pump_amp with units=1 driving down_base through a 10u/1u PMOS against a 33 uA sink. Each down gate then sits on the rail when on and 0.625 vdd below it when off, and its capacitive edge lands on the rail at every corner. The rail reads 1.152, 1.077 and 0.996 V at slow, tt and fast, and at 0.555 V the switch keeps 0.365, 0.383 and 0.397 V against saturation voltages of 0.267, 0.220 and 0.193 V. The resistor sets ndown, and 2.6, 2.3, 2.0 and 1.8 kohm gave low ratios of 0.868, 0.889, 0.907 and 0.918 at slow, so at 1.8 kohm the down source runs 28 mV below its saturation voltage at slow and 0.555 V, at a cost of 1.1% of its current there. The restore inverters are 3u/1.5u and the last down driver stage 18u/9u.

## Figures

Each run is on the schematic, from `signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1`, which runs the 7-cycle and the 48-cycle holds. The first column of each corner is the design of commit d41e513 (the sense branch at 250 kohm into 79 fF), the second the pump disabled by steering with 111 fF up pads (commit aa742a0, see the note on the pump enable charge). The slopes are in units of 300 uA.

| Figure | slow, d41e513 | slow, aa742a0 | tt, d41e513 | tt, aa742a0 | fast, d41e513 | fast, aa742a0 |
|---|---|---|---|---|---|---|
| pump_slope_low, 48-cycle hold | 0.932 | 0.933 | 0.956 | 0.954 | 1.017 | 0.980 |
| pump_slope_high, 48-cycle hold | 1.003 | 0.968 | 0.970 | 0.959 | 0.916 | 0.946 |
| balance points at 0.555, 1.15 and 1.745 V, 7-cycle hold, ps | -3.08, 0.55, -2.60 | -7.61, -4.16, -6.14 | 8.94, 11.63, 12.22 | 4.56, 7.16, 8.32 | 17.59, 19.74, 20.59 | 14.59, 16.51, 17.72 |
| gain_a, 7-cycle hold, uA | 373 | 389 | 399 | 407 | 374 | 419 |
| reference spur, 7-cycle hold, dBc | -85.7 | -85.5 | -87.9 | -87.4 | -86.8 | -86.1 |
| 500 MHz ripple on vtune, 7-cycle hold, mV | 0.271 | 0.276 | 0.209 | 0.221 | 0.239 | 0.260 |

The low end at slow keeps 0.033 of margin and the high end at fast 0.046. The reference spur follows the 500 MHz ripple that the two held runs either side of balance leave on vtune, interpolated to the balance point (0.19 to 0.32 mV at slow from 6 ps above to 6 ps below balance), so it moves by 1 to 2 dB with where those runs fall. No run of this round gave the 9 dB loss at tt and fast that a reading of -79.9 dBc at tt would mean. On the replica rail the spur reads -85.5 to -87.9 dBc at the three corners, against -86.8 and -89.4 dBc at slow and tt when the rail was first built (commit 240d129), and the row at slow keeps about 40 dB of margin.

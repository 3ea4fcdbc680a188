# Pump charge slope over the tuning range

## What was seen

The pump bench fits the settled net charge against phase near each balance point. At slow its slope was 1.002, 0.835 and 0.766 times 300 uA at 1.15, 0.555 and 1.745 V, so with the tuning voltage near either end of the middle 70% of the range the loop runs with 0.77 to 0.84 times the pump gain it has at 1.15 V. The rows pump_slope_low and pump_slope_high now hold each end's slope within 0.9 to 1.1 of the slope at 1.15 V.

## Cause

The static currents are flat. The pump_duty bench's static up and down currents match within 0.2% at 0.555, 1.15 and 1.745 V at slow, and an operating point of the pump alone at slow gives 288.2, 289.9 and 290.1 uA up at the three voltages. The sources are in saturation at every point, but with little margin at the ends. At 0.555 V the down source has 258 mV across it against a saturation voltage of 218 mV, and the down switch 297 mV against 273 mV. At 1.745 V the up source has 333 mV against 215 mV.

Near balance the slope is set by pulses of 200 to 300 ps, whose switch gates have not finished their capacitive swing. At 1.15 V the switch has several hundred mV of margin and acts as a cascode, so a gate that is still moving does not change the current. Near either end the switch is at the edge of saturation, and the same gate carries less current for the first part of the pulse. The slope therefore follows the gate edges as much as the DC headroom.

## What was tried

Each run is `signoff sim signoff/pll16g.toml pump --corner slow --samples 0` on the schematic. The slopes are in units of 300 uA at 1.15, 0.555 and 1.745 V.

| Change | Slopes | Low ratio | High ratio | Balance points, ps | 10% duty at slow, up and down |
|---|---|---|---|---|---|
| design before this round | 1.002, 0.835, 0.766 | 0.834 | 0.765 | 9.0, -7.2, 0.7 | 0.936, 0.966 |
| thick-oxide 30u/0.45u restore switches | 1.153, 1.012, 0.981 | 0.878 | 0.851 | -19.9, -29.7, -23.7 | 0.913, 0.768 |
| the same at 60u with a 238 fF up pad | 1.071, 0.999, 0.952 | 0.933 | 0.889 | 5.0, -6.8, -8.3 | not run |
| the same at 80u with a 273 fF up pad | 1.100, 1.034, 0.988 | 0.940 | 0.898 | 7.1, -4.2, -7.1 | 0.629, 0.590 |
| 60u switches in place of 40u | 1.140, 0.976, 0.861 | 0.856 | 0.755 | 8.8, -5.1, -3.0 | 0.764, 0.803 |
| thin-oxide restore switches from a raised low level, fast restore inverter, 116 and 60 fF pads | 0.998, 0.822, 0.758 | 0.823 | 0.759 | 7.3, -10.3, -0.2 | 0.926, 0.959 |
| final design, restore inverter as slow as the kick | 1.077, 0.889, 0.847 | 0.826 | 0.787 | 8.0, -9.0, 0.3 | 0.913, 0.923 |

The ratios came closest to 0.9 with slow, heavily loaded down gates, which flattened the slope because they also took charge from every short pulse. That broke the 10% duty rows at slow by a wide margin. Wider switches lower their saturation voltage, but their larger gates need a new set of pads, and with the old pads the 10% duty rows fell to 0.76 and 0.80.

## Status

Holding 10% would need switch gates that finish their swing well inside 200 ps at slow and fast, or a source and switch stack with about 0.1 V more margin at each end, and either one means a new trim of every pad against the duty and offset rows. The rows stay unmet, with the final figures in the table below (pump bench on the schematic, `--samples 0`).

| Corner | Slope at 1.15 V | Low ratio | High ratio |
|---|---|---|---|
| slow | 1.077 | 0.826 | 0.787 |
| tt | 1.149 | 0.752 | 0.839 |
| fast | 1.144 | 0.695 | 0.922 |

The loop should take the pump gain at each band's own lock vtune from the bench, and its bandwidth should be centred so that 0.7 times the gain at 1.15 V still clears the bandwidth rows.

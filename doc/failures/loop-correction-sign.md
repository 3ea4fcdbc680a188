# Wrong correction sign from a detector that fired at the operating point

## What was seen

The ten-cycle transistor run at typical started with fb 25.7 ps late and ended with fb 41.7 ps early, while vtune fell by 83 mV, so it reported a correction sign of -1. Slow and fast showed the same kind of mismatch. A falling vtune cannot make fb run early, so either the oscillator or the converter seemed to be drifting.

The run was repeated at typical from the same start, with up, dn, the pump's four switch gates, the pump output and the C1 node saved, and with the tank frequency and converter delay printed for each cycle (`pllmeas cycles`). It gave the same figures as before (count 32.000, 25.7 to -41.5 ps, vtune change -83.2 mV, 50.44 mW).

| Time or cycle | up | vtune | Pump output | Tank | Converter delay |
|---|---|---|---|---|---|
| 0 ns | 0 V | 1.056 V | 1.056 V | | |
| 0.05 ns | 1.17 V | 1.056 V | 1.056 V | | |
| 2.65 ns, first fb edge | 1.20 V | 1.420 V | 1.832 V | | 155.0 ps |
| cycle 3 | 191 ps wide | 1.664 V | | 16.087 GHz | 157.4 ps |
| cycle 9 | 156 ps wide | 1.495 V | | 16.069 GHz | 160.0 ps |

When the oscillator runs alone with vtune held at 1.0562 V, it gives 15.9992 GHz from 4 ns to 30 ns, and its converter delay creeps from 147 to 153 ps over that time.

## Cause

The detector's hold nodes float while its clocks are low. At the operating point, the reference flop's hold node sat at 0.30 V, which is the fired state. The decks held only up, dn and their complements at their idle levels. So when the transient started, the flop drove up high again within 50 ps and held it there until the first fb edge reset it. That 2.7 ns up pulse put about 0.8 pC into the filter, so vtune rose by 0.6 V within 4 ns and the tank ran 90 MHz fast. fb then gained about 10 ps a cycle on the reference, and the loop pulled vtune back down. That is the right response to a frequency error, but it reads as the wrong sign when it is judged from the first phase error.

The pump's AC-coupled switch gates were at their idle levels at the start and did not cause it. The converter's drift of about 0.5 ps a cycle comes from its coupling capacitors, and both runs below share it.

## Fix

The decks now start the detector as it is just after a reset. Both hold nodes start high and both arm nodes low, and the outputs start idle. Each arm precharges as soon as its clock is low. With that start, up stays low until the first edge, and vtune stays within 0.3 mV of its start value until then.

The sign no longer comes from one run. Two runs start from the same state and share one alignment run. In one, fb is 50 ps behind its settled phase, and in the other it is 50 ps ahead. The two runs go in parallel. The sign is +1 when the C1 node, averaged over a cycle, rises more from cycle 2 to cycle 9 in the lagging run than in the leading run (`pllmeas correction`). C1 holds 21 of the filter's 21.65 pF, so its rise is the integrated pump current, and any drift that both runs share cancels in the difference.

The two runs at typical, from vtune 1.0562 V with the fixed start, gave these figures.

| Run | First phase error | Last phase error | vtune change | C1 rise, cycles 2 to 9 | Power |
|---|---|---|---|---|---|
| fb 50 ps behind | +32.1 ps | +24.4 ps | +174 mV | +6.36 mV | 50.32 mW |
| fb 50 ps ahead | -72.9 ps | -48.2 ps | -143 mV | -5.69 mV | 50.00 mW |

The difference is +12.05 mV, so the correction sign is +1. Each run alone now has the right sign too. Through the loop bench at typical, with the pump whose switch gates are set at DC, the difference was +5.93 mV.

# Pump down charge at short pulses

## What was seen

With the switch gates set at DC, the pump_duty bench gave 1.138 at typical and 1.171 at fast for the net charge of a 10% down duty against the static current times the duty and 2 ns, where the specification allows 0.9 to 1.1 (0.989 at slow). Every pad from 7 to 9 um moved the three corners together, so no pad value held them all.

## Cause

A run of the down pump alone at fast showed the out gate rising to 1.47 to 1.50 V during a 200 ps pulse, while the idle gate sat at its DC on level of 1.39 V for the rest of the cycle. The capacitive step of the edge is larger than the resistive step, and a 200 ps pulse ends long before the 5.6 ns divider pulls the gate back. ndown follows the gate that is on, so it rose by 60 mV during each short pulse, and the out branch charged ndown's capacitance on every cycle. Adding 200 fF to ndown raised the ratio at fast from 1.171 to 1.232, and a 182 fF pad, which left the gate 50 mV below the DC level, lowered it to 0.834.

## Fix

Each down gate now has a thin-oxide PMOS restore switch to a rail that copies the DC on level (the gate divider with its driver held high, decoupled by 2 pF). The out gate's switch is driven by the idle gate's kick and the other way round, so a gate is tied to the rail while it is on, and both gates share one on level for any pulse width. A series switch in the idle path opens at force_down, so that the idle gate can still be grounded, and a matching series device keeps the out path alike.

In runs of the down pump alone at 10% duty, the ratio at fast and slow was 1.031 and 0.989 with a 38 fF pad and 10 um restore switches, and 0.996 and 0.934 with 20 um switches. With the series switches, the 74 fF pad gives 1.032 at fast, 1.048 at typical and 0.968 at slow.

The restore switches see up to 1.38 V from gate to source at fast, a few percent over the thin-oxide rating. The up gates have no restore switch, because their on level is 0.89 to 0.98 V and their off level up to 1.77 V, which would need a thick-oxide switch with little drive.

The pump_duty figures (`signoff sim signoff/pll16g.toml pump_duty --corner C --out build/sim/duty_C`) are in the table, before and after the change.

| Row | slow before | slow after | tt before | tt after | fast before | fast after |
|---|---|---|---|---|---|---|
| up 10% | 1.007 | 1.007 | 1.053 | 1.053 | 1.058 | 1.058 |
| up 50% | 1.009 | 1.009 | 1.011 | 1.011 | 1.012 | 1.012 |
| up 90% | 0.964 | 0.964 | 0.936 | 0.936 | 0.917 | 0.917 |
| down 10% | 0.989 | 0.968 | 1.138 | 1.048 | 1.171 | 1.032 |
| down 50% | 1.005 | 0.995 | 1.007 | 0.998 | 1.008 | 0.997 |
| down 90% | 0.994 | 0.985 | 0.986 | 0.990 | 0.983 | 0.993 |

The static currents at 1.15 V are 289.78, 292.40 and 294.62 uA down and 289.94, 292.71 and 294.95 uA up at slow, typical and fast, as before.

The pump bench at slow (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 --out build/sim/pump_slow`) moved the other way. The nominal offsets are -22.8, -6.1 and -10.2 ps at 0.555, 1.15 and 1.745 V (before -18.6, 3.1 and -1.2 ps). A short down pulse carries 2% less charge at slow than before, and the offsets moved the way that gives. The spread of the three offsets fell from 21.7 to 16.7 ps. The charge slopes are 0.79, 0.94 and 0.73 times 300 uA (before 0.82, 1.04 and 0.78), `gain_a` is 281 uA (before 312 uA), and the reference spur is -92.0 dBc (before -95.3 dBc).

This is the second design attempt on the down drive.

The up pad was then retrimmed for the static phase error, which moved the up rows (see attempt 4 in the note on the pump static phase error).

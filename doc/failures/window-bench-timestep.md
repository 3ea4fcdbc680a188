# Window bench stopped at the fast corner

## What was seen

In the fresh-clone run of commit acdbcf5 the window bench stopped at fast with "timestep too small" at 1.070 ms, naming xq1 of the bias cell, so the four window rows gave no value there and the spec check ended in an error. 1.070 ms is where the enable input rises again on the 2.0 V plateau. The bench and the window had not changed; the loop filter on vtune had, from 14 kOhm and 21 pF to 10 kOhm and 26.3 pF, which moves the time steps of the whole run.

## Cause

A numerical failure at a fast edge, of the kind described in the note on the model bench's window run: ngspice names the device that failed its convergence test, which need not be the one that diverged. Other integration settings only moved it. At fast, with the deck of that run:

| Options of the triangle run | Result at fast |
|---|---|
| trap (the deck as it was) | stopped at 1.070 ms |
| trap, rshunt=1e12 | stopped at 0.282 ms |
| trap, gmin=1e-13 | stopped at 10 us |
| gear | stopped at 10 us |
| trap, reltol=1e-4 | ran: low 0.696831 V, high 1.59383 V |
| gear, rshunt=1e12 | ran: low 0.696984 V, high 1.59391 V |

## Fix

The deck runs with gear and rshunt=1e12. `signoff sim signoff/pll16g.toml window --corner C` then gave these rows, within 0.3 mV of the last run with trap and the earlier filter (0.697 and 1.594 V at fast, 0.704 and 1.610 V at slow):

| Corner | Low (V) | High (V) | Hysteresis low, high (mV) |
|---|---|---|---|
| typical | 0.699806 | 1.60003 | 14.52, 14.55 |
| slow | 0.704498 | 1.60987 | 14.28, 14.70 |
| fast | 0.696984 | 1.59391 | 14.37, 14.66 |

The settings only move the hazard, as the table shows, and a change of the bias cell that removes it at its source is not designed yet.

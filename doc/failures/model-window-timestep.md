# Model window run stopped at the fast corner

## What was seen

At the fast corner the window run of the model bench stopped at 1.495 ms with "timestep too small", naming the core transistor xq1 of the bias cell. The time was that of the low comparator's trip on the falling ramp, so the low comparator's rise measure failed and both the model bench and the loop bench failed at fast. The window bench, which measures the same thresholds without the oscillator on vtune, ran at every corner.

## Cause

The bias cell was not at fault. Every node of the bias cell held its value to the last saved point, and ngspice names a device that failed its convergence test, which need not be the one that diverged. The oscillator's varactors are rfmode devices, which the kit simulates with its non-quasi-static PSP model. At each comparator edge the time step falls from 0.2 us by several decades. In a saved run that stopped at the first edge, the internal states of that model in the two varactors of slice 5 grew from about 1 to about 1e7 over the last 200 steps, and in the last 60 steps they pulled the oscillator's internal tuning node from 0.02 V to -250 V. No step converged after that. Changes to the integration settings only moved the failure:

| Options of the triangle run | Where it stopped at fast |
|---|---|
| trap, rshunt=1e12 (the original deck) | 1.495 ms, low comparator set |
| trap, rshunt=1e12, reltol=1e-4 | 0.174 ms, low comparator clear |
| trap, rshunt=1e12, trtol=1 | 0.174 ms, low comparator clear |
| trap, no rshunt | 1.527 ms, after the low comparator set |
| gear, rshunt=1e12 | 0.641 ms, on the rising ramp |
| gear, no rshunt | ran at fast, but at typical it had covered only 0.31 ms after 10 minutes |

## Fix

The oscillator stays on vtune for the operating point and for the 1 MHz load measurement, where its quasi-static capacitance is what counts. For the triangle run, its tuning pin moves through two altered resistors from vtune to a fixed 1.15 V, and so the varactors no longer see the comparator edges. The thresholds are still read through the real filter, with the real bias cell and the window's own kickback. The deck also checks that the drive voltage at each trip point was read before it prints the thresholds.

The deck then ran at all three corners. The thresholds agree with the window bench to within 0.15 mV. At typical they moved by 0.10 and 0.15 mV from the run with the oscillator on vtune, close to the 0.1 mV that the 0.2 us step resolves.

| Corner | Low (V) | High (V) | Hysteresis (mV) | Window bench low, high (V) | Run time |
|---|---|---|---|---|---|
| typical | 0.699645 | 1.60009 | 14.81 | not run | 285 s |
| slow | 0.704252 | 1.61019 | 14.81 | 0.70431, 1.6101 | 93 s |
| fast | 0.696874 | 1.59415 | 14.81 | 0.697, 1.594 | 129 s |

If you put the oscillator on a node that a comparator or other switching block drives, expect the same failure at the fast corner.

## Second failure

After the varactor slices were narrowed by 2% (vco-kvco-and-oxide.md, attempt 5), the same triangle run stopped again with "timestep too small" at xq1 of the bias cell, at 0.174 ms at fast with trap and rshunt, and at typical with trap alone, although the oscillator's tuning pin was held off vtune. The oscillator was still in the deck with its tank shorted, and the run depended on where its devices put the time steps. Gear with rshunt then ran, but it covered 2.5 us of the 1640 us in a minute at fast.

The triangle run now leaves the oscillator out altogether. Its netlist is chosen by a .if on a parameter that model.sh writes beside the control parameter, and the bias output that fed the oscillator's tail mirror is held at the mirror's 1.2 V, as the deck already holds the outputs that no block takes. The run is then the window bench's kind of deck and uses its options, gear with rshunt. The preset and load run keeps the oscillator. Run alone in the blocks folders of `signoff sim` model runs on the schematic, the triangle took 13 to 16 s at each corner, against 23 to 52 s before, and gave these thresholds.

| Corner | Low (V) | High (V) | Before, low and high (V) |
|---|---|---|---|
| typical | 0.699713 | 1.60009 | 0.6996, 1.6002 |
| slow | 0.704218 | 1.60993 | 0.7043, 1.6101 |
| fast | 0.696857 | 1.59410 | 0.696857, 1.59422 (trap alone) |

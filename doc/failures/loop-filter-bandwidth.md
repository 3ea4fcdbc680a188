# Loop bandwidth above 7 MHz

## What was seen

The model bench gave a largest closed-loop bandwidth of 7.22 MHz at tt and 6.87 MHz at slow against the specification's 7 MHz (`signoff sim signoff/pll16g.toml model --corner tt` and `--corner slow` on the first filter). At fast the bench stopped on its bank derivation check before the loop model ran. The loop model on a parameter file assembled from that run's block figures gives 8.39 MHz at fast.

## Cause

The filter was sized on the static pump current of about 300 uA. Near lock the detector and pump move 446 uA of charge per unit of phase at tt, 394 uA at slow and 541 uA at fast, about 1.5 times the static current, so the loop gain and the bandwidth came out about 1.5 times higher than intended.

## Fix

Design attempt 1 on the bandwidth_high row. R1 goes from 14 to 10 kohm, which scales the loop gain above the zero by 0.71. C1 goes from 21 to 26.3 pF, four plates of 66.1 um a side, so the zero sits at 0.61 MHz, about a sixth of the crossover, and the peaking stays near 1.2 dB. C2, R3 and C3 are unchanged, and the third pole with the tuning load stays near 90 MHz, 15 times the widest bandwidth. R1 stays rppd, so the product of pump current and R1 still holds over the resistor corner.

| Element | First filter | New filter |
|---|---|---|
| R1 | 14.0 kohm (rppd 2 x 108.1 um) | 10.0 kohm (rppd 2 x 77.1 um) |
| C1 | 21.0 pF (4 x 59.1 um square) | 26.3 pF (4 x 66.1 um square) |
| C2, R3, C3 | 0.45 pF, 4.0 kohm, 0.20 pF | unchanged |
| Capacitor area | 14,400 um^2 | 17,910 um^2 |

The loop model rows below were run on each corner's parameter file with the filter values that the model bench's filter stage reads from the kit at that corner. tt and slow use the model bench's own parameter files of the first filter, and fast a file assembled from the block figures of the fast run that stopped.

| Corner | Bandwidth, first filter | Bandwidth, new filter | Peaking, first / new | Lock time, new | Ramp vtune, new |
|---|---|---|---|---|---|
| tt | 6.78 to 7.22 MHz | 4.66 to 4.97 MHz | 0.92 / 1.18 dB | 12.71 us | 23.5 to 76.5% |
| slow | 6.11 to 6.87 MHz | 4.22 to 4.79 MHz | 0.87 / 1.10 dB | 12.71 us | 23.8 to 77.1% |
| fast | 7.73 to 8.39 MHz | 5.31 to 5.76 MHz | 0.97 / 1.25 dB | 12.71 us | 25.0 to 76.1% |

No ramp raised a loss-of-lock flag at any corner. The model bench at tt on the new filter (`signoff sim signoff/pll16g.toml model --corner tt --out build/sim/model_tt`, 28 minutes) read R1 9.998 kohm and C1 26.27 pF and gave the same tt row as above, 4.66 to 4.97 MHz, 1.18 dB of peaking, 12.71 us of lock time, 23.5 to 76.5% of vtune in the ramps and no loss-of-lock flag.

The pump bench at slow on the new filter (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 -j 1 --out build/sim/pump_slow`) gives a reference spur of -91.9 dBc from 0.133 mV of 500 MHz ripple on vtune, against -95.3 dBc and 0.090 mV with the first filter and the specification's -45 dBc. Its nominal offsets at 0.555, 1.15 and 1.745 V moved from -18.6, 3.1 and -1.2 ps to -15.0, 3.8 and 0.9 ps. The mismatch samples were not run.

The lower bandwidth slows the settling after the loop bench's phase step. The loop model's step from a 200 ps lag, in the band and from the vtune of each corner's settling run, settles in 460, 517 and 388 ns at tt, slow and fast over a 1000 ns run, against 379, 415 and 324 ns with the first filter. Most of that time is the tail in which C1 takes up the 40 mV start offset of vtune, and with a smaller R1 that tail starts larger. With the first filter the model's settling time came within 3 to 7% of the settling runs on transistors (401, 375 and 344 ns at tt, slow and fast, 800 ns runs from a lag of about 236 ps). Scaled by the same ratios, the model's step from those starts gives an estimate of 486, 465 and 410 ns for the new filter in an 800 ns run, and 522, 521 and 425 ns in a 1000 ns run, where the tail has more time to move the final value. An 800 ns run leaves 500 ns for settling, so the settling run needs 1000 ns with this filter.

The planted fault that leaves three of the four C1 plates out now leaves one 6.56 pF plate. The loop model on the tt parameter file with that C1 gives 4.03 dB of peaking against the specification's 2 dB, and the slow and fast files give 3.82 and 4.21 dB.

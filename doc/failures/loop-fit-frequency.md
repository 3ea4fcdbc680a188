# Fitted oscillator off the transistor oscillator in the loop

## What was seen

The ten-cycle runs with every block on transistors counted 32.016 tank cycles per fb cycle at typical, 32.035 at slow and 32.013 at fast, and at slow fb drifted later by 2.5 to 4 ps a cycle. This was read as the fitted oscillator missing the transistor oscillator by about 0.1%. Three separate effects were found behind it.

## Count above 32 from the kicked start

The count is the number of tank cycles between fb edges, so a divider that divides by exactly 32 can only read above 32 while the delay from the tank to fb grows. The fit deck was run for 40 ns from its kicked start at the locked vtune, and the table below gives the count of each fb cycle and the growth of that delay.

| fb edge | Count, typical | Delay growth, typical | Count, slow | Delay growth, slow |
|---|---|---|---|---|
| 2nd (4.7 ns) | 32.077 | 4.8 ps | 32.208 | 13.0 ps |
| 3rd | 32.021 | 1.3 ps | 32.047 | 2.9 ps |
| 4th | 32.011 | 0.70 ps | 32.018 | 1.1 ps |
| 10th (20.7 ns) | 32.0043 | 0.27 ps | 32.0046 | 0.29 ps |
| 19th (38.7 ns) | 32.0011 | 0.07 ps | 32.0011 | 0.07 ps |

The runs used code 12 at 1.0558 V (typical) and code 3 at 0.7942 V (slow, 125 C). The mean of the first nine counts is 32.016 at typical and 32.035 at slow, which are the ten-cycle runs' figures. The dividers settle in the first two cycles. After that, the converter's coupling capacitors (96 fF into about 100 kΩ of rhigh) set the growth. At typical their gates start 17 mV apart on average and end 1.3 mV apart, with a time constant of about 13 ns. The ten-cycle runs started from the same kind of kick, so their count measured the start-up of the divider and converter.

## Bank bits driven by ideal sources

The fit deck drove the bank bits from ideal voltage sources, while the synthesizer drives them from the logic's buffers, as the loop decks do. The tank couples into the bit lines through the bank switches, and through a buffer's output impedance that moves their levels. In the all-transistor deck at slow, the two bits that are on sat at 1.156 and 1.163 V (vdd 1.14 V) and the three that are off at 25 to 28 mV. With the pump off and vtune at 0.805 V, that deck's tank ran at 15.976 GHz, while the fit gave 16.001 GHz. The fit deck at slow and 0.806 V gave 16.0031 GHz with ideal sources and 15.9765 GHz with the bits through sg13g2_buf_2, the loop decks' driver. This is the 2.5 to 4 ps a cycle that fb drifted at slow. The middle fit point at 1.15 V moved as follows.

| Corner | Ideal sources | Through the buffers | Change |
|---|---|---|---|
| typical, code 12 | 16.01489 GHz | 16.01109 GHz | -3.8 MHz |
| slow, code 3 | 16.05034 GHz | 16.02344 GHz | -26.9 MHz |
| fast, code 23 | 16.01934 GHz | 16.02562 GHz | +6.3 MHz |

Note that the oscillator benches of the model bench and the block bench also drive the bits from ideal sources or 1 kΩ resistors, so their frequencies carry the same error.

## Fit window in the start-up

The fit points were read from 1.5 to 5.7 ns, while the tank's amplitude and bias still settled. Over 2 ns windows the typical run read 16.0017, 15.9999 and 15.9995 GHz from 0 to 6 ns and 15.99916 GHz from 10 ns on, and the slow run read 16.0011 GHz from 4 to 6 ns and 16.0006 GHz from 20 ns on. The fitted frequency was therefore 0.5 to 0.8 MHz high, and the fitted locked vtune about 4 mV low.

## Fix

The fit deck drives the bank bits through sg13g2_buf_2, as the loop decks do.

A fourth oscillator run, the settled run, goes beside the three fit points at the band's estimated locked vtune and runs to 16 ns. Its frequency over the last 128 periods, less its own reading from 1.5 to 5.7 ns, is added to every fit point before the quadratic is fitted. With the ideal bit sources it moved every point by -0.66 MHz at typical, -0.61 MHz at slow and -0.70 MHz at fast.

The settled run then stops at the first tank zero crossing 0.55 ns ahead of an fb edge and writes its node voltages with wrnodev. Both ten-cycle runs start from that state, with the detector, pump and filter set as before, and the reference is placed against the fb edge that the settled run gave after the snapshot. The 0.55 ns must exceed the converter's delay (330 ps at slow), because the cycle table pairs the first fb edge with the divider crossing before it. No separate run finds the first fb edge any more.

A restart cannot carry the coil's current as a node voltage. With every node set from the snapshot, the operating point forces the tank and series nodes of each half-winding against each other, and the run stopped on a singular matrix. With the tank nodes set and the series nodes left free, the coil current at the start came from the tank voltage over the 2.3 Ω winding, so the tank started 27% over its amplitude and fb ran 1.0 to 1.3 ps late. The tank nodes therefore take the voltage of the coil's series node, and the series nodes are left free. The operating point then carries each half-winding's current exactly, and the tank's swing is off only by the small voltage across the inductance at the crossing. From a snapshot at 40 ns at typical, the restarted fit deck gave its first three fb edges within 0.11 ps of the uninterrupted run and its tank amplitude within 1.4%. The tuning nodes inside the oscillator are left free, so they follow the ten-cycle run's own vtune.

## Figures

The loop bench (`signoff sim signoff/pll16g.toml loop`) on the schematic gave the figures below. The typical figures before the fix are from a run of the same bench on this machine, and the slow and fast ones from the last recorded CI run. The converter delay and the tank frequency are read from the cycle tables of the ten-cycle runs, the tank frequency as the mean of the lagging and leading runs in cycle 2.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| settle_ns | 511.937 | 510.133 | 532.938 | 561.006 | 404.842 | 400.396 |
| phase_error_ps | 10.631 | 10.696 | -3.575 | -1.927 | 12.224 | 12.188 |
| vtune_v | 1.05473 | 1.08376 | 0.79422 | 0.98163 | 1.03419 | 1.00210 |
| count | 32.016 | 32.003 | 32.035 | 32.002 | 32.013 | 32.002 |
| power_mw | 51.3174 | 51.3426 | 40.2302 | 40.3283 | 62.3763 | 62.3560 |
| correction_v | 0.005243 | 0.005267 | 0.003757 | 0.003913 | 0.007150 | 0.007137 |
| correction_sign | +1 | +1 | +1 | +1 | +1 | +1 |
| step_error_pct | 3.48 | 4.30 | 4.95 | 4.76 | 5.51 | 6.04 |
| kvco_mhz_v | 160.5 | 161.4 | 144.1 | 136.7 | 171.5 | 174.7 |
| Converter delay growth, lagging run | 0.48 ps a cycle | 0.15 ps a cycle | | 0.09 ps a cycle | | 0.10 ps a cycle |
| Tank in cycle 2 against 16.000 GHz | -3.6 MHz | +1.6 MHz | | +1.7 MHz | | +2.0 MHz |

A slow run with the settled start but the bits still on ideal sources counted 32.002 tank cycles per fb cycle, but its lagging run's tank ran at 15.976 GHz and fb drifted later from 56.7 to 76.4 ps over cycles 2 to 10. With the bits on the buffers, fb moves from 54.0 to 48.4 ps over the same cycles, which is the loop pulling a 50 ps lag back in. The locked vtune at slow rises from 0.794 to 0.982 V, because the slow oscillator is 27 MHz slower with its bits driven as in the synthesizer.

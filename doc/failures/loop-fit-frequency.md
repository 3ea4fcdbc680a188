# Fitted oscillator off the transistor oscillator in the loop

## What was seen

The ten-cycle runs with every block on transistors counted 32.016 tank cycles per fb cycle at typical, 32.035 at slow and 32.013 at fast, and at slow fb drifted later by 2.5 to 4 ps a cycle. This was read as the fitted oscillator missing the transistor oscillator by about 0.1%. Three separate effects lay behind it.

## Cause

The count came from the kicked start. A divider that divides by exactly 32 reads above 32 only while the delay from the tank to fb grows. The fit deck, run for 40 ns from its kick at the locked vtune (code 12 at 1.0558 V at typical, code 3 at 0.7942 V at slow and 125 C), counted 32.077 and 32.208 in its second fb cycle, 32.011 and 32.018 in its fourth and 32.0011 in its nineteenth. The mean of the first nine counts is 32.016 at typical and 32.035 at slow, the ten-cycle runs' figures. The dividers settle in two cycles, and after that the converter's coupling capacitors (96 fF into about 100 kΩ of rhigh) set the growth with a time constant of about 13 ns.

The drift came from the bank bits. The fit deck drove them from ideal voltage sources, while the synthesizer drives them from the logic's buffers, as the loop decks do, and the tank couples into the bit lines through the bank. In the all-transistor deck at slow the two bits that were on sat at 1.156 and 1.163 V (vdd 1.14 V), and with the pump off and vtune at 0.805 V its tank ran at 15.976 GHz where the fit gave 16.001 GHz. Driving the fit deck's bits through sg13g2_buf_2 moved its middle point at 1.15 V as follows.

| Corner | Ideal sources | Through the buffers | Change |
|---|---|---|---|
| typical, code 12 | 16.01489 GHz | 16.01109 GHz | -3.8 MHz |
| slow, code 3 | 16.05034 GHz | 16.02344 GHz | -26.9 MHz |
| fast, code 23 | 16.01934 GHz | 16.02562 GHz | +6.3 MHz |

The fit window also lay in the start-up. The points were read from 1.5 to 5.7 ns, while the tank's amplitude and bias still settled, and the typical run read 16.0017 GHz over its first 2 ns and 15.99916 GHz from 10 ns on. The fitted frequency was therefore 0.5 to 0.8 MHz high and the fitted locked vtune about 4 mV low.

## Fix

The fit deck drives the bank bits through sg13g2_buf_2. A fourth oscillator run, the settled run, goes beside the three fit points at the band's estimated locked vtune and runs to 16 ns. Its frequency over the last 128 periods, less its own reading from 1.5 to 5.7 ns, is added to every fit point before the quadratic is fitted (-0.66, -0.61 and -0.70 MHz at typical, slow and fast with the ideal sources).

The settled run stops at the first tank zero crossing 0.55 ns ahead of an fb edge and writes its node voltages with wrnodev, and both ten-cycle runs start from that state. The 0.55 ns must exceed the converter's delay (330 ps at slow), because the cycle table pairs the first fb edge with the divider crossing before it. A restart cannot carry the coil's current as a node voltage. With every node set, the run stopped on a singular matrix, and with only the tank nodes set the tank started 27% over its amplitude. The tank nodes therefore take the voltage of the coil's series nodes, which are left free, so the operating point carries each half-winding's current. From a snapshot at 40 ns at typical, the restarted fit deck gave its first three fb edges within 0.11 ps of the uninterrupted run and its amplitude within 1.4%.

## Figures

The loop bench (`signoff sim signoff/pll16g.toml loop`) gave these figures on the schematic, before the fix at typical on this machine and at slow and fast in the last recorded CI run, and after it on commit 5587174. The correction sign was +1 in every run. The tank frequency is the mean of the lagging and leading runs in cycle 2.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after | Fast, before | Fast, after |
|---|---|---|---|---|---|---|
| settle_ns | 511.937 | 510.133 | 532.938 | 561.006 | 404.842 | 400.396 |
| vtune_v | 1.05473 | 1.08376 | 0.79422 | 0.98163 | 1.03419 | 1.00210 |
| count | 32.016 | 32.003 | 32.035 | 32.002 | 32.013 | 32.002 |
| step_error_pct | 3.48 | 4.30 | 4.95 | 4.76 | 5.51 | 6.04 |
| kvco_mhz_v | 160.5 | 161.4 | 144.1 | 136.7 | 171.5 | 174.7 |
| Tank in cycle 2 against 16.000 GHz | -3.6 MHz | +1.6 MHz | | +1.7 MHz | | +2.0 MHz |

At slow the locked vtune rose from 0.794 to 0.982 V, because the oscillator is 27 MHz slower with its bits driven as in the synthesizer, and fb in the lagging run now moves from 54.0 to 48.4 ps over cycles 2 to 10 as the loop pulls the lag back in. The bank pins have since moved in front of two inverters per bit (see the note on the VCO bank gate oxide). The model bench's oscillator deck, the Kvco bench and the range bench drive them through the same buffers.

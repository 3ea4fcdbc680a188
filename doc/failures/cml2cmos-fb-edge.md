# CML-to-CMOS fb edge too slow for the detector

The converter's output was a single 2u/1u inverter behind the 1u/0.5u squaring inverter. In the synthesizer it drives the detector's fb pin, 8 fF of wire and the logic clock pin. A converter run at slow with the converter bench's divider drive and that load (the detector instance, 8 fF and 5 fF) gave a fb edge of 108.6 ps rising and 103.4 ps falling from 10 to 90%, and 77.8 ps at typical. The converter bench had timed the duty cycle and the delay only, and its load had no wire, so the slow edge went unseen.

The detector's fb flop switches above vdd/2, so a slow rising fb edge reaches it late by an amount that changes with corner, and that shows up as static phase error that no other bench sees. A wider output inverter alone did not help. A 4u/2u or 6u/3u output stage behind the same squaring inverter gave 94 and 109 ps at slow, because the small squaring inverter then drove the larger gate too slowly.

The output is now a four-inverter chain that steps up about 2.5 times a stage: 1u/0.5u, 2.5u/1.25u, 6u/3.5u and 14u/6u. The third stage has a wide NMOS because its falling edge sets the rising fb edge, which was the slower one. The polarity and the port list are unchanged. The converter's delay grows from 208 to 303 ps at slow, which the loop takes up in the oscillator's phase. The converter bench now loads fb as the loop does and prints the slower edge as `fb_edge_ps`, which the cml2cmos_fb_edge row holds to 50 ps.

The table gives the slower fb edge and the converter's vdd current before the change (the run by hand above) and after it (`signoff sim signoff/pll16g.toml cml2cmos --corner slow,tt,fast`). The extra 50 to 60 uA is about 0.07 mW, a small part of the 4.5 mW that the converter, detector, pump and window share.

| Corner | fb edge before, ps | fb edge after, ps | Duty cycle after, % | vdd current before, uA | vdd current after, uA |
|---|---|---|---|---|---|
| slow | 108.6 | 40.3 | 50.5 | 181.5 | 233.4 |
| tt | 77.8 | 28.6 | 50.9 | 238.5 | 294.3 |
| fast | 55.4 | 21.1 | 51.2 | 286.4 | 346.9 |

With 0.15 and 0.5 V per side of input at slow, runs by hand gave 40.5 and 40.2 ps with a duty cycle of 48.2 and 51.1%. You should run the pump bench and the static phase error row again with this converter, since both were measured with a faster fb edge than the synthesizer had.

# Window drew 35 uA while disabled

The first power-down held the low comparator's first-stage output at vcca while its tails were off. That node is the drain of the PMOS input device on the vref_lo side, so the device conducted backwards from the held node through its source, the degeneration resistor and the vtune-side device into the NMOS mirror diode. With en low the block still drew 35 uA from vcca. Each disabled stage is now held at the rail of its own load (the high first stage at vcca, the low first stage at gnd), and the gain-stage outputs are held at their released levels. The block now draws under 1 nA from vcca with en low at every corner.

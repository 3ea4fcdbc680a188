# Buffer tail current falls at the slow corner

The first buffer mirrored its tail from one Nx=1 reference with 0.26 V of emitter degeneration into an Nx=4 tail, a current density 12 times higher. The extra Vbe of the tail grows with temperature, so at the slow corner (125 C) the tail lost about a fifth of its current. With the bench's fixed 100 uA the swing was still 358 mV, but with 90 uA on ibias, as the bias block gives at the rppd wcs corner, it fell to 316 mV against the 300 mV row. The reference degeneration was raised to 0.4 V (4.2 kOhm) and the tail to Nx=8, which halves the density ratio and makes the ratio stiffer over temperature. The slow corner now gives 404 mV with 100 uA on ibias and 364 mV with 90 uA, at 13.8 mW at typical. If you change the tail, rerun the slow corner with ibias at 90 uA as well as at 100 uA.

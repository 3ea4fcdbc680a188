# VCO tank swing at 5 mA

With a 5 mA tail current the tank swung about 1.9 V peak differential at the top band, because the coil alone sets a parallel resistance near 550 ohm and the bank and varactors load it very little. The HBT collector-emitter voltage then spans about twice the single-ended swing, which does not fit inside the card's fitted range of 0.4 to 2.0 V at the fast corner. The tail mirror ratio was cut from 48 to 30, so the tail now carries about 3 mA, and the base bias was lowered to 0.68 vcca to centre Vce. The swing is now about 0.85 V peak differential at 16 GHz with the real divider and buffer on the tank, and Vce stays between 0.52 and 1.91 V at the fast corner at code 0, where the swing is largest.

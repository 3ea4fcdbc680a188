# Pump static phase error at slow

## Attempt 1

The first pump steered 300 uA HV current sources with switches whose gates were driven from 1.2 V logic through 0.6 pF MIM capacitors and biased from vcca dividers through 200 kohm. A replica at one third and a servo amplifier matched the up current to the down current. At slow it gave 54.2 ps of static phase error (20 mismatch samples, mean + 3 sigma, samples 18.5 to 47.5 ps) against the 25 ps limit, with nominal offsets of -23.0, -11.5 and +10.8 ps at 0.555, 1.15 and 1.745 V. The up switch pair was driven through a NOR on up_n and the down pair through a NOR on dn, so the two pairs saw different gate edges and the switch current pulses came out about 30 ps apart in width. The testbench also overstated the error by about two times, because it divided the net charge at aligned edges by Iup, while the charge moves 2 to 3.5 times faster than that with phase at slow (the coupled switch gates never finish their swing inside a 220 ps pulse).

# Bias reference amplifier latched with an NPN input pair

The first reference amplifier compared vbg with the top of the reference resistor through a degenerated npn13G2 pair. At the slow corner the operating point settled with vref at 2.30 V and every mirror fully on. In that state the NPN on the vref side has its base above its collector, so it saturates, its collector current collapses and the mirror stops pulling the amplifier output up. The loop then holds itself in the wrong state. The pair was replaced by sg13_hv_nmos devices with 20 kohm source resistors, because a MOS gate can sit above its drain without conducting. With the NMOS pair the loop recovers from any vref, and the operating point, the power-up ramp and a start from the zero state all settle at every corner.

# Correction of the wrong sign in the ten-cycle run

The first ten-cycle transistor run started with fb 40 ps behind the reference, yet vtune fell by 2.9 mV and the phase error grew to 48 ps, so the run reported a correction of the wrong sign. That run held the pump off for 8 ns and then raised cp_en. The down source's gate sits behind a 20 kOhm and 1 pF filter, and the up source comes on through a thick-oxide level shifter, so for the first 20 to 50 ns after cp_en the two currents are far from equal and the enable transient outweighs the 40 ps of phase error. The transistor runs now keep the pump on from the start, as it is in ACQUIRE after preset. A short run with the reference held low finds the first fb edge, and the main run places the first reference edge just ahead of it, so the detector never sees an fb edge without its reference.

The review of the first loop (design review, finding 15) showed that this explanation does not hold at typical, where the sign stayed wrong with the pump on from the start. In the first 10 ns the detector's balance point is -9 to -12 ps, so with fb 27 ps late the pump should deliver about +20 fC a cycle and raise vtune by tens of millivolts. In the review's fresh-clone run at tt, fb instead went from 25.7 ps late to 41.7 ps early in ten cycles while vtune fell 83 mV. A falling vtune cannot make fb run early by 6.7 ps a cycle, so the oscillator frequency or the converter's delay (its coupling capacitors settle with a 13 ns time constant) drifts during the run. The cause is still open, and the row loop_transistor_correction stays pending until the run prints the tank frequency and converter delay of each cycle and takes the sign from two runs at the settled phase plus and minus 50 ps.

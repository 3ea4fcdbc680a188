# Correction of the wrong sign in the ten-cycle run

The first ten-cycle transistor run started with fb 40 ps behind the reference, yet vtune fell by 2.9 mV and the phase error grew to 48 ps, so the run reported a correction of the wrong sign. That run held the pump off for 8 ns and then raised cp_en. The down source's gate sits behind a 20 kOhm and 1 pF filter, and the up source comes on through a thick-oxide level shifter, so for the first 20 to 50 ns after cp_en the two currents are far from equal and the enable transient outweighs the 40 ps of phase error. The transistor runs now keep the pump on from the start, as it is in ACQUIRE after preset. A short run with the reference held low finds the first fb edge, and the main run places the first reference edge just ahead of it, so the detector never sees an fb edge without its reference.

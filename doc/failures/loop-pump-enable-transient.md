# Correction of the wrong sign in the ten-cycle run

The first ten-cycle transistor run started with fb 40 ps behind the reference, yet vtune fell by 2.9 mV and the phase error grew to 48 ps, so the run reported a correction of the wrong sign. That run held the pump off for 8 ns and then raised cp_en. The down source's gate sits behind a 20 kOhm and 1 pF filter, and the up source comes on through a thick-oxide level shifter, so for the first 20 to 50 ns after cp_en the two currents are far from equal and the enable transient outweighs the 40 ps of phase error. The transistor runs now keep the pump on from the start, as it is in ACQUIRE after preset. A short run with the reference held low finds the first fb edge, and the main run places the first reference edge just ahead of it, so the detector never sees an fb edge without its reference.

This explanation does not hold. With the pump on from the start the sign stayed wrong at every corner, and at typical fb went from 25.7 ps late to 41.7 ps early in ten cycles while vtune fell 83 mV (design review, row 16). The saved detector outputs of that run show the real cause. The detector's reference flop started in its fired state, because the decks held only its outputs at the operating point, so up rose within 50 ps of the start and stayed high for 2.7 ns until the first fb edge. In those runs neither the pump's enable nor its AC-coupled switch gates played a part, since the gates sat at their idle levels at the start. The note "Wrong correction sign from a detector that fired at the operating point" gives the runs and the fix. Keeping the pump on from the start is still right, because it matches ACQUIRE after preset. The sign now comes from two runs, and in the leading one the detector sees the fb edge first, as it does in lock whenever fb is early.

The pump that this note describes disabled itself by grounding the down source's gate and pulling the up source's gate to vcca. It is now disabled by steering, with every source and servo biased while cp_en is low, and its enable charge is a row of its own (see the note on the pump enable charge).

# Pump operating point with a switched-off preset buffer

The preset buffer first had series switches in both tails, opened while vt_preset was low. The operating point then failed gmin and source stepping, ngspice fell back to a pseudo-transient, and the .ic values on the loop filter were lost, so every run started from the wrong tuning voltage. The switched-off tails left the pair sources and the output floating. The fix runs the preset buffer at 50 uA per pair all the time and opens only the output switch, and the operating point now converges at once.

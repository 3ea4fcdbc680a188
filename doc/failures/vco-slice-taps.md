# VCO varactor taps taken from vcca

The first varactor bias ladder ran from vcca to ground, so every slice tap moved 5% with the supply. At the slow corner (vcca 2.375 V, 125 C) the top tap fell by about 0.1 V, the top slice finished its transition below 1.6 V of vtune, and Kvco at the top of the 0.555 to 1.745 V window dropped to about 40% of its typical value. The ladder is now fed from an hv PMOS mirror that copies half of ibias, so each tap is the bias current times an rppd resistance. With the real bias cell that current is the bandgap voltage over an rppd resistor, so the taps hold to the bandgap voltage over supply, temperature and the resistor corner. Note that the top tap (about 2.2 V) leaves the PMOS source only about 0.2 V of headroom at vcca 2.375 V, so you should not raise it further.

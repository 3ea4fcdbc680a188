# Window sleep switches stalled the simulator

The first sleep scheme opened the vcca rail of the PMOS current sources with a switch and put an always-on matching switch in the source of the iwin diode. While asleep the gated rail floated, and at en edges and comparator edges ngspice stopped with "timestep too small" at most corners, with the bias cell or with an ideal 100 uA source. A short deck that stepped en at each corner with vtune at five levels reproduced it in 5 of 15 cases. Taking out the matching switch and clamping the PMOS gate line to vcca while asleep, with only the NMOS current sources on a gated ground, cleared all 15 cases and the full bench at every corner. The failure is numerical and its exact cause is not known, so if you change the sleep circuit, step en at each corner and rerun the bench at all three corners.

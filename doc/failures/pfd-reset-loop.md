# PFD reset loop too slow at slow corner

The first cut built the AND from an inverter on each hold node, a NAND and an inverter, and hung the up_n and dn_n drivers on the same inverters. At slow (ss, 1.14 V, 125 C) the overlap was 335 ps against the 250 ps limit, because every stage of the five-stage loop carried an output load and took 50 to 100 ps. The hold nodes are low exactly while up and dn are high, so a single NOR on the two hold nodes gives the AND in one stage where there were three. The output buffers now hang off a separate inverter on each hold node, so their load stays outside the loop. A two-inverter delay after the NOR was tried and added about 105 ps at slow, which left no margin, so the delay is now the narrow series pull-up of the NOR itself. With these changes the overlap is 220 ps at slow and 110 ps at fast.

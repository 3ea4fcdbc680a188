# PFD gain above 1 near lock

A phase sweep of plus and minus 40 ps showed that the net up minus dn pulse area grew 1.3 times as fast as the phase error, at every corner. The later pulse is younger when the shared reset arrives, so its hold node and buffers are still settling and it ends a few picoseconds earlier than the earlier pulse. Wider hold pull-down stacks and buffers with twice the drive brought the gain down to about 1.19 at every corner, with the overlap kept at 220 ps at slow. Ending both pulses from the reset through a NOR in the first buffer gave the same gain at the same overlap, and a gain of about 3 when the overlap fell below 130 ps at slow, so the error follows the overlap and not the place where the pulses end. A longer overlap lowers it (1.07 at 345 ps), but the limit is 250 ps. The testbench prints gain_near_lock, and the loop model must use that figure for the detector gain.

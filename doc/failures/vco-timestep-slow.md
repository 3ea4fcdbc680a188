# VCO bench stopped at the slow corner

At the slow corner the VCO bench stopped within the first picosecond of some transients with "timestep too small", naming the tail HBT of the buffer. It hit code 0 at vtune 0.3 V at 125 C, and codes 10 and 12 at 0.3 V at -40 C. The operating point was the same as at vtune 0.31 V, which ran, so the fault lay in the first Newton steps and not in the circuit. Neither a current-pulse kick in place of .ic nor KLU in place of the default solver changed it. A first time step of 0.1 ps and rshunt=1e9 cleared the 125 C point but not the -40 C ones. Setting reltol=1e-4 (or trtol=1) cleared all of them, and the bench now uses reltol=1e-4 with the other two. If you build a deck with the oscillator and buffer at the slow corner, you should set them too.

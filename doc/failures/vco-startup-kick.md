# VCO start-up kick through .ic

A kick of 0.2 to 0.6 V across the tank, set with .ic, made ngspice stop with "timestep too small" in the cross-coupled HBTs and in the divider's clock pair within the first 40 ps. The coil is a near short at DC, so the operating point that honours such an .ic drives 90 to 260 mA through each half winding, many times the energy of the steady oscillation. You should set the kick to 40 to 60 mV on each side instead (for example tank_p at vcca + 0.04 V and tank_n at vcca - 0.04 V). With coil_q at 11 that starts the coil near its steady peak current of 16 to 26 mA, and the oscillator holds its final frequency within 1 MHz from 0.1 ns and its amplitude within 2% from 0.3 ns.

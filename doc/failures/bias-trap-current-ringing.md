# Bias bench read a ringing load current

The bench reads each output current through the voltage source that holds the pin at 1.0 V. After the compliance step on the icp load, trap integration made that current alternate by about 0.6% from one time step to the next, and the alternation decayed only slowly. A single sample taken at a fixed time therefore reported 100.34 uA where the settled value is 100.04 uA. The bench now averages every current over 200 ns, which cancels the alternation, and the averaged values agree with a DC sweep of the same load to within 0.05%.

# Bias bandgap followed steps on vcca

The core was first compensated by a 1 pF Miller capacitor from the drive gate to vbg. A 50 mV step on vcca with a 1 ns edge then moved vbg by 45 mV, because the drive gate stayed put while its source moved. Referring the compensation capacitor to vcca makes the gate follow the supply. A 1 pF capacitor there rang for several cycles after a current kick into vbg, so it was raised to 4 pF. With 4 pF the same supply step moves vbg by 4 mV and icp by 0.2%, and a kick decays with less than 10% undershoot at every corner.

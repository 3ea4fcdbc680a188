# CML to CMOS converter loses its edges with a weak mirror load

The first stage is an AC-coupled NMOS pair whose PMOS mirror load turns the differential input into one node for the inverters. With 1 um mirror devices and an 8 um pair the load could not source the tail current quickly enough, so the stage node stayed between 0.2 and 0.4 V at the typical and slow corners and the output never crossed mid-rail. A wider 8 um pair made it worse in another way, since its extra gate and drain capacitance slowed the rising edge and pulled the duty cycle down to 40% at the slow corner with 0.15 V per side of input. The fix was 3 um mirror devices, a 4 um pair and three tail copies, which hold the duty cycle between 47% and 51% from 0.15 to 0.5 V per side at every corner. Note that the rising edge of the stage node always passes through the mirror, so any change that loads the mirror node shows up first as a low duty cycle at the slow corner.

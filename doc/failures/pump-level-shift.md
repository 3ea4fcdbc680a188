# Pump switch drive from 1.2 V pulses

The first pump drove its vcca-domain switches through cross-coupled level shifters, then through a resistor-loaded differential pair, then through a ratioed thick-oxide stage. None of them passed the 170 to 230 ps PFD pulses at slow, because a thick-oxide inverter takes 260 to 310 ps at fan-out four there (ss, 125 C, 2.375 V) and a cross-coupled shifter with a 1.14 V input needs about 0.5 ns to rise. The pulses were swallowed or stretched by hundreds of picoseconds, and the differential pair would have needed about 1 mA to switch the PMOS gates in time. The fix keeps every fast edge in thin-oxide logic on vdd and couples it through 0.6 pF MIM capacitors onto the switch gates, which are biased from vcca dividers through 200 kohm. While the down gates were still driven directly at vdd, the down switch turned on only near the top of its swing and its pulse came out about 70 ps narrower than the up pulse, which gave 96 ps of static phase error at tt. Coupling the down gates the same way as the up gates brought that to 14 ps at tt and 23 ps at slow without mismatch. Because coupled gates cannot hold a level, force_down has its own switch.

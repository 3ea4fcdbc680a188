# Pump gate driver swallowing narrow pulses at slow

While the switch gates were moved to a DC level shift, the three-inverter chain that feeds each gate was first stepped up by 6 and 5 a stage (2u/1u, 12u/6u, 64u/32u) to carry the larger load of the shift. In a fixed-duty run at slow, a 200 ps up pulse from a copy of the detector's output stage left the idle gate's driver at 0.77 V instead of 1.14 V, and the pump delivered 9.6 fC per cycle against 60 fC. A run of the chain alone at slow, into 0.3 pF in series with 0.2 pF, showed why. The first inverter drives its 18 um load with a rising edge of about 150 ps, so a pulse that starts with that edge is gone before the second stage switches. The original 2u, 8u, 32u chain into the same load passed only a 0.48 V peak.

The chain now steps by less than 3 (3u/1.5u, 8u/4u, 22u/11u). At slow it passes a 200 ps pulse of either polarity at full swing, 161 ps wide when it starts with a rising edge and 192 ps when it starts with a falling one. Each switch pair takes one chain of each kind, up from up and up_n, down from dn_n and dn, so the two errors meet at the pair's crossing and up and down stay alike.

# Pump idle buffer at long duty

With the switch gates set at DC, a fixed-duty run at slow (out held at 1.15 V) showed the idle buffer giving way. During an up pulse the down source still draws its 300 uA from vbuf through the idle switch, and only the buffer can supply it. At 50% up duty vbuf fell to 0.16 to 0.26 V, and at 90% to 0.06 to 0.09 V, which left the down source in triode with 50 mV across it. The buffer was a pump_amp with units=6, whose output can source or sink little more than its 50 uA tails.

The buffer now has units=20, two tails of 167 uA, and its capacitor went from 1 to 3.3 pF to keep the bandwidth it had. In the same run vbuf stays at 0.79 to 0.84 V at 50% and 0.46 to 0.56 V at 90% duty, and the down source keeps 0.25 V. The idle branch still sits up to 0.7 V under out at 90% duty. The pump bench's 90% rows give 0.96, 0.94 and 0.93 of ideal for up at slow, typical and fast, and 0.98 to 0.99 for down.

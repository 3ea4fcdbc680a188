# Pump dead after the operating point

In the settling run the detector's up pulses were 260 ps wider than its down pulses for 200 ns, yet the integrating capacitor did not move. At the operating point the detector's dynamic flip-flops sat with both up and dn high, so the pump's AC-coupled switch gates were charged for that state. When up and dn fell, both gates swung about 1 V past their bias, which held the up and down switches off until the 0.12 us coupling time constant let them back, about 0.5 us later. In the product the detector runs for microseconds with the pump disabled before ACQUIRE, so the coupling is settled when the pump turns on. The loop decks now set up and dn low and their complements high at the operating point, which is that settled state.

Holding only the outputs was not enough. The detector's hold nodes float while its clocks are low, and the operating point left the reference flop's hold node at 0.30 V, the fired state, so up rose again as soon as the transient started and stayed high until the first fb edge. The decks now also start both hold nodes high and both arm nodes low, which is the state just after a reset (see "Wrong correction sign from a detector that fired at the operating point").

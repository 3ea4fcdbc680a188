# VCO bank gate oxide

## What was seen

The bank switches and their pulls are thin-oxide sg13_lv_nmos devices. Their gates were the bank pins b0 to b4, driven by the logic at vdd. Row vco_bank_oxide (largest gate-to-node or gate-to-ground voltage over every run of the range bench, at most 1.32 V) gave 1.338 V at fast and -40 C and 1.330 V at 125 C, 1.283 and 1.269 V at tt and 1.219 and 1.211 V at slow. With a bit on, the gate sat at vdd (1.26 V at fast) and the tank swing pulled the switched nodes about 80 mV below ground on every cycle, so the stress was steady and not a single edge.

## Choice of fix

The dip is the tank current through the bank capacitor times the on resistance of the switch, split about ground by the two pulls. A switch whose nodes dip less must be wider in proportion, and about twice as wide to leave some margin at 1.26 V. Its off capacitance, already about half of the bank capacitor, would then grow to about the bank capacitor itself, which cuts the capacitance that each bit switches from two thirds of its capacitor to one half. That shrinks the tuning range and the band steps, and it adds fixed tank capacitance, which lowers Kvco where the Kvco window had 2.4% margin (slow, 125 C). The pins would also stay at vdd. So the bank keeps its switches, and their gates are driven from a lower on level.

## Fix

Each bit pin now drives two inverters inside vco_core, and the second one drives the switch and pull gates (bank_gate_0 to bank_gate_4). Both inverters run from bank_rail, which is one more copy of the varactor ladder's current into an rppd resistor of the ladder's width, decoupled by 1.9 pF. The gates draw no DC current, so the rail carries no load. The pins keep their meaning (high is on), see only an inverter gate, and no longer carry the tank's coupling.

The rail is the bandgap voltage times an rppd ratio, so it holds over process and supply. It falls from about 1.2 V at -40 C to 1.1 V at 125 C, because the ladder current falls with temperature (its taps fall the same way). A divider of vcca was not used, because it would be lowest at slow, where the switches are weakest, and highest at fast, where the oxide limit is. At fast the pins themselves reach 1.27 V, about 10 mV above vdd, and 1.28 V against the first inverter's output, so the rail was set to bring the switch gates to about the same peak (1.27 V at fast and -40 C), which keeps the most drive at slow and 125 C. A rail of 1.15 V at -40 C gave the same oxide figure and 0.4 MHz/V less Kvco at slow and 125 C.

When bit 4 turns on at slow and 125 C, its gate reaches 90% of the rail 0.65 ns after the pin, and the rail dips by 43 mV, which its 24 kohm and 1.9 pF restore with a time constant of about 50 ns.

The range bench reads each bit's pin, first inverter output and switch gate against ground, against the rail (the PMOS sources and bodies) and against the next node of its chain, and each switch gate against both switch nodes. It prints the largest of each kind. The Kvco bench drove the bits at 1.2 V at every corner and now drives them at vdd, as the range bench does. On the earlier bank this moved the smallest Kvco at slow and 125 C from 131.14 to 131.23 MHz/V.

## Result

The figures below come from `signoff sim signoff/pll16g.toml vco --corner C -j 2` and `signoff sim signoff/pll16g.toml vco_kvco --corner C --at temp=T -j 1` on the schematic, with the benches' windows as given in the note on the VCO bench run time.

| Row | fast -40 C | fast 125 C | tt -40 C | tt 125 C | slow -40 C | slow 125 C |
|---|---|---|---|---|---|---|
| vco_bank_oxide, V | 1.276 | 1.279 | 1.269 | 1.220 | 1.259 | 1.182 |
| set by | pin to first inverter output | pin to first inverter output | switch gate to ground | pin to first inverter output | switch gate to ground | switch gate to node |
| vco_low_edge, GHz | 15.512 | 15.435 | 14.755 | 14.683 | 14.081 | 14.016 |
| vco_high_edge, GHz | 18.223 | 18.095 | 17.416 | 17.286 | 16.696 | 16.559 |
| vco_band_overlap, MHz | 182.9 | 173.5 | 159.0 | 145.4 | 153.4 | 134.0 |
| vco_kvco_low, MHz/V | 159.9 | 157.6 | 145.3 | 140.7 | 133.7 | 130.1 |
| vco_kvco_high, MHz/V | 189.6 | 183.7 | 187.6 | 178.2 | 172.0 | 170.6 |

At fast and -40 C the switch gates reach 1.253 V to their nodes and 1.271 V to ground. Run side by side with the earlier bank on the earlier windows, the new bank moved fmin by 1.6 MHz at most, raised fmax by up to 12.5 MHz (fast, -40 C) and moved the overlaps by 1.2 MHz at most.

The smallest Kvco at slow and 125 C fell from 131.1 to 130.1 MHz/V (1.6% margin). The sweep over 0.555 to 1.745 V at the lock code spans 175.6 to 176.1 MHz with the inverters against 177.0 to 177.3 MHz with the pins on the gates. That held with a rail from an ideal 1.12 V source, with four times the decoupling, with an 11 kohm resistor between the mirror and the rail, and with a drive stage twice as wide, so the drop comes with the inverter drive and not with the rail.

## Operating point of the model bench's oscillator deck

The first loop bench run at typical after the change stopped in the model bench's oscillator deck at -40 C. At code 0 and 0.64 V the transient's operating point failed after gmin and source stepping ("Transient op failed, timestep too small"), right after the point at 0.47 V had solved. A copy of that deck cut to the failing points solved with 400 Newton iterations in place of the default 100 (`itl1`), and also with a nodeset of 1.2 V on the bank rail. Both gave the same frequencies to 0.1 MHz. The oscillator decks of the model and loop benches now allow 400 iterations, which leaves the circuit and its starting guess untouched.

# Window hysteresis larger than the degeneration predicts

The first comparators added the 5 uA hysteresis current to the vtune side of the pair only while asserted, which should have moved the trip point by 15 mV. A DC sweep at typical gave 20.8 mV on the low comparator and 17.4 mV on the high one. Two effects added up. The mirror current at balance changed between the two states, so the gain stage tripped at a different input offset in each, and body effect scaled the source voltage difference across the degeneration resistor by about 1.2 in the NMOS pair and 1.4 in the PMOS pair. The tail on the vtune side is now larger by the hysteresis current and that current is steered between the two sides, so the mirror carries the same current in both states. Each PMOS input device sits in its own well tied to its source, and the NMOS degeneration resistor was cut to 2.4 kohm to absorb the body effect that remains. The hysteresis is now 14.4 to 15.1 mV at every corner with the bias cell. If you resize the NMOS pair, check the high comparator's hysteresis again, because its body effect factor moves with the source voltage.

# Bias bandgap flat point below 1.2 V

With the npn13G2 card, the Brokaw core is flat over -40 to 125 C only when its base voltage is about 1.04 V, because the card's bandgap energy is 1.056 eV. Sizing the tail resistor for a 1.2 V base gave a core that rose by 93 mV over the temperature range at the slow corner. The tail resistor was cut to 60 squares, which makes the base voltage flat to within 2.3 mV at typical. The drive device now feeds vbg, and the bases hang on an rppd divider tap at 1/1.154 of it, so vbg sits at 1.20 V while the core stays at its flat point. Because both divider arms are rppd, the resistor corner and temperature coefficient cancel in the ratio.

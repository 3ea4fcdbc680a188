# Loop operating point did not converge

The first all-transistor loop deck stopped before its transient: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the node table was full of NaN. Each block converged on its own, and the deck converged as soon as any one block was removed, so no single circuit was at fault. The loop holds many nodes that see no DC path at the operating point: the detector's dynamic nodes, the AC-coupled gates of the dividers, converter and pump, and the series MIM capacitors of the oscillator. Adding `rshunt=1e10` to the loop decks' options puts 10 GOhm from every node to ground, which gives those nodes a DC value. It leaks at most 0.25 nA, which moves the 21 pF integrating capacitor by 12 uV in a microsecond, so the loop figures do not see it.

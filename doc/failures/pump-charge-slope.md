# Pump charge slope over the tuning range

## What was seen

The pump bench fits the settled net charge against phase near each balance point. At slow its slope was 1.002, 0.835 and 0.766 times 300 uA at 1.15, 0.555 and 1.745 V, so with the tuning voltage near either end of the middle 70% of the range the loop runs with 0.77 to 0.84 times the pump gain it has at 1.15 V. The rows pump_slope_low and pump_slope_high now hold each end's slope within 0.9 to 1.1 of the slope at 1.15 V.

## Cause

The static currents are flat. The pump_duty bench's static up and down currents match within 0.2% at 0.555, 1.15 and 1.745 V at slow, and an operating point of the pump alone at slow gives 288.2, 289.9 and 290.1 uA up at the three voltages. The sources are in saturation at every point, but with little margin at the ends. At 0.555 V the down source has 258 mV across it against a saturation voltage of 218 mV, and the down switch 297 mV against 273 mV. At 1.745 V the up source has 333 mV against 215 mV.

Near balance the slope is set by pulses of 200 to 300 ps, whose switch gates have not finished their capacitive swing. At 1.15 V the switch has several hundred mV of margin and acts as a cascode, so a gate that is still moving does not change the current. Near either end the switch is at the edge of saturation, and the same gate carries less current for the first part of the pulse. The slope therefore follows the gate edges as much as the DC headroom. The held-phase runs below show that the loop filter at the output takes part as well.

## What was tried

Each run is `signoff sim signoff/pll16g.toml pump --corner slow --samples 0` on the schematic. The slopes are in units of 300 uA at 1.15, 0.555 and 1.745 V.

| Change | Slopes | Low ratio | High ratio | Balance points, ps | 10% duty at slow, up and down |
|---|---|---|---|---|---|
| design before this round | 1.002, 0.835, 0.766 | 0.834 | 0.765 | 9.0, -7.2, 0.7 | 0.936, 0.966 |
| thick-oxide 30u/0.45u restore switches | 1.153, 1.012, 0.981 | 0.878 | 0.851 | -19.9, -29.7, -23.7 | 0.913, 0.768 |
| the same at 60u with a 238 fF up pad | 1.071, 0.999, 0.952 | 0.933 | 0.889 | 5.0, -6.8, -8.3 | not run |
| the same at 80u with a 273 fF up pad | 1.100, 1.034, 0.988 | 0.940 | 0.898 | 7.1, -4.2, -7.1 | 0.629, 0.590 |
| 60u switches in place of 40u | 1.140, 0.976, 0.861 | 0.856 | 0.755 | 8.8, -5.1, -3.0 | 0.764, 0.803 |
| thin-oxide restore switches from a raised low level, fast restore inverter, 116 and 60 fF pads | 0.998, 0.822, 0.758 | 0.823 | 0.759 | 7.3, -10.3, -0.2 | 0.926, 0.959 |
| thin-oxide restore switches from restore_low, restore inverter as slow as the kick | 1.077, 0.889, 0.847 | 0.826 | 0.787 | 8.0, -9.0, 0.3 | 0.913, 0.923 |
| thick-oxide 30u/0.45u restore switches driven from ground, 63 fF down pads, 1.5 kohm driver inputs | 1.059, 0.869, 0.822 | 0.821 | 0.776 | 9.6, -7.9, 2.0 | 0.916, 0.947 |

The ratios came closest to 0.9 with slow, heavily loaded down gates, which flattened the slope because they also took charge from every short pulse. That broke the 10% duty rows at slow by a wide margin. Wider switches lower their saturation voltage, but their larger gates need a new set of pads, and with the old pads the 10% duty rows fell to 0.76 and 0.80.

## Why the model bench reads flatter ends

The model bench's settled charge curves gave 0.88 to 1.07 for the same ratios. Two things differ between the benches. The pump bench slides fb 10 ps later every cycle and fits the cycles within 25 ps of balance, while the model bench holds fb at each phase for eight cycles and reads the last four. The pump bench also drives the real loop filter, while the model bench holds the pump output at its voltage through 10 ohm.

To separate the two, a scratch copy of the pump bench held fb at five phases 10 ps apart near balance, six cycles each, first upwards and then back down, at fast on the schematic (thick-oxide restore switches, 1.5 kohm driver inputs with the 3u/1.5u first stage). It read each cycle's net charge as the pump bench does. One pair of runs kept the real filter, the other held the output at 1.15 or 0.555 V through 10 ohm. The slopes come from the last cycle of the points at about +10 and +30 ps from balance, in units of 300 uA.

| Run at fast | Slope at 1.15 V | Slope at 0.555 V | Ratio |
|---|---|---|---|
| pump bench sweep, 10 ps a cycle, real filter | 1.214 | 0.853 | 0.703 |
| held phase, real filter, taken upwards | 1.28 | 0.94 | 0.73 |
| held phase, real filter, taken downwards | 1.21 | 0.91 | 0.75 |
| held phase, output held through 10 ohm | 1.39 | 1.40 | 1.01 |

With the output held, the charge of a point is steady from its first cycle and the slope is the same at both voltages. With the filter, the charge still moves by 0.1 to 0.15 fC a cycle after six cycles, and a point depends on the side it was reached from (5.85 fC upwards against 7.11 fC downwards at 30.6 ps and 1.15 V). The balance point at 1.15 V lies near 14 ps upwards and 12 ps downwards, where the sweep gives 21.4 ps. The slow part is the pump's 20 ns sense filter, which sets the servo and the idle buffer from the mean of out. That mean moves with the net current through the 10 kohm R1 of the loop filter (about 25 mV for 5 fC a cycle).

The sweep therefore reads a lagging curve. Its ratio is about 0.05 below the held figure at fast and its balance point about 8 ps late. The held figure itself is still near 0.75, so most of the loss at the low end is real and the loop will see it. The model bench's held output of that time hid it, because the pump's output conductance then met no impedance. The likely cause is the down switch. Its gate's on level is 1.38 V at fast (0.225 vcca + 0.625 vdd), and ndown sits near 0.47 V, so at 0.555 V the switch is in triode and no longer isolates ndown from out. Each short pulse steps out by its net charge over the 0.45 pF ripple capacitor, and ndown follows out during the 200 ps overlap of the up and dn pulses. That charge is shared with the idle branch at vbuf when the pair steers back. At slow the on level is 1.25 V, ndown 0.28 V and the switch just saturated, which fits the smaller loss there (0.82).

The operating point of the static pump in the pump_duty deck, with both sides on and its output held, gives the levels below on the final design. The down switch has 0.30, 0.20 and 0.11 V across it at 0.555 V at slow, tt and fast, while its gate stands 0.99, 0.96 and 0.94 V above ndown, so it leaves saturation first at fast. The up switch keeps about 0.29 V at 1.745 V at every corner, so the DC levels alone do not explain why the high end is worst at slow.

| Corner | Down gate on level, V | ndown at 0.555 V, V | ndown at 1.15 V, V | Up gate on level, V | nup at 1.745 V, V |
|---|---|---|---|---|---|
| slow | 1.248 | 0.258 | 0.278 | 0.896 | 2.042 |
| tt | 1.313 | 0.351 | 0.374 | 0.943 | 2.042 |
| fast | 1.379 | 0.441 | 0.480 | 0.990 | 2.031 |

The same held runs at slow on the final design, with ten cycles at each phase and the real filter, give the figures below next to the sweep's. The balance points are the crossings of the last cycles of the points on either side.

| At slow | Sweep slope | Held slope, upwards and downwards | Sweep balance point, ps | Held balance point, upwards and downwards, ps |
|---|---|---|---|---|
| 1.15 V | 1.059 | 1.26, 1.24 | 9.6 | 0.0, -1.3 |
| 0.555 V | 0.869 | 1.02, 1.04 | -7.9 | -3.1, -6.5 |
| 1.745 V | 0.822 | 1.08, 1.00 | 2.0 | -0.9, -6.9 |

At slow the held ratios (0.81 to 0.84 low, 0.81 to 0.86 high) are close to the sweep's, although every held slope is about 20% higher. The held balance points lie within about 7 ps of each other, where the sweep spreads them over 17.5 ps, and they still depend on the direction by 1 to 6 ps after 20 ns. The pump bench now reads both figures at held phases, and the slope rows hold each phase for 48 cycles (see the note on the pump bench sweep lag). The figures below were taken with the sweep.

## Wider sources

Every NMOS mirror finger was made 24u/2u in place of 12u/2u (XDref, XDa to XDc, XBn, XMdn, XMdr) and the up source and its replica 960u/1u and 320u/1u, which keeps every current ratio and the lengths and halves the current density. Each run is `signoff sim signoff/pll16g.toml pump --corner C --samples 0` on a scratch copy of the schematic with the thick-oxide restore switches and the 1.5 kohm driver inputs (3u/1.5u first stage).

| Corner | Sources | Slopes at 1.15, 0.555 and 1.745 V | Low ratio | High ratio |
|---|---|---|---|---|
| slow | as designed | 1.107, 0.921, 0.880 | 0.832 | 0.795 |
| slow | twice as wide | 1.029, 0.921, 0.841 | 0.895 | 0.817 |
| tt | as designed | 1.212, 0.922, 1.021 | 0.761 | 0.843 |
| tt | twice as wide | 1.148, 0.911, 0.932 | 0.794 | 0.812 |
| fast | as designed | 1.214, 0.853, 1.150 | 0.703 | 0.948 |
| fast | twice as wide | 1.191, 0.827, 1.026 | 0.694 | 0.861 |

The lower saturation voltage helps the low end at slow, where the down source sets the margin, but not at fast, where the switch is in triode, and the larger drains cost the high end at typical and fast. The change was not kept.

## Down on level from a replica

The down rail, and with it the on level of both down gates and the gate of the replica switch XSdr, was taken from a replica in place of the 0.225 vcca + 0.625 vdd divider. A 12-finger PMOS tail copy fed 100 uA into a diode-connected third of a down switch (13.3u/0.45u), whose source sat on 2.6 kohm of rppd (0.26 V, against 0.22 V of saturation for the down source at slow), with the 2 pF rail capacitor kept. The rail's operating point fell from 1.313 to 1.216 V at tt and from 1.379 to 1.166 V at fast, and ndown from 0.48 to 0.32 V at fast. The pads were left at 121 fF up and 63 fF down. Each run is on the schematic with `signoff sim signoff/pll16g.toml BENCH --corner C -j 1`.

| Row | slow | tt | fast |
|---|---|---|---|
| pump_duty down 10%, divider rail | 0.947 | 1.064 | 1.061 |
| pump_duty down 10%, replica rail | 0.911 | 1.266 | 1.447 |
| pump_duty down 90%, replica rail | 1.002 | 0.974 | 0.958 |
| balance points with the replica rail, ps | not run | 45.9 at 1.15 V (48-cycle holds, run stopped there) | 91.9, 76.9 and 96.7 at 1.15, 0.555 and 1.745 V (7-cycle holds) |
| low and high ratios with the replica rail, 7-cycle holds | not run | not run | 0.646, 0.815 (0.900, 0.970 with the divider rail) |

The up rows stayed within 0.01 of their earlier figures. The capacitive edge of each down gate still swings by the supply-based ratio, while the rail that the restore switches clamp it to now sits 0.1 V lower at tt and 0.21 V lower at fast, so a short down pulse carries the overshoot for most of its width. Its charge rose by 19% at tt and 36% at fast, which moved the balance points by 68 to 81 ps at fast and flattened the slope further. No down pad can take this back, because slow needs no change (0.911 already lies near the 0.9 floor, and a larger pad lowers it) while tt and fast need the charge of a short pulse cut by a fifth to a third. The edge divider would have to follow the replica as well, for example with a kick driver whose high level is the rail itself. The change was not kept, and the slope rows were not run with it at the 48-cycle hold.

## Down levels and edge from one replica

The fourth attempt makes the DC levels and the capacitive edge of both down gates follow the same replica. The down rail comes from a diode-connected third of a down switch (XSrail, 13.3u/0.45u) fed with 100 uA from a 12-finger PMOS copy of the amplifier tails, with its source on 1.8 kohm of rppd. Each down gate now has 18 kohm to its kick and 30 kohm to a node down_base, so it sits at 0.375 down_base plus 0.625 of the kick with 11.25 kohm of Thevenin resistance, as before. An amplifier (pump_amp with units=1) forces a copy of that divider, with its kick end held at vdd, onto the rail. It drives down_base through a 10u/1u PMOS against a 33 uA sink, because the dividers draw up to 26 uA from down_base at slow and return up to 14 uA at fast, and the amplifier's own output has too little gain into that load. The on level of both gates is then the rail at every corner, the off level is the rail less 0.625 vdd, and the capacitive edge of 0.625 vdd lands on the rail. The restore switches clamp to the same rail, and the replica switch XSdr takes it as its gate.

The operating points below come from the pump alone with both sides on and its output held, on the final design. Before this change the on levels were 1.248, 1.313 and 1.379 V and ndown at 0.555 V was 0.258, 0.351 and 0.441 V at slow, tt and fast.

| Corner | On level (rail), V | Off level, V | ndown at 0.555 V, V | Source saturation voltage, V | Switch Vds at 0.555 V and its saturation voltage, V |
|---|---|---|---|---|---|
| slow | 1.152 | 0.442 | 0.190 | 0.218 | 0.365, 0.267 |
| tt | 1.077 | 0.331 | 0.172 | 0.180 | 0.383, 0.220 |
| fast | 0.996 | 0.215 | 0.158 | 0.157 | 0.397, 0.193 |

The switch now stays saturated at 0.555 V at every corner. The copy and the rail agree within 2 mV at slow and tt and 4 mV at fast.

### Source resistor

The resistor sets ndown at about 100 uA times its value. The slope at the low end at slow followed the switch's margin rather than the source's. These runs (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 -j 1`, 48-cycle holds, on a copy of the schematic with the first trim of the table further down) give the low ratio at slow for each resistor.

| Resistor | ndown at 0.555 V at slow, V | Low ratio at slow |
|---|---|---|
| 2.6 kohm | 0.269 | 0.868 |
| 2.3 kohm | 0.240 | 0.889 |
| 2.0 kohm | 0.210 | 0.907 |
| 1.8 kohm | 0.190 | 0.918 |

A resistor that keeps the source saturated at slow (0.218 V at 0.555 V) leaves the switch less than 0.07 V above its own saturation voltage there, and the row is missed. At 1.8 kohm the source sits 28 mV below its saturation voltage at slow and 0.555 V, where its static current is 1.1% lower than at 1.15 V (278.7 against 282.0 uA). The 2.3 kohm resistor gave 0.997 at fast, so only slow sets the choice.

### Down gate trim

With the replica rail, the 30u restore switches, the 1u/0.5u restore inverter and the 63 fF pads, the 10% down ratio rose to 1.098 at tt and 1.112 at fast (0.951 at slow). Both gates still overshoot the rail by about 0.1 V on a short pulse at slow and fast. A restore switch has the rail as its gate drive, 0.33 V lower at fast than the earlier divider rail, so its restore output must fall further before it conducts, and at fast the clamp came only at the end of a 200 ps pulse. The table shows the trim. Each run is the pump_duty deck cut to its 10% duty run, on a copy of the schematic, at the corner named, and gives the 10% down ratio. The 10% up ratios stayed at 0.914, 0.949 and 0.937.

| Rail resistor | Restore switches | Restore inverter | Last driver stage of the down gates | Down pad | slow | tt | fast |
|---|---|---|---|---|---|---|---|
| 2.3 kohm | 30u/0.45u | 1u/0.5u | 22u/11u | 63 fF | 0.951 | 1.098 | 1.112 |
| 2.3 kohm | 45u/0.45u | 1u/0.5u | 22u/11u | 63 fF | 0.916 | 1.076 | 1.097 |
| 2.3 kohm | 60u/0.45u | 1u/0.5u | 22u/11u | 63 fF | 0.878 | 1.039 | 1.066 |
| 2.0 kohm | 30u/0.45u | 1u/0.5u | 22u/11u | 63 fF | 0.945 | 1.102 | 1.123 |
| 1.8 kohm | 30u/0.45u | 2u/1u | 22u/11u | 63 fF | 0.896 | 1.041 | 1.080 |
| 1.8 kohm | 30u/0.45u | 2u/1u | 33u/16.5u | 63 fF | 0.683 | 1.002 | 1.075 |
| 1.8 kohm | 30u/0.45u | 2u/1u | 18u/9u | 63 fF | 0.941 | 1.053 | 1.083 |
| 1.8 kohm | 30u/0.45u | 2u/1u | 14u/7u | 63 fF | 0.931 | 1.038 | 1.074 |
| 1.8 kohm | 30u/0.45u | 3u/1.5u | 18u/9u | 58 fF | 0.933 | 1.040 | 1.063 |
| 1.8 kohm | 30u/0.45u | 3u/1.5u | 18u/9u | 50 fF | 0.956 | 1.061 | 1.071 |
| 1.8 kohm | 30u/0.45u | 1u/1.5u | 18u/9u | 78 fF | 0.932 | 1.064 | 1.040 |

Wider restore switches, a stronger restore inverter and a larger pad each lower slow and fast together, so none of them alone narrows the spread. The last driver stage does. Its second stage also drives the restore inverter, and with the larger last stage a 200 ps pulse is partly swallowed at slow. At 18u/9u the spread between slow and fast falls from 0.18 to 0.14. The skewed 1u/1.5u restore inverter, with a fast turn-on and a slow turn-off, centred the ratios as well, but its 7-cycle balance points at slow lay 4.5 ps above the 48-cycle ones (2.3 against -2.5 ps at 0.555 V), so some node settled for longer than a held run lasts, and it was not kept. The final design has the 3u/1.5u inverter, the 18u/9u last stage on the down gates and 50 fF down pads. With 58 fF every nominal balance point at slow lay below zero (-7.50, -3.92 and -6.85 ps at 0.555, 1.15 and 1.745 V), and 20 samples gave 24.4 ps of static phase error (see the note on the pump static phase error). The 50 fF pad gives a short down pulse more charge and moves them to -3.26, 0.62 and -2.41 ps, and 20 samples then give 20.8 ps. The up pads stay at 121 fF, because a larger one takes the 10% up ratio at slow (0.914) under 0.9.

### Figures of the final design

Each run is on the schematic. The pump rows come from `signoff sim signoff/pll16g.toml pump --corner C --samples 0 -j 1` (the slope rows at the 48-cycle hold), and the duty rows from `signoff sim signoff/pll16g.toml pump_duty --corner C -j 1`. The slopes are in units of 300 uA.

| Row or figure | slow | tt | fast |
|---|---|---|---|
| pump_slope_low, 48-cycle hold | 0.923 | 0.956 | 1.009 |
| pump_slope_high, 48-cycle hold | 1.005 | 0.980 | 0.915 |
| slopes at 1.15, 0.555 and 1.745 V, 48-cycle hold | 1.238, 1.143, 1.244 | 1.312, 1.255, 1.285 | 1.252, 1.263, 1.145 |
| balance points at 0.555, 1.15 and 1.745 V, 7-cycle hold, ps | -3.26, 0.62, -2.41 | 8.80, 11.70, 12.11 | 17.64, 19.84, 20.77 |
| pump_oxide, V | 1.196 | 1.258 | 1.316 |
| reference spur, dBc | -86.1 | -88.2 | -87.3 |
| gain_a, uA | 374 | 401 | 381 |
| pump_duty up 10%, 50%, 90% | 0.914, 0.999, 0.984 | 0.949, 1.002, 0.972 | 0.937, 1.004, 0.969 |
| pump_duty down 10%, 50%, 90% | 0.956, 0.996, 0.995 | 1.061, 1.000, 0.991 | 1.071, 1.001, 0.991 |
| static up current at 1.15 V, uA | 283.0 | 282.2 | 280.4 |

The high ratio at fast has the least margin. With the 58 fF pad it read 0.971 there, with slopes of 1.328 and 1.290 at 1.15 and 1.745 V, against 1.252 and 1.145 now, while the balance points moved by only 4 ps, so the figure depends on where the bracketing runs fall on the curve near balance.

The pump current at 1.15 V is 2.4 to 4.9% lower than before (290.4, 292.7 and 294.9 uA up in an operating point of the pump alone, against 283.3, 282.2 and 280.4 uA now), because the down source and its replica now run with less drain voltage and the servo matches the up current to them. The model bench's pump figures and the bandwidth rows that use them were read on the earlier design.

### Run time

The pump bench's 7-cycle run was timed on the design before and after this change at the same time on the same machine, with the deck that `signoff sim signoff/pll16g.toml pump --corner C --samples 0` writes and each netlist in turn. At slow both took 10 held runs, in 73.0 and 80.2 s of processor time (+9.9%). At tt the earlier design took 8 runs in 52.8 s and this one 9 runs in 68.8 s (+30%), about 7.5 against 8.5 s a run. The extra run is a repeat at 0.555 V. The bench places the first run there 5 ps below the balance point at 1.15 V, which now lies only 2.9 ps below it at tt (3.9 ps at slow and 2.2 ps at fast), so the start level misses by more than 2 mV and the run is repeated. With down_base held by a fixed source the runs took about 7% less, so most of the cost of each run is the servo of down_base. The 48-cycle runs, which were not timed side by side, took 246 s at slow and at tt against 225 and 222 s before.

## Status

With the down levels and edge taken from one replica, both slope rows are met at every corner at the 48-cycle hold (0.923, 0.956 and 1.009 at the low end and 1.005, 0.980 and 0.915 at the high end at slow, tt and fast), and so are the duty rows. Before it, the low ratio was 0.879, 0.852 and 0.798. At fast the 48-cycle figure of the earlier design read about 0.035 above its 96-cycle one, and the slow figure about 0.01, so the low end at slow (0.023 of margin) and the high end at fast (0.015) are the ones to watch. The down source at slow and 0.555 V now runs 28 mV below its saturation voltage, at a cost of 1.1% of its static current there.

The bandwidth rows take the model bench's slopes. They were read into an output held through 10 ohm, which gave 1.07 and 0.94 of the gain at vpreset at slow. The model bench now reads the points near the null into the loop filter with its zero node held, which gave 0.84 and 0.90 at slow and 0.76 and 0.92 at fast on the design before the replica rail (see the note on the model bench's held output), close to this bench's held figures of that design. The model bench has not been run on the replica rail.

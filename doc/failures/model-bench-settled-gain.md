# Model bench gain read before the pump settled

## What was seen

The model bench read its four points near the null into loop_filter (parts 2, 4 and 5 of the detector stage) after 20 ns of settling and 36 ns a point, while the pump's sense node and servos follow out's mean over about 100 ns (design review, row 26). With the 250 kohm, 79 fF sense branch of commit d41e513, copies of the parts at slow that settle 200 ns and hold each point 150 ns, on the schematic, give slopes of 340.6, 315.2 and 329.5 µA at vpreset, 0.555 and 1.745 V. The bench on the same commit gave 385.4, 313.8 and 293.0 µA, 13% high at vpreset and 11% low at 1.745 V.

## Cause

Three things in the parts moved the reading.

- The pump starts from its operating point with no pulses, and at the settling shift out's mean stands 40 to 55 mV from the held voltage. The sense node sees out through 272 kohm and, with the amplifier inputs on it, follows with about 45 ns at slow, not the 24 ns of the drawn branch. The charge a cycle still crept by 0.3 fC at 200 ns.
- Each 10 ps step moves out's mean by about 19 mV, and until the sense node follows, the pump's charge depends on out less the sense node, by about 57 fC/V at 1.745 V. The remainders of the earlier steps add up, so the first point carries less of them than the last.
- A source fed 0.75 times out's mean less the sense node into the zero node. It pushed out's mean about twice as far from the voltage as R1 times the mean current (at vpreset -52 mV against -29 mV at the first point), which no loop does. A series ammeter with 1 ohm at out also formed a stiff loop that stopped a copy of the part without the source at 147 ns at slow with a time step too small.

## Fix

The source is gone and the pump drives the filter input directly. The charge of a point is the zero node's current plus the change of the charge stored on C1, on C2 with the out wire and on C3 with the tuning load. Each part settles 120 ns at 45 ps below the centre and takes six 10 ps steps of 36 ns, of which the last four are read, so every read point has two or more steps behind it. The parts cost about 336 ns of simulation in place of 164 ns.

| Part at slow | Copy, 200 ns and 150 ns a point (µA) | Bench (µA) | Difference |
|---|---|---|---|
| vpreset | 340.6 | 346.7 | +1.8% |
| 0.555 V | 315.2 | 323.8 | +2.7% |
| 1.745 V | 329.5 | 321.3 | -2.5% |

Both columns use the bench's own fit through the points within 20 ps of the null (three points at 0.555 V). The bench column is bench model on commit 861063d, `MODEL_JOBS=3 signoff sim signoff/pll16g.toml model --corner slow -j 3`, schematic. Reads tried on the way were further off: 200 ns of settling and four steps gave +3.6, +0.4 and -3.8% (four-point fits), 60 ns of settling with the two lead steps +2.2% and -3.2% at vpreset and 1.745 V, and a sweep up and back down with 24 ns a point +7.8, -0.5 and -10%.

## Figures

Each row is bench model on commit 861063d, `MODEL_JOBS=3 signoff sim signoff/pll16g.toml model --corner C -j 3`, schematic blocks and the loop model.

| Corner | Slopes at 0.555 V, vpreset, 1.745 V (µA) | bandwidth_min_mhz | bandwidth_max_mhz | peaking_db |
|---|---|---|---|---|
| slow | 323.8, 346.7, 321.3 | 3.588 | 3.963 | 1.234 |
| tt | 383.1, 397.2, 377.3 | 3.976 | 4.521 | 1.327 |
| fast | 461.8, 468.8, 452.7 | 4.512 | 5.020 | 1.419 |

The loop bench at slow on the same commit (`MODEL_JOBS=3 LOOP_JOBS=3 signoff sim signoff/pll16g.toml loop --corner slow -j 3`) gave model_agreement 11.69%, against 17.57% in the fresh-clone run of commit 7fc2332 with the old sense branch and the old read. The model's step still peaks later than the transistor loop's (232 ns against 208 ns) and higher (43.8 ps against 39.3 ps). The settled parts cost about 2.5 times their old processor time (see the note on the model bench's run time).

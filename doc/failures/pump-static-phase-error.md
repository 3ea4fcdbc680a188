# Pump static phase error at slow

Attempt 1. The first pump steered 300 uA HV current sources with switches whose gates were driven from 1.2 V logic through 0.6 pF MIM capacitors and biased from vcca dividers through 200 kohm, with a one-third replica and a servo amplifier matching up to down. It gave 54.2 ps at slow (20 mismatch samples, mean + 3 sigma, samples 18.5 to 47.5 ps) against the 25 ps limit. The up pair was driven through a NOR on up_n and the down pair through a NOR on dn, so the two pairs switched on different gate edges and their current pulses came out about 30 ps apart in width. The testbench also overstated the error about two times, because it divided the net charge at aligned edges by Iup, while at slow the charge moves 2 to 3.5 times faster than that with phase (the coupled gates never finish their swing inside a 220 ps pulse).

Attempt 2. Every switch gate now has the same three-inverter chain, the up pair fed from up and up_n and the down pair from dn_n and dn, so both pairs cross where one rising and one falling chain meet. The amplifier loads were widened, which keeps the servo in range up to 2.0 V and brings the preset offset from 21 mV to 3 mV at slow. The testbench now finds the fb delay that nulls the net charge by a secant search and starts the PFD in its reset state. Nominal slow offsets are -11.7, -7.1 and -5.5 ps at 0.555, 1.15 and 1.745 V, and 20 samples give 29.9 ps, mean + 3 sigma, with samples from 5.6 to 20.8 ps (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 4 --out build/signoff/pll16g.sim.pump_mc`). About -6.5 ps of the nominal offset and a random spread of about 7 ps rms come from the PFD itself (its flops start the up pulse about 10 ps before the dn pulse, and its thin-oxide devices dominate the mismatch), while the pump alone adds about 2.5 ps rms, so the row cannot pass until the PFD is changed.

Attempt 3. The PFD devices that read slow edges inside the reset loop were widened, because the cross ties and the reset NOR turned out to add almost nothing to the spread. The arm pull-downs, hold devices, sense and drive inverters and pass gates are two to four times wider, the NOR pull-ups went from 1.6 to 2.4 um to keep the overlap, and the arm precharge and NOR pull-downs went to 1 um to keep the blind time (see pfd-timing-mismatch.md). The -6.5 ps offset of the PFD is not inside it. With ref and fb driven alike it gives -0.3 ps, and the rest follows the slower fb edge (50 ps through 1 kohm against 30 ps through 50 ohm), which a pair of skewed input inverters did not remove. Nominal slow offsets are now -12.2, -6.4 and -4.3 ps at 0.555, 1.15 and 1.745 V, and 20 samples give 26.6 ps, mean + 3 sigma, with samples from 6.4 to 19.9 ps and a sigma of 4.59 ps (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 3 --out build/signoff/pll16g.sim.pump_mc3`). The sample offsets moved only 0.4 to 3 ps from attempt 2, so the row will not pass until the offset from up and down current mismatch, which grows with the overlap, is smaller or the fb edge is as sharp as the ref edge.

The three attempts were measured with fb driven through 1 kOhm, an edge that the review of the first loop measured at 41 ps from 10 to 90% (attempt 3 quotes about 50 ps for it). The same review (design review, row 14) showed that in the synthesizer the converter's output inverter drives the detector, the wire and the logic clock pin with 107 ps (10 to 90%) at slow, and the detector's fb input switches above vdd/2. With that edge the balance point at slow moves from -5.8 to -33.1 ps and the settling run locks at -43.2 ps, so by the review's estimate the figure on the product would be near 50 ps. The converter's output stage must be sized for its load, or ref and fb must pass through identical input buffers, and the pump bench must drive fb through the real converter.

Bench repair, not a design attempt. The pump bench now drives fb through the converter with its real load and reads every figure from the settled state (see the note on the pump bench reading before settling), and the switch gates are set at DC (see the note on the pump switch gates). Nominal slow offsets are -18.2, 3.6 and -6.0 ps at 0.555, 1.15 and 1.745 V. Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 2 --out build/work/pump/mc_slow`), 19 give 12.7 to 36.6 ps with a mean of 23.6 ps and a sigma of 8.3 ps, so mean + 3 sigma is 48.5 ps against 25 ps. In the twentieth the balance point at 0.555 V lay outside its sweep, which has since been widened. The largest offset sits at 0.555 V in 15 of the 19 samples, where the down switch has about 0.28 V across it.

Bench step, not a design attempt. The figures of the bench repair above came from 20 ps steps, which left up to 2 ps of numerical error in each offset (see the note on the pump bench run time). With the step capped at 5 ps the nominal slow offsets are -18.6, 3.1 and -1.2 ps at 0.555, 1.15 and 1.745 V. The 20-sample run has not been repeated with the capped step.

Attempt 4. The restore switches on the down gates (see the note on the pump down charge at short pulses) left a short down pulse with 2% less charge at slow, and the nominal slow offsets went to -22.8, -6.1 and -10.2 ps at 0.555, 1.15 and 1.745 V. All three sat below zero, while their spread had fallen from 21.7 to 16.7 ps. The up pads went from 96 to 121 fF, which takes a little charge from every short up pulse. The nominal slow offsets are now -10.1, 8.7 and -0.9 ps (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 --out build/sim/pump_slow`), with charge slopes of 0.79, 0.94 and 0.72 times 300 uA, `gain_a` of 283 uA and a reference spur of -87.0 dBc. A 150 fF pad gave 2.7, 24.0 and 9.2 ps. Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 2 --out build/sim/pump_mc`), the largest offsets run from 9.4 to 47.3 ps with a mean of 19.6 ps and a sigma of 9.65 ps, so mean + 3 sigma is 48.5 ps against 25 ps (50.0 ps before, mean 24.6 and sigma 8.5 ps). The nominal offset halved, but mismatch still moves the three offsets of a sample together, and the worst sample (47.3 ps) lies 34 to 47 ps below zero at every tuning voltage, 33 to 43 ps below its nominal figures. The duty rows with both changes are in the table.

| Row | slow | tt | fast |
|---|---|---|---|
| up 10% | 0.938 | 0.975 | 0.975 |
| up 50% | 1.002 | 1.005 | 1.007 |
| up 90% | 0.974 | 0.953 | 0.942 |
| down 10% | 0.968 | 1.048 | 1.032 |
| down 50% | 0.995 | 0.998 | 0.997 |
| down 90% | 0.985 | 0.990 | 0.993 |

Attempt 5. The review of the loop with pll_ctrl and the model (design review, row 18) traced most of the spread to the up-gate dividers. The kit's rhigh has a sheet mismatch of 5 %·um, so the 0.5 um wide dividers that set each up switch gate's on level had 2.5 to 3.3% sigma, and an 8% cut of the idle gate's upper resistor moved the slow offsets by -22.0, -19.2 and -15.5 ps. Every gate, rail and replica divider of the pump now keeps its resistance with about 20 times the area (2.25 um wide for the up gates, the down rail and the two replicas, 1 um for the down gates), which takes the up on level's sigma from 2.4% to 0.5%. The resistors' own capacitance moved the nominal slow offsets by +2 to +3.6 ps. With the restore switches of the oxide fix (see the note on the pump restore switch oxide), the pads stay at 121 fF up and 74 fF down, and the nominal slow offsets are 8.0, -9.0 and 0.3 ps at 1.15, 0.555 and 1.745 V. Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 2`), the largest offsets run from 8.5 to 24.5 ps with a mean of 16.0 ps and a sigma of 4.72 ps, so mean + 3 sigma is 30.2 ps against 25 ps (44.7 ps before, mean 18.4 and sigma 8.78). The mean of a sample's three offsets now has a sigma of 8.8 ps, against about 13 ps before.

Two causes remain. In every sample the offset at 0.555 V lies 13.2 to 20.8 ps below the one at 1.15 V, because the down side's short pulses lose charge near the end of its compliance (see the note on the pump charge slope), so even a perfectly centred pump keeps about 8 ps at slow. Of the common shift, runs of six samples at slow with mismatch in one device family only (on this design with a faster restore inverter and 116 and 60 fF pads) moved the offset at 1.15 V by about 5.6 ps rms for the thin-oxide devices, 2.6 ps for the thick-oxide devices and 2.6 ps for the resistors and capacitors. Six more samples with the pump's own thin-oxide devices left without mismatch also gave 5.6 ps rms, so that share comes from the detector and the converter rather than from the pump's drivers. The row needs the detector's input stages sized for matching, and a pump whose balance point moves less over the tuning range.

Attempt 6. The down-gate restore switches are now thick oxide with 63 fF down pads, and each pump driver takes its detector pin through 1.5 kohm into a 3.6u/1.8u first stage (see the note on the pump restore switch oxide). The nominal slow offsets are 9.6, -7.9 and 2.0 ps at 1.15, 0.555 and 1.745 V. Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 3`), the largest offsets run from 9.1 to 22.0 ps with a mean of 14.2 ps and a sigma of 3.67 ps, so mean + 3 sigma is 25.2 ps against 25 ps (30.2 ps before, mean 16.0 and sigma 4.72). Across the samples the offset at 1.15 V averages +9.2 ps and the one at 0.555 V -8.3 ps, so the pump is centred, and the 17.5 ps between the two, from the charge slope at the low end (see the note on the pump charge slope), sets the floor of the largest offset.

The sweep that gives these offsets moves fb 10 ps later every cycle, and the pump's charge lags the phase through its 20 ns sense filter. Runs held at one phase for ten cycles at slow put the nominal balance points at about -1, -5 and -4 ps at 1.15, 0.555 and 1.745 V (the mean of the crossings reached upwards and downwards), where the sweep gives 9.6, -7.9 and 2.0 ps. At fast the held balance point at 1.15 V lies near 13 ps against the sweep's 21.4 ps. The row's figures therefore carry the lag of the sweep as well as the pump's own offset (see the note on the pump charge slope).

Bench repair, not a design attempt. The pump bench now holds fb at each phase and reads the balance point between two held runs of opposite charge (see the note on the pump bench sweep lag), on the design of attempt 6. The nominal slow balance points are -0.67, -5.69 and -2.87 ps at 1.15, 0.555 and 1.745 V. Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 3`), the largest offsets run from 3.4 to 15.1 ps with a mean of 8.53 ps and a sigma of 3.40 ps, so mean + 3 sigma is 18.7 ps against 25 ps, and the row is met. Across the samples the offsets average -0.73, -5.83 and -2.66 ps at 1.15, 0.555 and 1.745 V. The largest offset lies at 0.555 V in 13 samples and at 1.15 V in the other 7. The offsets at 1.15 and 0.555 V now lie about 5 ps apart on average, where the sweep put them 17.5 ps apart. Holding 48 cycles in place of 7 moves the nominal balance points by +1.07, +1.04 and +0.64 ps, so the figure of the short holds is the larger one.

Attempt 7. The down gates now take their on level, off level and edge from a replica of the down switch (see the note on the pump charge slope), with 3u/1.5u restore inverters and an 18u/9u last driver stage on the down gates. With 58 fF down pads the nominal slow balance points were -3.92, -7.50 and -6.85 ps at 1.15, 0.555 and 1.745 V (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 -j 1`, 7-cycle holds), all below zero, and 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 3`) gave largest offsets from 1.97 to 18.52 ps with a mean of 8.66 ps and a sigma of 5.26 ps, so mean + 3 sigma was 24.4 ps. A 50 fF down pad gives a short down pulse more charge and puts the nominal balance points at 0.62, -3.26 and -2.41 ps. Of 20 samples on that design (the same command), the largest offsets run from 2.38 to 16.96 ps with a mean of 8.19 ps and a sigma of 4.21 ps, so mean + 3 sigma is 20.8 ps against 25 ps (18.7 ps before, mean 8.53 and sigma 3.40). Across the samples the offsets average 2.19, -1.64 and -0.59 ps at 1.15, 0.555 and 1.745 V, and the largest lies at 1.15 V in 11 samples, at 0.555 V in 7 and at 1.745 V in 2. The balance points at 1.15 and 0.555 V now lie about 4 ps apart, against 5 ps before.

Attempt 8. The pump is now disabled by steering, with an and-or-invert first stage in each driver, and the up pads went from 121 to 111 fF to hold the 10% up duty ratio at slow above 0.9 (see the note on the pump enable charge). The smaller pad gives every short up pulse more charge, so the nominal slow balance points moved from -3.08, 0.55 and -2.60 ps to -7.61, -4.16 and -6.14 ps at 0.555, 1.15 and 1.745 V (`signoff sim signoff/pll16g.toml pump --corner slow --samples 0 -j 1`, commit aa742a0). Of 20 samples (`signoff sim signoff/pll16g.toml pump --corner slow --samples 20 -j 2`, commit aa742a0), the largest offsets run from 1.67 to 18.59 ps with a mean of 9.40 ps and a sigma of 5.19 ps, so mean + 3 sigma is 24.99 ps against 25 ps (20.8 ps on commit 262b4ed). Across the samples the offsets average -6.98, -3.50 and -5.32 ps, all below zero, and the largest lies at 0.555 V in 14 samples and at 1.15 V in 6. The row is met with no margin. A down pad about 3 fF smaller would move the balance points up by about 1.5 ps, at the cost of about 0.01 on the 10% down ratio at fast (1.080 now).

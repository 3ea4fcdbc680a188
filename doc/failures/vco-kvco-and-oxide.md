# VCO Kvco window and varactor oxide stress

Attempt 1 tuned the tank with four staggered slices of thin-oxide sg13_lv_nmos rfmode=1 varactors, AC coupled to the tank with their channel at vtune and their gates biased at ladder taps of 0.97, 1.28, 1.58 and 2.21 V. It met the tuning range and the band overlap at every corner, but Kvco at 16.0 GHz over 0.555 to 1.745 V fell to 122 MHz/V at tt 27 C, 116 at tt -40 and 125 C, 112 to 121 at slow and 73 to 84 at fast, against the 128 MHz/V minimum, and reached 196 at slow -40 C against the 192 maximum. The top slice could not be centred above about 1.5 V, because body effect raised its threshold and its tap could not rise above vcca less the mirror headroom, so the top interval collapsed. At fast and -40 C the gate-to-channel voltage of the varactors reached +2.26 and -1.77 V, far beyond the rating of the 1.2 V oxide. One corner at both temperatures took 16 to 19 minutes.

Attempt 2 moved the varactors to thick-oxide sg13_hv_nmos rfmode=1 devices (3.3 V oxide) in eleven slices spaced about 0.18 V apart. Slices 1 to 6 have their channel on vtune, and slices 7 to 11 on vtune shifted down by one NMOS source follower, so every tap stays below 1.9 V. The ladder stands on a diode-connected hv NMOS, so a tap follows the varactor threshold over corner and temperature. With the ideal 100 uA bias of the first bench, `signoff sim signoff/pll16g.toml vco --corner tt` gave Kvco of 158 to 176 MHz/V at -40 C and 124 to 168 MHz/V at 125 C, and scratch runs outside signoff gave 139 to 195 at fast -40 C and, after a small change of the slice widths, 59 to 176 at fast 125 C. The taps were the ideal bias current times rppd, so they fell 10% with the resistor corner and about 5% at 125 C, which, added to the follower's own drift, pushed the upper slices below the top of the window. Hv PMOS varactors were tried first and dropped, because their Q at 16 GHz is 2 to 4 and the NQS rf model stopped the slow -40 C transient in its first step. Spacing the slices 0.35 V apart left a Kvco ripple of about 30%.

Attempt 3 feeds the core's ibias from the real bias cell in the bench, so the taps become the bandgap voltage times an rppd ratio. It also adds a sixth tap 0.205 V above the fifth with a twelfth slice on the follower, which holds Kvco at the top of the window when the upper slices move down at fast and 125 C. `signoff sim signoff/pll16g.toml vco --corner fast -j 2` gave Kvco of 160.8 to 193.8 MHz/V at -40 C and 159.0 to 190.7 MHz/V at 125 C, and the same run at slow gave 138.6 to 169.7 and 133.4 to 173.4 MHz/V. The extra slice lowered every band, so fmax at slow 125 C fell to 16.347 GHz, 3 MHz short of the row.

Attempt 4 trims the fixed tank capacitor from 106 to 102 fF, which raises every band by about 1%, and narrows slices 3, 4 and 12 by 5 to 12% to bring the fast corner below 192 MHz/V. `signoff sim signoff/pll16g.toml vco --corner fast,slow -j 2` then met every row except Kvco at fast -40 C, which reached 192.8 MHz/V in the top interval, and the tt run met every row with Kvco of 143.2 to 187.6 MHz/V. Kvco ran from 161.7 to 192.8 and 159.8 to 184.0 MHz/V at fast -40 and 125 C, and from 136.6 to 178.1 and 134.3 to 173.7 MHz/V at slow. fmin was at most 15.50 GHz and fmax at least 16.55 GHz. Some intervals rose by up to 10 MHz/V from attempt 3 although their slices were narrowed, while the lock code moved by two, so each Kvco figure carries a few percent of band-to-band or settling error from the short 0.3 ns settle. Every varactor stays below 2.6 V gate to channel against the 3.3 V rating. The bank switches (thin oxide) see up to 1.32 V gate to node at fast -40 C with the bits on, because the swing pulls their nodes about 60 mV below ground. If you change the bias cell's output current or its temperature coefficient, you should run the VCO bench again at 125 C, where the top of the Kvco window has the least margin.

Attempt 5, the third on the vco_kvco_high row, narrows every varactor slice by 2%, to the 10 nm grid. The top interval, which set the largest Kvco at every corner, and the smallest interval both scale with the varactors' share of the tank, and the margins were 0.4% over at the top (192.8 MHz/V at fast -40 C) and 4.9% under at the bottom (134.3 MHz/V at slow 125 C), so a uniform cut splits them. Narrowing only slice 12, from 1.75 to 1.6 um, lowered the top interval at fast -40 C by 1 MHz/V and left the 0.895 to 1.065 V interval at 190.6 MHz/V, so it was not kept. `signoff sim signoff/pll16g.toml vco vco_kvco --corner tt,slow,fast -j 2` on the schematic then met every row at every corner and both temperatures: Kvco from 131.1 (slow, 125 C) to 189.2 MHz/V (fast, -40 C), fmin at most 15.51 GHz (fast, -40 C), fmax at least 16.56 GHz (slow, 125 C) and a band overlap of at least 134.5 MHz (slow, 125 C). The bands rose by about 10 MHz at 1.15 V.

The range bench drove the bank bits at 1.2 V at every corner, while the logic drives them at vdd, 1.26 V at fast. It now drives them at vdd and reads the largest gate-to-node and gate-to-ground voltage of every bank switch and pull over each of its runs (row vco_bank_oxide, at most 1.32 V). `signoff sim signoff/pll16g.toml vco --corner fast -j 2` gives 1.340 V at -40 C and 1.330 V at 125 C, so the row is not met. With the bits on, the gate sits at vdd and the swing pulls the switched nodes about 80 mV below ground on every cycle, so this is a steady stress and not a single edge. The range figures at fast -40 C moved by less than 1 MHz at the band edges (fmin 15.501 GHz, fmax 18.203 GHz) and the overlap from 187.10 to 186.44 MHz. At tt the row gives 1.284 and 1.269 V at -40 and 125 C, and at slow 1.220 and 1.211 V, and fmax at 125 C stays at 16.549 GHz with an overlap of 137.2 MHz. The bank gates now take a lower on level from a rail inside the core, as the note on the VCO bank gate oxide describes, and the row is met at every corner.

Since commit 8b9e0b0 the Kvco bench drives the bank bits through sg13g2_buf_2 on vdd, the logic's buffer, where it drove them from vdd through 1 kOhm. On the schematic, `signoff sim signoff/pll16g.toml vco_kvco --corner fast -j 1 --out build/docs-kvco-fast` and the same at slow and tt gave Kvco of 156.4 to 188.6 MHz/V at fast -40 C, 157.1 to 183.6 at fast 125 C, 133.7 to 172.1 at slow -40 C, 130.3 to 172.9 at slow 125 C, 144.3 to 187.5 at tt -40 C and 141.1 to 177.9 at tt 125 C, against 159.9 to 189.6, 157.6 to 183.7, 133.7 to 172.0, 130.1 to 170.6, 145.3 to 187.6 and 140.7 to 178.2 MHz/V in the same runs on commit d41e513. vco_kvco_low (130.3 MHz/V) and vco_kvco_high (188.6 MHz/V) stay met, the lock codes stayed the same and no point moved by more than 0.7 MHz. The buffers add 20 devices at nearly the same time points (8208 against 8203 at tt and 125 C). The three corners took 224.1, 199.4 and 256.0 s of processor time against 224.0, 180.1 and 190.3 s, on a machine whose other simulations move a run by 10 to 25%, and six alternate ngspice runs of one 1 ns point of the tt, 125 C deck took 6.1 to 7.3 s with the buffers against 5.5 to 6.4 s without, so the buffers cost about 12% a run.

Since commit 1bf96e7 the range bench drives the bank bits through the same buffers. On the schematic, `signoff sim signoff/pll16g.toml vco --corner slow -j 1 --out build/range-slow` and the same at tt and fast, each run beside the same run on commit d41e513, took the same transients (24 to 32 a run) and moved fmin and fmax by at most 0.6 MHz. The band overlaps came to 153.5 and 133.9 MHz at slow -40 and 125 C, 159.0 and 145.1 at tt and 182.9 and 173.0 at fast, against 153.4, 134.0, 159.0, 145.4, 182.9 and 173.5 MHz. vco_bank_oxide gave 1.258 and 1.182 V at slow, 1.269 and 1.220 V at tt and 1.276 and 1.280 V at fast, within 0.4 mV of the earlier runs, and the pins read 5 to 7 mV less against ground. vco_low_edge (15.512 GHz at fast -40 C), vco_high_edge (16.559 GHz at slow 125 C), vco_band_overlap (133.9 MHz) and vco_bank_oxide (1.280 V) stay met. The deck's rusage line, which this ngspice build prints as elapsed time, gave 331.5, 167.4, 360.5, 156.3, 450.5 and 314.8 s in the order above against 307.0, 155.8, 332.5, 137.5, 407.2 and 299.4 s, 1781 s against 1639 s (9% more). The user and system time of the tt and fast runs, read from the kernel, was 340.7, 155.9, 410.4 and 288.9 s against 312.6, 137.2, 369.9 and 267.0 s. Every run shared the machine with other simulations, which made them 2 to 3 times as long as in the note on the VCO bench run time.

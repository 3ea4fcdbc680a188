# VCO Kvco window and varactor oxide stress

Attempt 1 tuned the tank with four staggered slices of thin-oxide sg13_lv_nmos rfmode=1 varactors, AC coupled to the tank with their channel at vtune and their gates biased at ladder taps of 0.97, 1.28, 1.58 and 2.21 V. It met the tuning range and the band overlap at every corner, but Kvco at 16.0 GHz over 0.555 to 1.745 V fell to 122 MHz/V at tt 27 C, 116 at tt -40 and 125 C, 112 to 121 at slow and 73 to 84 at fast, against the 128 MHz/V minimum, and reached 196 at slow -40 C against the 192 maximum. The top slice could not be centred above about 1.5 V, because body effect raised its threshold and its tap could not rise above vcca less the mirror headroom, so the top interval collapsed. At fast and -40 C the gate-to-channel voltage of the varactors reached +2.26 and -1.77 V, far beyond the rating of the 1.2 V oxide. One corner at both temperatures took 16 to 19 minutes.

Attempt 2 moved the varactors to thick-oxide sg13_hv_nmos rfmode=1 devices (3.3 V oxide) in eleven slices spaced about 0.18 V apart. Slices 1 to 6 have their channel on vtune, and slices 7 to 11 on vtune shifted down by one NMOS source follower, so every tap stays below 1.9 V. The ladder stands on a diode-connected hv NMOS, so a tap follows the varactor threshold over corner and temperature. With the ideal 100 uA bias of the first bench, `signoff sim signoff/pll16g.toml vco --corner tt` gave Kvco of 158 to 176 MHz/V at -40 C and 124 to 168 MHz/V at 125 C, and runs in /work/runs/vco2 gave 139 to 195 at fast -40 C and 59 to 176 at fast 125 C. The taps were the ideal bias current times rppd, so they fell 10% with the resistor corner and about 5% at 125 C, which, added to the follower's own drift, pushed the upper slices below the top of the window. Hv PMOS varactors were tried first and dropped, because their Q at 16 GHz is 2 to 4 and the NQS rf model stopped the slow -40 C transient in its first step. Spacing the slices 0.35 V apart left a Kvco ripple of about 30%.

Attempt 3 feeds the core's ibias from the real bias cell in the bench, so the taps become the bandgap voltage times an rppd ratio. It also adds a sixth tap 0.205 V above the fifth with a twelfth slice on the follower, which holds Kvco at the top of the window when the upper slices move down at fast and 125 C. Every varactor stays below 2.5 V gate to channel, against the 3.3 V rating. The bank switches (thin oxide) see up to 1.32 V gate to node at fast -40 C with the bits on, because the swing pulls their nodes about 60 mV below ground. If you change the bias cell's output current or its temperature coefficient, you should run the VCO bench again at 125 C, where the top of the Kvco window has the least margin.

* Output buffer

.subckt buffer in_p in_n out_p out_n ibias vcca gnd

* Couple the tank in
* The small coupling cap forms a divider with the base, so the tank sees about 11 fF per side.
xcouple_p in_p base_p cap_cmim w=3.6u l=3.6u        $ 20 fF, base still swings about 0.2 V per side
xcouple_n in_n base_n cap_cmim w=3.6u l=3.6u
xbase_p   base_p base_bias gnd rppd w=0.5u l=10u    $ 5.2 kOhm, keeps the tank unloaded at 16 GHz
xbase_n   base_n base_bias gnd rppd w=0.5u l=10u

* Bias the bases
xdivider_top    vcca base_bias gnd rppd w=0.5u l=6.5u  $ about 0.68 vcca, keeps the tail Vce above 0.4 V
xdivider_bottom base_bias gnd gnd rppd w=0.5u l=14u
xbias_decouple  base_bias gnd cap_cmim w=10u l=10u

* Switch the tail
xpair_p out_n base_p tail gnd npn13G2 Nx=2            $ 2.6 mA per Nx when fully switched, near peak fT
xpair_n out_p base_n tail gnd npn13G2 Nx=2
xload_p vcca out_n gnd rppd w=4u l=1.5u               $ 115 Ohm, 0.6 V swing per side, pole near 11 GHz
xload_n vcca out_p gnd rppd w=4u l=1.5u

* Mirror the tail current
* The tail degeneration is trimmed for 5.3 mA, 53 times ibias, because the two current densities differ by 7 times and add about 70 mV of Vbe.
xreference   ibias ibias reference_emitter gnd npn13G2 Nx=1
xreference_r reference_emitter gnd gnd rppd w=1u l=16u   $ 4.2 kOhm, 0.4 V of degeneration keeps the ratio stiff over temperature
xtail        tail ibias tail_emitter gnd npn13G2 Nx=8
xtail_r      tail_emitter gnd gnd rppd w=5.5u l=1u       $ 60 Ohm

* Wire estimates
cwire_out_p out_p gnd 5f
cwire_out_n out_n gnd 5f
cwire_base_p base_p gnd 2f
cwire_base_n base_n gnd 2f
cwire_tail tail gnd 5f
.ends buffer

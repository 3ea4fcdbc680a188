* CML divide-by-two

.subckt cml_div2 in_p in_n out_p out_n ibias vcca gnd params: scale=1

* Take the reference current
Xreference ibias ibias reference_emitter gnd npn13G2 Nx=1
Xreference_degeneration reference_emitter gnd gnd rppd w=1u l=1.68u    $ 500 ohm, 50 mV at 100 uA
Xreference_decouple ibias gnd cap_cmim w=10u l=10u                     $ 150 fF, quiets the mirror line against tail ripple

* Bias the clock bases
* The diode and the drop set the clock bases level with the data pair emitters. This keeps
* the clock pair out of deep saturation and leaves the tails 0.44 V at 2.375 V and -40 C.
Xclock_diode vcca vcca clock_diode_emitter gnd npn13G2 Nx=1
Xclock_drop clock_diode_emitter clock_bias gnd rppd w=1u l=3u          $ 840 ohm, 84 mV at 100 uA
Xclock_sink clock_bias ibias clock_sink_emitter gnd npn13G2 Nx=1
Xclock_sink_degeneration clock_sink_emitter gnd gnd rppd w=1u l=1.68u
Xclock_bias_decouple clock_bias gnd cap_cmim w=10u l=10u

* Couple the clock in
Xcouple_p in_p clock_p cap_cmim w=4u l=4u                  $ 24 fF, with the base it halves the tank swing and loads the tank by 10 fF
Xcouple_n in_n clock_n cap_cmim w=4u l=4u
Xclock_bias_p clock_bias clock_p gnd rppd w=0.5u l=15.4u   $ 8 kohm, corner near 500 MHz
Xclock_bias_n clock_bias clock_n gnd rppd w=0.5u l=15.4u
Cwire_clock_p clock_p gnd 2f
Cwire_clock_n clock_n gnd 2f

* Master latch, transparent with in_p high
Xmaster_load_p vcca master_p gnd rppd w={2u*scale} l=0.9u  $ 150 ohm at scale 1, 0.3 V swing
Xmaster_load_n vcca master_n gnd rppd w={2u*scale} l=0.9u
Xmaster_data_p master_n out_n master_track gnd npn13G2 Nx=1    $ Nx=1 runs near peak fT at 2 mA
Xmaster_data_n master_p out_p master_track gnd npn13G2 Nx=1
Xmaster_hold_p master_n master_p master_hold gnd npn13G2 Nx=1
Xmaster_hold_n master_p master_n master_hold gnd npn13G2 Nx=1
Xmaster_clock_track master_track clock_p master_tail gnd npn13G2 Nx=1
Xmaster_clock_hold master_hold clock_n master_tail gnd npn13G2 Nx=1
Cwire_master_p master_p gnd 3f
Cwire_master_n master_n gnd 3f

* Slave latch, transparent with in_n high
Xslave_load_p vcca out_p gnd rppd w={2u*scale} l=0.9u
Xslave_load_n vcca out_n gnd rppd w={2u*scale} l=0.9u
Xslave_data_p out_n master_p slave_track gnd npn13G2 Nx=1
Xslave_data_n out_p master_n slave_track gnd npn13G2 Nx=1
Xslave_hold_p out_n out_p slave_hold gnd npn13G2 Nx=1
Xslave_hold_n out_p out_n slave_hold gnd npn13G2 Nx=1
Xslave_clock_track slave_track clock_n slave_tail gnd npn13G2 Nx=1
Xslave_clock_hold slave_hold clock_p slave_tail gnd npn13G2 Nx=1
Cwire_out_p out_p gnd 3f
Cwire_out_n out_n gnd 3f

* Mirror the tails
* Two devices of Nx=10*scale give each tail 20 times the reference, 2 mA at scale 1.
Xmaster_tail_a master_tail ibias master_tail_a_emitter gnd npn13G2 Nx={10*scale}
Xmaster_tail_b master_tail ibias master_tail_b_emitter gnd npn13G2 Nx={10*scale}
Xmaster_degeneration_a master_tail_a_emitter gnd gnd rppd w={10u*scale} l=1.68u    $ 50 ohm at scale 1, same 50 mV as the reference
Xmaster_degeneration_b master_tail_b_emitter gnd gnd rppd w={10u*scale} l=1.68u
Xslave_tail_a slave_tail ibias slave_tail_a_emitter gnd npn13G2 Nx={10*scale}
Xslave_tail_b slave_tail ibias slave_tail_b_emitter gnd npn13G2 Nx={10*scale}
Xslave_degeneration_a slave_tail_a_emitter gnd gnd rppd w={10u*scale} l=1.68u
Xslave_degeneration_b slave_tail_b_emitter gnd gnd rppd w={10u*scale} l=1.68u

.ends cml_div2

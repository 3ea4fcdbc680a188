* CML divide-by-eight

.subckt cml_div8 in_p in_n out_p out_n ibias vcca gnd

* Define one toggle stage
.subckt cml_div8_stage in_p in_n out_p out_n mirror clock_bias vcca gnd params: ratio=4 load=2.66u

* Couple the clock in
Xcouple_p in_p clock_p cap_cmim w=6u l=6u                  $ 54 fF, passes most of a 0.3 V CML swing
Xcouple_n in_n clock_n cap_cmim w=6u l=6u
Xclock_bias_p clock_bias clock_p gnd rppd w=0.5u l=31u     $ 16 kohm, corner near 150 MHz
Xclock_bias_n clock_bias clock_n gnd rppd w=0.5u l=31u
Cwire_clock_p clock_p gnd 2f
Cwire_clock_n clock_n gnd 2f

* Master latch, transparent with in_p high
Xmaster_load_p vcca master_p gnd rppd w=1u l={load}        $ 0.3 V swing at the tail current
Xmaster_load_n vcca master_n gnd rppd w=1u l={load}
Xmaster_data_p master_n out_n master_track gnd npn13G2 Nx=1
Xmaster_data_n master_p out_p master_track gnd npn13G2 Nx=1
Xmaster_hold_p master_n master_p master_hold gnd npn13G2 Nx=1
Xmaster_hold_n master_p master_n master_hold gnd npn13G2 Nx=1
Xmaster_clock_track master_track clock_p master_tail gnd npn13G2 Nx=1
Xmaster_clock_hold master_hold clock_n master_tail gnd npn13G2 Nx=1
Cwire_master_p master_p gnd 2f
Cwire_master_n master_n gnd 2f

* Slave latch, transparent with in_n high
Xslave_load_p vcca out_p gnd rppd w=1u l={load}
Xslave_load_n vcca out_n gnd rppd w=1u l={load}
Xslave_data_p out_n master_p slave_track gnd npn13G2 Nx=1
Xslave_data_n out_p master_n slave_track gnd npn13G2 Nx=1
Xslave_hold_p out_n out_p slave_hold gnd npn13G2 Nx=1
Xslave_hold_n out_p out_n slave_hold gnd npn13G2 Nx=1
Xslave_clock_track slave_track clock_n slave_tail gnd npn13G2 Nx=1
Xslave_clock_hold slave_hold clock_p slave_tail gnd npn13G2 Nx=1

* Mirror the tails
Xmaster_tail master_tail mirror master_tail_emitter gnd npn13G2 Nx={ratio}                $ Nx equal to the ratio to the 100 uA reference
Xmaster_degeneration master_tail_emitter gnd gnd rppd w={1u*ratio} l=1.68u              $ 500/ratio ohm, same 50 mV as the reference
Xslave_tail slave_tail mirror slave_tail_emitter gnd npn13G2 Nx={ratio}
Xslave_degeneration slave_tail_emitter gnd gnd rppd w={1u*ratio} l=1.68u

.ends cml_div8_stage

* Take the reference current
Xreference ibias ibias reference_emitter gnd npn13G2 Nx=1
Xreference_degeneration reference_emitter gnd gnd rppd w=1u l=1.68u    $ 500 ohm, 50 mV at 100 uA
Xreference_decouple ibias gnd cap_cmim w=10u l=10u

* Bias the clock bases of all three stages
Xclock_diode vcca vcca clock_diode_emitter gnd npn13G2 Nx=1
Xclock_drop clock_diode_emitter clock_bias gnd rppd w=1u l=3u          $ 840 ohm, 84 mV at 100 uA
Xclock_sink clock_bias ibias clock_sink_emitter gnd npn13G2 Nx=1
Xclock_sink_degeneration clock_sink_emitter gnd gnd rppd w=1u l=1.68u
Xclock_bias_decouple clock_bias gnd cap_cmim w=10u l=10u

* Toggle three times
Xfirst in_p in_n half_p half_n ibias clock_bias vcca gnd cml_div8_stage ratio=6 load=1.68u                 $ 4 GHz in, 0.6 mA tails, 500 ohm loads
Xsecond half_p half_n quarter_p quarter_n ibias clock_bias vcca gnd cml_div8_stage ratio=4 load=2.66u      $ 2 GHz in, 0.4 mA tails, 750 ohm loads
Xthird quarter_p quarter_n out_p out_n ibias clock_bias vcca gnd cml_div8_stage ratio=3 load=3.64u        $ 1 GHz in, 0.3 mA tails, 1 kohm loads
Cwire_half_p half_p gnd 3f
Cwire_half_n half_n gnd 3f
Cwire_quarter_p quarter_p gnd 3f
Cwire_quarter_n quarter_n gnd 3f

.ends cml_div8

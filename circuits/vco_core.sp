* LC oscillator core

.subckt vco_core tank_p tank_n vtune b0 b1 b2 b3 b4 ibias vcca gnd

* Cross-coupled pair
xpair_p tank_p base_p tail gnd npn13G2 Nx=4    $ 3 mA peak is 0.75 mA per Nx, well inside the card
xpair_n tank_n base_n tail gnd npn13G2 Nx=4

* Base coupling
xcouple_p tank_n base_p cap_cmim w=8u l=8u    $ 100 fF, about half the tank swing reaches the base
xcouple_n tank_p base_n cap_cmim w=8u l=8u

* Base bias
xbase_p base_p vbase gnd rppd w=1u l=7.5u    $ 2 kOhm, low enough for the HBT breakdown, high enough for the tank Q
xbase_n base_n vbase gnd rppd w=1u l=7.5u
cwire_base_p base_p gnd 3f
cwire_base_n base_n gnd 3f

* Base bias divider near 0.68 vcca
* The bases sit about 0.8 V below the collectors so that Vce stays within
* 0.4 to 2.0 V over the full tank swing at the fast corner.
xbias_top vcca vbase gnd rppd w=1u l=14.8u    $ 0.68 vcca at about 200 uA
xbias_bottom vbase gnd gnd rppd w=1u l=31.5u
xbias_decouple vbase gnd cap_cmim w=25u l=25u    $ 0.94 pF, holds the base bias still at 16 GHz

* Tail mirror, 30 to 1 from ibias
* 3 mA rather than 5 mA, because 5 mA swings the tank past the HBT Vce range
* MOS junction areas are left to the kit (as=0) throughout
xmirror ibias ibias gnd gnd sg13_hv_nmos w=5u l=1u ng=1    $ ibias near 1.2 V, long channel for matching
xtail tail ibias gnd gnd sg13_hv_nmos w=150u l=1u ng=30    $ 30 repeated fingers of the diode
xmirror_decouple ibias gnd cap_cmim w=20u l=20u    $ 0.6 pF, filters mirror noise
cwire_tail tail gnd 5f

* Varactor tuning node
xtune_series vtune tune_local gnd rppd w=1u l=3.5u    $ 1 kOhm, pole near 500 MHz
xtune_decouple tune_local gnd cap_cmim w=12u l=12u    $ 0.22 pF
cwire_tune tune_local gnd 5f

* Follower for the upper slices
* The upper slices see vtune one NMOS Vgs lower, so their gate taps stay well below vcca and their
* transitions still reach the top of the window. Below about 1 V of vtune the follower runs out of
* headroom, where those slices are fully inverted anyway.
xfollow vcca tune_local tune_shifted gnd sg13_hv_nmos w=4u l=0.45u ng=2    $ Vgs near 0.85 V, close to the varactor threshold
xfollow_sink tune_shifted ibias gnd gnd sg13_hv_nmos w=1.25u l=1u ng=1    $ quarter of ibias, 25 uA
xfollow_decouple tune_shifted gnd cap_cmim w=12u l=12u    $ 0.22 pF
cwire_shifted tune_shifted gnd 5f

* Slice bias ladder
* A mirrored half of ibias runs down an rppd ladder that stands on a diode-connected hv NMOS.
* Each tap is then an rppd drop above one NMOS threshold, so the slices keep their place in vtune
* as the varactor threshold moves with corner and temperature, and vcca does not enter.
xladder_sink ladder_gate ibias gnd gnd sg13_hv_nmos w=2.5u l=1u ng=1    $ half of ibias, 50 uA
xladder_diode ladder_gate ladder_gate vcca vcca sg13_hv_pmos w=40u l=1u ng=4    $ wide, so the source keeps saturation 0.2 V below vcca
xladder_source tap_6 ladder_gate vcca vcca sg13_hv_pmos w=40u l=1u ng=4
xladder_6 tap_6 tap_5 gnd rppd w=0.5u l=7.58u    $ 0.205 V a step
xladder_5 tap_5 tap_4 gnd rppd w=0.5u l=7.58u
xladder_4 tap_4 tap_3 gnd rppd w=0.5u l=7.58u
xladder_3 tap_3 tap_2 gnd rppd w=0.5u l=7.58u
xladder_2 tap_2 tap_1 gnd rppd w=0.5u l=7.58u
xladder_1 tap_1 ladder_foot gnd rppd w=0.5u l=9.24u    $ 0.25 V
xladder_track ladder_foot ladder_foot gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4    $ threshold reference, same gate length as the varactors
xladder_decouple_0 ladder_foot gnd cap_cmim w=10u l=10u
xladder_decouple_1 tap_1 gnd cap_cmim w=10u l=10u
xladder_decouple_2 tap_2 gnd cap_cmim w=10u l=10u
xladder_decouple_3 tap_3 gnd cap_cmim w=10u l=10u
xladder_decouple_4 tap_4 gnd cap_cmim w=10u l=10u
xladder_decouple_5 tap_5 gnd cap_cmim w=10u l=10u
xladder_decouple_6 tap_6 gnd cap_cmim w=10u l=10u

* Varactor slices
* Each slice is a pair of thick-oxide NMOS inversion varactors, gate AC coupled to the tank and
* biased from a ladder tap, channel at the tuning node, so a higher vtune gives less capacitance.
* Slices 1 to 6 sit on vtune and slices 7 to 12 on the follower, which staggers their
* transitions by about 0.18 V from 0.3 to 2.0 V. Wider spacing left a 30% Kvco ripple.
* The coupling caps are about eight times the varactor, so nearly the whole tank swing reaches
* the gate, which widens each transition. Gate to channel stays below 2.6 V against the 3.3 V rating.
xslice_cap_1p tank_p gate_1p cap_cmim w=4.5u l=4.5u    $ about 32 fF
xslice_cap_1n tank_n gate_1n cap_cmim w=4.5u l=4.5u
xslice_bias_1p gate_1p ladder_foot gnd rhigh w=0.5u l=8u    $ 22 kOhm, isolates the gate at 16 GHz
xslice_bias_1n gate_1n ladder_foot gnd rhigh w=0.5u l=8u
xslice_var_1p tune_local gate_1p tune_local gnd sg13_hv_nmos w=1.18u l=0.45u ng=2 rfmode=1    $ lowest slices wider, the sum is then flat at 0.555 V
xslice_var_1n tune_local gate_1n tune_local gnd sg13_hv_nmos w=1.18u l=0.45u ng=2 rfmode=1

xslice_cap_2p tank_p gate_2p cap_cmim w=4.5u l=4.5u
xslice_cap_2n tank_n gate_2n cap_cmim w=4.5u l=4.5u
xslice_bias_2p gate_2p tap_1 gnd rhigh w=0.5u l=8u
xslice_bias_2n gate_2n tap_1 gnd rhigh w=0.5u l=8u
xslice_var_2p tune_local gate_2p tune_local gnd sg13_hv_nmos w=1.13u l=0.45u ng=2 rfmode=1
xslice_var_2n tune_local gate_2n tune_local gnd sg13_hv_nmos w=1.13u l=0.45u ng=2 rfmode=1

xslice_cap_3p tank_p gate_3p cap_cmim w=4.5u l=4.5u
xslice_cap_3n tank_n gate_3n cap_cmim w=4.5u l=4.5u
xslice_bias_3p gate_3p tap_2 gnd rhigh w=0.5u l=8u
xslice_bias_3n gate_3n tap_2 gnd rhigh w=0.5u l=8u
xslice_var_3p tune_local gate_3p tune_local gnd sg13_hv_nmos w=0.93u l=0.45u ng=2 rfmode=1
xslice_var_3n tune_local gate_3n tune_local gnd sg13_hv_nmos w=0.93u l=0.45u ng=2 rfmode=1

xslice_cap_4p tank_p gate_4p cap_cmim w=4.5u l=4.5u
xslice_cap_4n tank_n gate_4n cap_cmim w=4.5u l=4.5u
xslice_bias_4p gate_4p tap_3 gnd rhigh w=0.5u l=8u
xslice_bias_4n gate_4n tap_3 gnd rhigh w=0.5u l=8u
xslice_var_4p tune_local gate_4p tune_local gnd sg13_hv_nmos w=0.91u l=0.45u ng=2 rfmode=1
xslice_var_4n tune_local gate_4n tune_local gnd sg13_hv_nmos w=0.91u l=0.45u ng=2 rfmode=1

xslice_cap_5p tank_p gate_5p cap_cmim w=4.5u l=4.5u
xslice_cap_5n tank_n gate_5n cap_cmim w=4.5u l=4.5u
xslice_bias_5p gate_5p tap_4 gnd rhigh w=0.5u l=8u
xslice_bias_5n gate_5n tap_4 gnd rhigh w=0.5u l=8u
xslice_var_5p tune_local gate_5p tune_local gnd sg13_hv_nmos w=1.03u l=0.45u ng=2 rfmode=1
xslice_var_5n tune_local gate_5n tune_local gnd sg13_hv_nmos w=1.03u l=0.45u ng=2 rfmode=1

xslice_cap_6p tank_p gate_6p cap_cmim w=4.5u l=4.5u
xslice_cap_6n tank_n gate_6n cap_cmim w=4.5u l=4.5u
xslice_bias_6p gate_6p tap_5 gnd rhigh w=0.5u l=8u
xslice_bias_6n gate_6n tap_5 gnd rhigh w=0.5u l=8u
xslice_var_6p tune_local gate_6p tune_local gnd sg13_hv_nmos w=0.98u l=0.45u ng=2 rfmode=1
xslice_var_6n tune_local gate_6n tune_local gnd sg13_hv_nmos w=0.98u l=0.45u ng=2 rfmode=1

xslice_cap_7p tank_p gate_7p cap_cmim w=4.5u l=4.5u
xslice_cap_7n tank_n gate_7n cap_cmim w=4.5u l=4.5u
xslice_bias_7p gate_7p tap_1 gnd rhigh w=0.5u l=8u
xslice_bias_7n gate_7n tap_1 gnd rhigh w=0.5u l=8u
xslice_var_7p tune_shifted gate_7p tune_shifted gnd sg13_hv_nmos w=1.08u l=0.45u ng=2 rfmode=1    $ follower slices wider, the follower gain is about 0.85
xslice_var_7n tune_shifted gate_7n tune_shifted gnd sg13_hv_nmos w=1.08u l=0.45u ng=2 rfmode=1

xslice_cap_8p tank_p gate_8p cap_cmim w=4.5u l=4.5u
xslice_cap_8n tank_n gate_8n cap_cmim w=4.5u l=4.5u
xslice_bias_8p gate_8p tap_2 gnd rhigh w=0.5u l=8u
xslice_bias_8n gate_8n tap_2 gnd rhigh w=0.5u l=8u
xslice_var_8p tune_shifted gate_8p tune_shifted gnd sg13_hv_nmos w=1.27u l=0.45u ng=2 rfmode=1
xslice_var_8n tune_shifted gate_8n tune_shifted gnd sg13_hv_nmos w=1.27u l=0.45u ng=2 rfmode=1

xslice_cap_9p tank_p gate_9p cap_cmim w=4.5u l=4.5u
xslice_cap_9n tank_n gate_9n cap_cmim w=4.5u l=4.5u
xslice_bias_9p gate_9p tap_3 gnd rhigh w=0.5u l=8u
xslice_bias_9n gate_9n tap_3 gnd rhigh w=0.5u l=8u
xslice_var_9p tune_shifted gate_9p tune_shifted gnd sg13_hv_nmos w=1.27u l=0.45u ng=2 rfmode=1
xslice_var_9n tune_shifted gate_9n tune_shifted gnd sg13_hv_nmos w=1.27u l=0.45u ng=2 rfmode=1

xslice_cap_10p tank_p gate_10p cap_cmim w=4.5u l=4.5u
xslice_cap_10n tank_n gate_10n cap_cmim w=4.5u l=4.5u
xslice_bias_10p gate_10p tap_4 gnd rhigh w=0.5u l=8u
xslice_bias_10n gate_10n tap_4 gnd rhigh w=0.5u l=8u
xslice_var_10p tune_shifted gate_10p tune_shifted gnd sg13_hv_nmos w=1.37u l=0.45u ng=2 rfmode=1
xslice_var_10n tune_shifted gate_10n tune_shifted gnd sg13_hv_nmos w=1.37u l=0.45u ng=2 rfmode=1

xslice_cap_11p tank_p gate_11p cap_cmim w=4.5u l=4.5u
xslice_cap_11n tank_n gate_11n cap_cmim w=4.5u l=4.5u
xslice_bias_11p gate_11p tap_5 gnd rhigh w=0.5u l=8u
xslice_bias_11n gate_11n tap_5 gnd rhigh w=0.5u l=8u
xslice_var_11p tune_shifted gate_11p tune_shifted gnd sg13_hv_nmos w=2.25u l=0.45u ng=2 rfmode=1
xslice_var_11n tune_shifted gate_11n tune_shifted gnd sg13_hv_nmos w=2.25u l=0.45u ng=2 rfmode=1

xslice_cap_12p tank_p gate_12p cap_cmim w=4.5u l=4.5u
xslice_cap_12n tank_n gate_12n cap_cmim w=4.5u l=4.5u
xslice_bias_12p gate_12p tap_6 gnd rhigh w=0.5u l=8u
xslice_bias_12n gate_12n tap_6 gnd rhigh w=0.5u l=8u
xslice_var_12p tune_shifted gate_12p tune_shifted gnd sg13_hv_nmos w=1.71u l=0.45u ng=2 rfmode=1    $ beyond the window at tt, holds Kvco up to 1.745 V at fast and 125 C
xslice_var_12n tune_shifted gate_12n tune_shifted gnd sg13_hv_nmos w=1.71u l=0.45u ng=2 rfmode=1

* Fixed tank capacitance
* The 0.5 nH coil needs about 400 fF per side at 16 GHz, well above the parasitics.
xfixed tank_p tank_n cap_cmim w=8.2u l=8.2u    $ 102 fF across the tank

* Bank gate rail
* Turn the thin-oxide bank gates on at this rail rather than at vdd. With vdd on the gates, the swing
* pulled the on switch nodes 80 mV below ground, 1.34 V gate to node at 1.26 V. The rail is the ladder
* current into rppd, 1.2 V at -40 C and 1.1 V at 125 C at every corner, and carries no DC load.
xrail_source bank_rail ladder_gate vcca vcca sg13_hv_pmos w=40u l=1u ng=4    $ copies the ladder current
xrail_load bank_rail gnd gnd rppd w=0.5u l=42.2u    $ 84 squares, 1.2 V at -40 C, so the gates peak no higher than the pins at vdd
xrail_decouple bank_rail gnd cap_cmim w=36u l=36u    $ 1.9 pF, dips 43 mV as bit 4 turns on at slow

* Capacitor bank
* Off-state switch nodes are held at the ladder foot (0.6 to 0.8 V) through 49 kOhm, which keeps the
* drain junctions from conducting under the swing and the thin-oxide gates inside their rating.
* Each bit passes two inverters on the rail, so its switch and pulls turn on at the rail level.
xbank_invert_0n bank_bar_0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1    $ small, its load is one 3 um drive stage
xbank_invert_0p bank_bar_0 b0 bank_rail bank_rail sg13_lv_pmos w=1u l=0.13u ng=1
xbank_drive_0n bank_gate_0 bank_bar_0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xbank_drive_0p bank_gate_0 bank_bar_0 bank_rail bank_rail sg13_lv_pmos w=2u l=0.13u ng=1    $ takes bit 4 to 90% of the rail in 0.65 ns at slow
xbank_cap_0p tank_p node_0p cap_cmim w=1.86u l=1.86u    $ 5.5 fF, about 80 MHz a step at 16 GHz
xbank_cap_0n tank_n node_0n cap_cmim w=1.86u l=1.86u
xbank_switch_0 node_0p bank_gate_0 node_0n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2    $ off capacitance about half of the bank cap
xbank_pull_0p node_0p bank_gate_0 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1    $ grounds its node when on, which limits the dip below ground
xbank_pull_0n node_0n bank_gate_0 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1
xbank_bias_0p node_0p ladder_foot gnd rhigh w=0.5u l=18u
xbank_bias_0n node_0n ladder_foot gnd rhigh w=0.5u l=18u

xbank_invert_1n bank_bar_1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xbank_invert_1p bank_bar_1 b1 bank_rail bank_rail sg13_lv_pmos w=1u l=0.13u ng=1
xbank_drive_1n bank_gate_1 bank_bar_1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xbank_drive_1p bank_gate_1 bank_bar_1 bank_rail bank_rail sg13_lv_pmos w=2u l=0.13u ng=1
xbank_cap_1p tank_p node_1p cap_cmim w=2.63u l=2.63u
xbank_cap_1n tank_n node_1n cap_cmim w=2.63u l=2.63u
xbank_switch_1 node_1p bank_gate_1 node_1n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=2
xbank_pull_1p node_1p bank_gate_1 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=2
xbank_pull_1n node_1n bank_gate_1 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=2
xbank_bias_1p node_1p ladder_foot gnd rhigh w=0.5u l=18u
xbank_bias_1n node_1n ladder_foot gnd rhigh w=0.5u l=18u

xbank_invert_2n bank_bar_2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xbank_invert_2p bank_bar_2 b2 bank_rail bank_rail sg13_lv_pmos w=1u l=0.13u ng=1
xbank_drive_2n bank_gate_2 bank_bar_2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xbank_drive_2p bank_gate_2 bank_bar_2 bank_rail bank_rail sg13_lv_pmos w=2u l=0.13u ng=1
xbank_cap_2p tank_p node_2p cap_cmim w=3.72u l=3.72u
xbank_cap_2n tank_n node_2n cap_cmim w=3.72u l=3.72u
xbank_switch_2 node_2p bank_gate_2 node_2n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=4
xbank_pull_2p node_2p bank_gate_2 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=4
xbank_pull_2n node_2n bank_gate_2 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=4
xbank_bias_2p node_2p ladder_foot gnd rhigh w=0.5u l=18u
xbank_bias_2n node_2n ladder_foot gnd rhigh w=0.5u l=18u

xbank_invert_3n bank_bar_3 b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xbank_invert_3p bank_bar_3 b3 bank_rail bank_rail sg13_lv_pmos w=1u l=0.13u ng=1
xbank_drive_3n bank_gate_3 bank_bar_3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xbank_drive_3p bank_gate_3 bank_bar_3 bank_rail bank_rail sg13_lv_pmos w=2u l=0.13u ng=1
xbank_cap_3p tank_p node_3p cap_cmim w=5.27u l=5.27u
xbank_cap_3n tank_n node_3n cap_cmim w=5.27u l=5.27u
xbank_switch_3 node_3p bank_gate_3 node_3n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=8
xbank_pull_3p node_3p bank_gate_3 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=8
xbank_pull_3n node_3n bank_gate_3 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=8
xbank_bias_3p node_3p ladder_foot gnd rhigh w=0.5u l=18u
xbank_bias_3n node_3n ladder_foot gnd rhigh w=0.5u l=18u

xbank_invert_4n bank_bar_4 b4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xbank_invert_4p bank_bar_4 b4 bank_rail bank_rail sg13_lv_pmos w=1u l=0.13u ng=1
xbank_drive_4n bank_gate_4 bank_bar_4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xbank_drive_4p bank_gate_4 bank_bar_4 bank_rail bank_rail sg13_lv_pmos w=2u l=0.13u ng=1
xbank_cap_4p tank_p node_4p cap_cmim w=7.45u l=7.45u
xbank_cap_4n tank_n node_4n cap_cmim w=7.45u l=7.45u
xbank_switch_4 node_4p bank_gate_4 node_4n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=16
xbank_pull_4p node_4p bank_gate_4 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=16
xbank_pull_4n node_4n bank_gate_4 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=16
xbank_bias_4p node_4p ladder_foot gnd rhigh w=0.5u l=18u
xbank_bias_4n node_4n ladder_foot gnd rhigh w=0.5u l=18u

.ends vco_core

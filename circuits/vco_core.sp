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

* Slice bias ladder
* The ladder is fed with a mirrored copy of ibias, so each tap is the bandgap voltage times an rppd ratio.
* Taps made from vcca moved 5% with the supply and lost the Kvco at the top of the window.
xladder_sink ladder_gate ibias gnd gnd sg13_hv_nmos w=2.5u l=1u ng=1    $ half of ibias, 50 uA
xladder_diode ladder_gate ladder_gate vcca vcca sg13_hv_pmos w=40u l=1u ng=4    $ wide, so the source keeps saturation 0.2 V below vcca
xladder_source tap_4 ladder_gate vcca vcca sg13_hv_pmos w=40u l=1u ng=4
xladder_1 tap_4 ladder_middle gnd rppd w=0.5u l=9.7u    $ 0.31 V for each 11.5 um
xladder_2 ladder_middle tap_3 gnd rppd w=0.5u l=13.8u
xladder_3 tap_3 tap_2 gnd rppd w=0.5u l=11.5u
xladder_4 tap_2 tap_1 gnd rppd w=0.5u l=11.5u
xladder_5 tap_1 bank_off gnd rppd w=0.5u l=17.3u
xladder_6 bank_off gnd gnd rppd w=0.5u l=19.2u
xladder_decouple_1 tap_1 gnd cap_cmim w=10u l=10u
xladder_decouple_2 tap_2 gnd cap_cmim w=10u l=10u
xladder_decouple_3 tap_3 gnd cap_cmim w=10u l=10u
xladder_decouple_4 tap_4 gnd cap_cmim w=10u l=10u
xladder_decouple_5 bank_off gnd cap_cmim w=10u l=10u

* Varactor slices
* Gates are AC coupled to the tank and biased from the ladder taps, the channel sits at vtune.
* Coupling caps of two to six times the varactor capacitance keep the MIM corner's effect on Kvco small.
* The top slice has the largest ratio, so its wider gate swing stretches its transition towards the top of the window.
xslice_cap_1p tank_p gate_1p cap_cmim w=3.95u l=3.95u
xslice_cap_1n tank_n gate_1n cap_cmim w=3.95u l=3.95u
xslice_bias_1p gate_1p tap_1 gnd rhigh w=0.5u l=8u    $ 22 kOhm, isolates the gate at 16 GHz
xslice_bias_1n gate_1n tap_1 gnd rhigh w=0.5u l=8u
xslice_var_1p tune_local gate_1p tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=3 rfmode=1    $ small units in parallel keep the gate resistance low
xslice_var_1n tune_local gate_1n tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=3 rfmode=1

xslice_cap_2p tank_p gate_2p cap_cmim w=3.22u l=3.22u
xslice_cap_2n tank_n gate_2n cap_cmim w=3.22u l=3.22u
xslice_bias_2p gate_2p tap_2 gnd rhigh w=0.5u l=8u
xslice_bias_2n gate_2n tap_2 gnd rhigh w=0.5u l=8u
xslice_var_2p tune_local gate_2p tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=2 rfmode=1
xslice_var_2n tune_local gate_2n tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=2 rfmode=1

xslice_cap_3p tank_p gate_3p cap_cmim w=3.22u l=3.22u
xslice_cap_3n tank_n gate_3n cap_cmim w=3.22u l=3.22u
xslice_bias_3p gate_3p tap_3 gnd rhigh w=0.5u l=8u
xslice_bias_3n gate_3n tap_3 gnd rhigh w=0.5u l=8u
xslice_var_3p tune_local gate_3p tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=2 rfmode=1
xslice_var_3n tune_local gate_3n tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=2 rfmode=1

xslice_cap_4p tank_p gate_4p cap_cmim w=7u l=7u
xslice_cap_4n tank_n gate_4n cap_cmim w=7u l=7u
xslice_bias_4p gate_4p tap_4 gnd rhigh w=0.5u l=8u
xslice_bias_4n gate_4n tap_4 gnd rhigh w=0.5u l=8u
xslice_var_4p tune_local gate_4p tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=3 rfmode=1
xslice_var_4n tune_local gate_4n tune_local gnd sg13_lv_nmos w=1u l=0.13u ng=2 m=3 rfmode=1

* Fixed tank capacitance
* The 0.5 nH coil needs about 400 fF per side at 16 GHz, well above the parasitics.
xfixed tank_p tank_n cap_cmim w=8.35u l=8.35u    $ 106 fF across the tank

* Capacitor bank
* Off-state switch nodes are held at bank_off (0.5 V) through 49 kOhm, which keeps the drain junctions
* from conducting under the swing.
xbank_cap_0p tank_p node_0p cap_cmim w=1.86u l=1.86u    $ 5.5 fF, about 80 MHz a step at 16 GHz
xbank_cap_0n tank_n node_0n cap_cmim w=1.86u l=1.86u
xbank_switch_0 node_0p b0 node_0n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2    $ off capacitance about half of the bank cap
xbank_pull_0 node_0p b0 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1    $ grounds both nodes through the switch when on
xbank_bias_0p node_0p bank_off gnd rhigh w=0.5u l=18u
xbank_bias_0n node_0n bank_off gnd rhigh w=0.5u l=18u

xbank_cap_1p tank_p node_1p cap_cmim w=2.63u l=2.63u
xbank_cap_1n tank_n node_1n cap_cmim w=2.63u l=2.63u
xbank_switch_1 node_1p b1 node_1n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=2
xbank_pull_1 node_1p b1 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=2
xbank_bias_1p node_1p bank_off gnd rhigh w=0.5u l=18u
xbank_bias_1n node_1n bank_off gnd rhigh w=0.5u l=18u

xbank_cap_2p tank_p node_2p cap_cmim w=3.72u l=3.72u
xbank_cap_2n tank_n node_2n cap_cmim w=3.72u l=3.72u
xbank_switch_2 node_2p b2 node_2n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=4
xbank_pull_2 node_2p b2 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=4
xbank_bias_2p node_2p bank_off gnd rhigh w=0.5u l=18u
xbank_bias_2n node_2n bank_off gnd rhigh w=0.5u l=18u

xbank_cap_3p tank_p node_3p cap_cmim w=5.27u l=5.27u
xbank_cap_3n tank_n node_3n cap_cmim w=5.27u l=5.27u
xbank_switch_3 node_3p b3 node_3n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=8
xbank_pull_3 node_3p b3 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=8
xbank_bias_3p node_3p bank_off gnd rhigh w=0.5u l=18u
xbank_bias_3n node_3n bank_off gnd rhigh w=0.5u l=18u

xbank_cap_4p tank_p node_4p cap_cmim w=7.45u l=7.45u
xbank_cap_4n tank_n node_4n cap_cmim w=7.45u l=7.45u
xbank_switch_4 node_4p b4 node_4n gnd sg13_lv_nmos w=1.75u l=0.13u ng=2 m=16
xbank_pull_4 node_4p b4 gnd gnd sg13_lv_nmos w=0.45u l=0.13u ng=1 m=16
xbank_bias_4p node_4p bank_off gnd rhigh w=0.5u l=18u
xbank_bias_4n node_4n bank_off gnd rhigh w=0.5u l=18u

.ends vco_core

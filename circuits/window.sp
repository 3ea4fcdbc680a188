* Tuning window comparators

.subckt window vtune vref_lo vref_hi en vt_hi vt_lo iwin vcca vdd gnd

* Every MOS device has as=0, so the kit computes its junction areas and perimeters from w, l and ng.
* Current units are 5 uA fingers: NMOS 2u/2u and PMOS 4u/2u.

* Bias input
* 20 fingers take the 100 uA from the bias block and keep iwin near 0.9 V
xbias_diode iwin iwin gnd gnd sg13_hv_nmos w=40u l=2u ng=20 as=0
* RC on the gate line, about 15 ns, so that sleep steps do not kick iwin back into the bias block
xbias_filter iwin bias_n gnd rppd w=1u l=77u ; 20 kohm
xbias_hold bias_n gnd cap_cmim w=18.3u l=18.3u ; 0.5 pF
* 10 uA into the PMOS bias diode
xbias_feed bias_p bias_n ground_gated gnd sg13_hv_nmos w=4u l=2u ng=2 as=0 ; 2 units
xbias_pdiode bias_p bias_p vcca vcca sg13_hv_pmos w=8u l=2u ng=2 as=0 ; 2 units, 10 uA
cwire_bias_n bias_n gnd 5f
cwire_bias_p bias_p gnd 5f

* Sleep switch
* en low opens the ground of every NMOS current source and leaves their gate line biased,
* so that waking draws no charge from iwin. Wide, so that its 3 mV drop costs the mirrors 3%.
xsleep_ground ground_gated enable_high gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=0
cwire_ground_gated ground_gated gnd 5f
* The PMOS sources take their gate line to vcca instead, because a gated vcca rail floats
* while asleep and stalls the simulator when it wakes.
xbias_pclamp bias_p enable_high vcca vcca sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0 ; carries no current, minimum size

* Threshold inputs
* RC of about 15 ns, so that kickback from the pairs stays here and off the ladder
xref_low_filter vref_lo ref_low gnd rhigh w=1u l=37u ; 50 kohm, carries no current
xref_low_hold ref_low gnd cap_cmim w=14.1u l=14.1u ; 0.3 pF
xref_high_filter vref_hi ref_high gnd rhigh w=1u l=37u ; 50 kohm, carries no current
xref_high_hold ref_high gnd cap_cmim w=14.1u l=14.1u ; 0.3 pF

* Enable level shift
xenable_inv_n enable_n en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; minimum inverter
xenable_inv_p enable_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ; minimum inverter
* wide NMOS so that a 1.14 V gate wins against the cross-coupled PMOS
xenable_pull_n enable_high_n en gnd gnd sg13_hv_nmos w=4u l=0.5u ng=2 as=0
xenable_pull enable_high enable_n gnd gnd sg13_hv_nmos w=4u l=0.5u ng=2 as=0
xenable_latch_n enable_high_n enable_high vcca vcca sg13_hv_pmos w=0.5u l=1u ng=1 as=0 ; long and weak, so the pull devices flip it
xenable_latch enable_high enable_high_n vcca vcca sg13_hv_pmos w=0.5u l=1u ng=1 as=0 ; long and weak, so the pull devices flip it
cwire_enable_high enable_high gnd 5f
cwire_enable_high_n enable_high_n gnd 5f

* High comparator input pair
* NMOS pair for the 1.60 V threshold, small to keep the load on vtune low
xhigh_input_tune high_mirror vtune high_source_tune gnd sg13_hv_nmos w=3u l=1u ng=1 as=0 ; 3 um2 of gate, under 10 fF on vtune
xhigh_input_ref high_stage1 ref_high high_source_ref gnd sg13_hv_nmos w=3u l=1u ng=1 as=0 ; matches the vtune side
xhigh_tail_tune high_source_tune bias_n ground_gated gnd sg13_hv_nmos w=6u l=2u ng=3 as=0 ; 3 units, 15 uA
xhigh_tail_ref high_source_ref bias_n ground_gated gnd sg13_hv_nmos w=4u l=2u ng=2 as=0 ; 2 units, 10 uA
* The tail on the vtune side is larger by the hysteresis current, which is steered to the vtune side
* while asserted, so the trip point moves by that current times this resistor. Body effect adds about
* 20% to that, so the resistor is 2.4 kohm where the low comparator has 2.8 kohm.
xhigh_degen high_source_tune high_source_ref gnd rppd w=1u l=9.1u ; 2.4 kohm

* High comparator load
* vtune sits on the diode side, so its drain hardly moves and kickback goes to vref_hi instead
xhigh_load_diode high_mirror high_mirror vcca vcca sg13_hv_pmos w=12u l=2u ng=3 as=0 ; 3 units, 15 uA at balance
xhigh_load_out high_stage1 high_mirror vcca vcca sg13_hv_pmos w=12u l=2u ng=3 as=0 ; 3 units, 15 uA at balance
* hold the output at vcca while disabled, so that it does not float
xhigh_hold_stage1 high_stage1 enable_high vcca vcca sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0 ; carries no current, minimum size

* High comparator gain stage
* matched to the load so that the stage trips at equal input currents
xhigh_gain high_stage2 high_stage1 vcca vcca sg13_hv_pmos w=8u l=2u ng=2 as=0 ; 2 units at the density of the load
xhigh_sink high_stage2 bias_n ground_gated gnd sg13_hv_nmos w=4u l=2u ng=2 as=0 ; 2 units, 10 uA
* hold at the released level while disabled
xhigh_hold_stage2 high_stage2 enable_high vcca vcca sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0 ; carries no current, minimum size

* High comparator decision
xhigh_inv1_n high_decision high_stage2 gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; minimum inverter
xhigh_inv1_p high_decision high_stage2 vcca vcca sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0 ; minimum inverter
xhigh_inv2_n high_decision_n high_decision gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; minimum inverter
xhigh_inv2_p high_decision_n high_decision vcca vcca sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0 ; minimum inverter
cwire_high_decision high_decision gnd 3f
cwire_high_decision_n high_decision_n gnd 3f

* High comparator hysteresis
* 5 uA is sunk from the vtune side while asserted and from the reference side otherwise
xhigh_hyst_source high_hyst bias_n ground_gated gnd sg13_hv_nmos w=2u l=2u ng=1 as=0 ; 1 unit, 5 uA
xhigh_hyst_on high_source_tune high_decision high_hyst gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; switch in triode
xhigh_hyst_off high_source_ref high_decision_n high_hyst gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; switch in triode

* High comparator level shift
xhigh_shift_pull high_shift_n high_decision gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0 ; a 2.5 V gate overrides the latch
xhigh_shift_pull_n high_shift high_decision_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0 ; a 2.5 V gate overrides the latch
xhigh_shift_latch high_shift high_shift_n vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0 ; weak, sees vdd only
xhigh_shift_latch_n high_shift_n high_shift vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0 ; weak, sees vdd only

* High output gate
xhigh_nand_a high_gate high_shift high_nand_mid gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xhigh_nand_b high_nand_mid en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xhigh_nand_pa high_gate high_shift vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xhigh_nand_pb high_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xhigh_out_n vt_hi high_gate gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; drives the flip-flop input
xhigh_out_p vt_hi high_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ; drives the flip-flop input

* Low comparator input pair
* PMOS pair for the 0.70 V threshold, small to keep the load on vtune low
* Each device sits in its own well tied to its source, so body effect does not scale the hysteresis.
xlow_input_tune low_mirror vtune low_source_tune low_source_tune sg13_hv_pmos w=6u l=1u ng=1 as=0 ; 6 um2 of gate, PMOS being weaker
xlow_input_ref low_stage1 ref_low low_source_ref low_source_ref sg13_hv_pmos w=6u l=1u ng=1 as=0 ; matches the vtune side
xlow_tail_tune low_source_tune bias_p vcca vcca sg13_hv_pmos w=12u l=2u ng=3 as=0 ; 3 units, 15 uA
xlow_tail_ref low_source_ref bias_p vcca vcca sg13_hv_pmos w=8u l=2u ng=2 as=0 ; 2 units, 10 uA
xlow_degen low_source_tune low_source_ref gnd rppd w=1u l=10.8u ; 2.8 kohm

* Low comparator load
xlow_load_diode low_mirror low_mirror gnd gnd sg13_hv_nmos w=6u l=2u ng=3 as=0 ; 3 units, 15 uA at balance
xlow_load_out low_stage1 low_mirror gnd gnd sg13_hv_nmos w=6u l=2u ng=3 as=0 ; 3 units, 15 uA at balance
xlow_hold_stage1 low_stage1 enable_high_n gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; carries no current, minimum size

* Low comparator gain stage
xlow_gain low_stage2 low_stage1 gnd gnd sg13_hv_nmos w=4u l=2u ng=2 as=0 ; 2 units at the density of the load
xlow_source low_stage2 bias_p vcca vcca sg13_hv_pmos w=8u l=2u ng=2 as=0 ; 2 units, 10 uA
xlow_hold_stage2 low_stage2 enable_high_n gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; carries no current, minimum size

* Low comparator decision
xlow_inv1_n low_decision_n low_stage2 gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; minimum inverter
xlow_inv1_p low_decision_n low_stage2 vcca vcca sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0 ; minimum inverter
xlow_inv2_n low_decision low_decision_n gnd gnd sg13_hv_nmos w=0.6u l=0.5u ng=1 as=0 ; minimum inverter
xlow_inv2_p low_decision low_decision_n vcca vcca sg13_hv_pmos w=1.2u l=0.5u ng=1 as=0 ; minimum inverter
cwire_low_decision low_decision gnd 3f
cwire_low_decision_n low_decision_n gnd 3f

* Low comparator hysteresis
* 5 uA is sourced into the vtune side while asserted and into the reference side otherwise
xlow_hyst_source low_hyst bias_p vcca vcca sg13_hv_pmos w=4u l=2u ng=1 as=0 ; 1 unit, 5 uA
xlow_hyst_on low_source_tune low_decision_n low_hyst vcca sg13_hv_pmos w=1u l=0.5u ng=1 as=0 ; switch in triode
xlow_hyst_off low_source_ref low_decision low_hyst vcca sg13_hv_pmos w=1u l=0.5u ng=1 as=0 ; switch in triode

* Low comparator level shift
xlow_shift_pull low_shift_n low_decision gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0 ; a 2.5 V gate overrides the latch
xlow_shift_pull_n low_shift low_decision_n gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0 ; a 2.5 V gate overrides the latch
xlow_shift_latch low_shift low_shift_n vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0 ; weak, sees vdd only
xlow_shift_latch_n low_shift_n low_shift vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 as=0 ; weak, sees vdd only

* Low output gate
xlow_nand_a low_gate low_shift low_nand_mid gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xlow_nand_b low_nand_mid en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xlow_nand_pa low_gate low_shift vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xlow_nand_pb low_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0 ; minimum gate
xlow_out_n vt_lo low_gate gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0 ; drives the flip-flop input
xlow_out_p vt_lo low_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ; drives the flip-flop input

.ends window

* Bandgap bias block

.subckt bias pd_n ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin vref_lo vref_hi vpreset vcca gnd

* Every MOS device has as=0, so the kit computes its junction areas and
* perimeters from w and ng.

* Shift pd_n to vcca
xsleep_load sleep gnd vcca vcca sg13_hv_pmos w=0.5u l=20u ng=1 as=0 ; 1.2 uA while enabled
xsleep_pull sleep pd_n gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0 ; overrides the load from a 1.14 V gate
xawake_p awake sleep vcca vcca sg13_hv_pmos w=1u l=1u ng=1 as=0
xawake_n awake sleep gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0

* Form the Brokaw core
xq1 coll1 core_base emit1 gnd npn13G2 Nx=1
xq2a coll2 core_base emit2 gnd npn13G2 Nx=1 ; eight units against one, 54 mV delta Vbe
xq2b coll2 core_base emit2 gnd npn13G2 Nx=1
xq2c coll2 core_base emit2 gnd npn13G2 Nx=1
xq2d coll2 core_base emit2 gnd npn13G2 Nx=1
xq2e coll2 core_base emit2 gnd npn13G2 Nx=1
xq2f coll2 core_base emit2 gnd npn13G2 Nx=1
xq2g coll2 core_base emit2 gnd npn13G2 Nx=1
xq2h coll2 core_base emit2 gnd npn13G2 Nx=1
xr_ptat emit2 emit1 gnd rppd w=1u l=21u ; 5.5 kohm, 10 uA a branch at 27 C
xr_tail emit1 gnd gnd rppd w=1u l=60u ; ratio to r_ptat sets the flat point

* Mirror the collector currents
xload1 coll1 coll1 vcca vcca sg13_hv_pmos w=16u l=2u ng=2 as=0 ; low Vsg keeps the collectors above the bases
xload2 coll2 coll1 vcca vcca sg13_hv_pmos w=16u l=2u ng=2 as=0

* Drive and scale vbg
xdrive vbg coll2 vcca vcca sg13_hv_pmos w=32u l=2u ng=4 as=0 ; twice a load at 20 uA, equal density
xc_core vcca coll2 cap_cmim w=52u l=52u ; 4 pF, dominant pole
* Feed the bases from a divider tap, because the core of this kit is flat
* over temperature near 1.04 V. vbg then stands 15% higher at 1.2 V.
xr_scale_top vbg core_base gnd rppd w=1u l=30.8u
xr_scale_bottom core_base gnd gnd rppd w=1u l=200u ; 20 uA divider
c_base_wire core_base gnd 5f ; wire estimate
c_vbg_wire vbg gnd 5f ; wire estimate

* Kick the core awake
xstart_load start gnd vcca vcca sg13_hv_pmos w=0.5u l=20u ng=1 as=0 ; 1.2 uA
xstart_sense start vbg gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0
xstart_kick coll2 start gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0 ; outruns the collector mirror

* Power down the core
xoff_drive coll2 awake vcca vcca sg13_hv_pmos w=2u l=0.5u ng=1 as=0
xoff_vbg vbg sleep gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0
xoff_start start sleep gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0

* Force vbg across rppd
* Use an NMOS pair here. An NPN on the vref side saturates once vref climbs
* past its collector, and the loop then latches with the mirrors fully on.
xamp_pos amp_out vbg amp_source_pos gnd sg13_hv_nmos w=10u l=2u ng=1 as=0
xamp_neg amp_mirror vref amp_source_neg gnd sg13_hv_nmos w=10u l=2u ng=1 as=0
xr_source_pos amp_source_pos amp_tail gnd rppd w=1u l=77u ; 20 kohm degeneration slows the loop
xr_source_neg amp_source_neg amp_tail gnd rppd w=1u l=77u
xr_amp_tail amp_tail gnd gnd rppd w=1u l=10u ; 12 uA a side
xamp_load_neg amp_mirror amp_mirror vcca vcca sg13_hv_pmos w=8u l=2u ng=1 as=0
xamp_load_pos amp_out amp_mirror vcca vcca sg13_hv_pmos w=8u l=2u ng=1 as=0
xc_gate vcca amp_out cap_cmim w=58u l=58u ; 5 pF, dominant pole
c_gate_wire amp_out vcca 20f ; wire estimate, gate line to ten mirrors

* Carry the reference current
xref_main ref_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0 ; 0.17 V overdrive at 100 uA
xref_casc vref casc ref_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xr_ref vref gnd gnd rppd w=1u l=46.5u ; 12.1 kohm, 100 uA at 27 C
c_vref_wire vref gnd 5f ; wire estimate

* Bias the cascodes
xcasc_diode casc casc vcca vcca sg13_hv_pmos w=5u l=4u ng=1 as=0 ; leaves 0.3 V across each main device
xr_casc casc casc_foot gnd rhigh w=1u l=84u ; 125 kohm, 9 uA
xcasc_on casc_foot awake gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0
c_casc_wire casc vcca 20f ; wire estimate

* Power down the mirrors
xoff_gate amp_out awake vcca vcca sg13_hv_pmos w=2u l=0.5u ng=1 as=0

* Source the outputs
xivco_main ivco_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xivco_casc ivco casc ivco_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv16_main idiv16_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv16_casc idiv16 casc idiv16_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv8_main idiv8_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv8_casc idiv8 casc idiv8_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv32_main idiv32_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xidiv32_casc idiv32 casc idiv32_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xibuf_main ibuf_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xibuf_casc ibuf casc ibuf_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xic2c_main ic2c_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xic2c_casc ic2c casc ic2c_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xicp_main icp_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xicp_casc icp casc icp_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xiwin_main iwin_mid amp_out vcca vcca sg13_hv_pmos w=80u l=1u ng=8 as=0
xiwin_casc iwin casc iwin_mid vcca sg13_hv_pmos w=80u l=1u ng=8 as=0

* Feed the threshold ladder
xladder_main ladder_mid amp_out vcca vcca sg13_hv_pmos w=40u l=1u ng=4 as=0 ; half the reference, 50 uA
xladder_casc vref_hi casc ladder_mid vcca sg13_hv_pmos w=40u l=1u ng=4 as=0
xr_hi vref_hi vpreset gnd rppd w=1u l=34.73u
xr_mid vpreset vref_lo gnd rppd w=1u l=34.73u
xr_lo vref_lo gnd gnd rppd w=1u l=54.18u ; lengths trimmed for 0.70, 1.15 and 1.60 V at 27 C
c_ladder_wire vpreset gnd 5f ; wire estimate

.ends bias

* Phase-frequency detector

* Junction areas are left at as=0, so the kit computes them from w and ng.
.subckt pfd ref fb up up_n dn dn_n vdd gnd

* Arm the reference flop
* The arm node precharges while the clock is low and floats high while it is high.
xref_arm_pr   ref_arm_mid   reset       vdd            vdd sg13_lv_pmos w=1u l=0.13u  $ precharge only sets the blind time
xref_arm_pc   ref_arm       ref         ref_arm_mid    vdd sg13_lv_pmos w=1u l=0.13u  $ clock device next to the node
xref_arm_rs   ref_arm       reset       gnd            gnd sg13_lv_nmos w=2.8u l=0.13u  $ wide, because it turns on along the slow reset ramp

* Evaluate the reference flop
* The clock device sits next to hold, so a floating high hold never shares charge with the stack.
xref_hold_p   ref_hold      ref_arm     vdd            vdd sg13_lv_pmos w=4u l=0.13u  $ ends the pulse once arm falls
xref_hold_nc  ref_hold      ref         ref_hold_mid   gnd sg13_lv_nmos w=1.6u l=0.13u  $ kept narrow, because its gate slows the fb edge behind 1 kohm
xref_hold_na  ref_hold_mid  ref_arm     gnd            gnd sg13_lv_nmos w=3.2u l=0.13u

* Buffer the reference flop
xref_sense_p  ref_sense     ref_hold    vdd            vdd sg13_lv_pmos w=6.4u l=0.13u  $ sized for matching, it reads the slowest edge
xref_sense_n  ref_sense     ref_hold    gnd            gnd sg13_lv_nmos w=3.2u l=0.13u
xref_drive_p  ref_drive     ref_sense   vdd            vdd sg13_lv_pmos w=4.8u l=0.13u
xref_drive_n  ref_drive     ref_sense   gnd            gnd sg13_lv_nmos w=2.4u l=0.13u
xref_pass_n   ref_sense     vdd         ref_pass       gnd sg13_lv_nmos w=2.4u l=0.13u  $ always on, stands in for the drive inverter
xref_pass_p   ref_sense     gnd         ref_pass       vdd sg13_lv_pmos w=3.6u l=0.13u

* Drive up and up_n
xup_p         up               ref_drive    vdd            vdd sg13_lv_pmos w=3u l=0.13u  $ 10 fF level-shifter input
xup_n         up               ref_drive    gnd            gnd sg13_lv_nmos w=1.5u l=0.13u
xup_bar_p     up_n             ref_pass     vdd            vdd sg13_lv_pmos w=3u l=0.13u
xup_bar_n     up_n             ref_pass     gnd            gnd sg13_lv_nmos w=1.5u l=0.13u

* Tie up to up_n
xup_tie_p     up_n             up          vdd            vdd sg13_lv_pmos w=0.3u l=0.13u  $ weak, only aligns the crossings
xup_tie_n     up_n             up          gnd            gnd sg13_lv_nmos w=0.15u l=0.13u
xup_tie_bar_p up               up_n        vdd            vdd sg13_lv_pmos w=0.3u l=0.13u
xup_tie_bar_n up               up_n        gnd            gnd sg13_lv_nmos w=0.15u l=0.13u

* Arm the feedback flop
xfb_arm_pr   fb_arm_mid   reset       vdd            vdd sg13_lv_pmos w=1u l=0.13u
xfb_arm_pc   fb_arm       fb          fb_arm_mid    vdd sg13_lv_pmos w=1u l=0.13u
xfb_arm_rs   fb_arm       reset       gnd            gnd sg13_lv_nmos w=2.8u l=0.13u

* Evaluate the feedback flop
xfb_hold_p   fb_hold      fb_arm     vdd            vdd sg13_lv_pmos w=4u l=0.13u
xfb_hold_nc  fb_hold      fb          fb_hold_mid   gnd sg13_lv_nmos w=1.6u l=0.13u
xfb_hold_na  fb_hold_mid  fb_arm     gnd            gnd sg13_lv_nmos w=3.2u l=0.13u

* Buffer the feedback flop
xfb_sense_p  fb_sense     fb_hold    vdd            vdd sg13_lv_pmos w=6.4u l=0.13u
xfb_sense_n  fb_sense     fb_hold    gnd            gnd sg13_lv_nmos w=3.2u l=0.13u
xfb_drive_p  fb_drive     fb_sense   vdd            vdd sg13_lv_pmos w=4.8u l=0.13u
xfb_drive_n  fb_drive     fb_sense   gnd            gnd sg13_lv_nmos w=2.4u l=0.13u
xfb_pass_n   fb_sense     vdd         fb_pass       gnd sg13_lv_nmos w=2.4u l=0.13u
xfb_pass_p   fb_sense     gnd         fb_pass       vdd sg13_lv_pmos w=3.6u l=0.13u

* Drive dn and dn_n
xdn_p         dn               fb_drive    vdd            vdd sg13_lv_pmos w=3u l=0.13u
xdn_n         dn               fb_drive    gnd            gnd sg13_lv_nmos w=1.5u l=0.13u
xdn_bar_p     dn_n             fb_pass     vdd            vdd sg13_lv_pmos w=3u l=0.13u
xdn_bar_n     dn_n             fb_pass     gnd            gnd sg13_lv_nmos w=1.5u l=0.13u

* Tie dn to dn_n
xdn_tie_p     dn_n             dn          vdd            vdd sg13_lv_pmos w=0.3u l=0.13u
xdn_tie_n     dn_n             dn          gnd            gnd sg13_lv_nmos w=0.15u l=0.13u
xdn_tie_bar_p dn               dn_n        vdd            vdd sg13_lv_pmos w=0.3u l=0.13u
xdn_tie_bar_n dn               dn_n        gnd            gnd sg13_lv_nmos w=0.15u l=0.13u

* Reset both flops
* Both hold nodes are low while up and dn are high, so one NOR gives the AND.
* Its narrow series pull-up is the reset delay. It holds the overlap near 115 ps at fast, so the pump switches turn fully on and there is no dead zone.
xreset_pa        reset_mid        ref_hold    vdd            vdd sg13_lv_pmos w=2.4u l=0.13u  $ sets the overlap against the wider flops
xreset_pb        reset            fb_hold     reset_mid      vdd sg13_lv_pmos w=2.4u l=0.13u
xreset_na        reset            ref_hold    gnd            gnd sg13_lv_nmos w=1u l=0.13u  $ release sets the blind time
xreset_nb        reset            fb_hold     gnd            gnd sg13_lv_nmos w=1u l=0.13u

* Wire estimates
creset_wire      reset            gnd 2f
csense_wire_ref  ref_sense        gnd 1f
csense_wire_fb   fb_sense         gnd 1f
.ends pfd

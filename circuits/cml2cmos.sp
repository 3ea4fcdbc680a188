* CML to CMOS converter

* Junction areas are left at as=0 so that the kit computes them from w and ng.
.subckt cml2cmos in_p in_n out ibias vcca vdd gnd

* Couple the CML pair in
* The caps drop the vcca common mode, so no thin-oxide gate sees it and the vcca port stays unconnected.
xcouple_p in_p gate_p cap_cmim w=8u l=8u           $ 97 fF against about 8 fF on the gate
xcouple_n in_n gate_n cap_cmim w=8u l=8u
xgate_p   gate_p gate_bias gnd rhigh w=0.5u l=37u  $ 120 kOhm, corner near 13 MHz
xgate_n   gate_n gate_bias gnd rhigh w=0.5u l=37u

* Bias the gates
xdivider_top    vdd gate_bias gnd rhigh w=0.5u l=15u  $ 0.8 vdd, leaves the tail 0.27 V
xdivider_bottom gate_bias gnd gnd rhigh w=0.5u l=60u
xbias_decouple  gate_bias gnd cap_cmim w=8u l=8u

* Mirror the tail current
xreference ibias ibias gnd gnd sg13_lv_nmos w=2u l=1u   $ 0.7 to 0.95 V on ibias
xtail_1    tail  ibias gnd gnd sg13_lv_nmos w=2u l=1u   $ three copies, 230 uA as the tail sits near triode
xtail_2    tail  ibias gnd gnd sg13_lv_nmos w=2u l=1u
xtail_3    tail  ibias gnd gnd sg13_lv_nmos w=2u l=1u

* Steer it into the mirror load
xpair_p   mirror gate_p tail gnd sg13_lv_nmos w=4u l=0.13u  $ switches fully at 0.3 V differential
xpair_n   stage  gate_n tail gnd sg13_lv_nmos w=4u l=0.13u
xmirror   mirror mirror vdd vdd sg13_lv_pmos w=3u l=0.13u
xload     stage  mirror vdd vdd sg13_lv_pmos w=3u l=0.13u   $ 3 um sources the whole tail, so rise matches fall

* Square up to rail
xsquare_p stage_n stage   vdd vdd sg13_lv_pmos w=1u l=0.13u   $ small, so the mirror node stays fast
xsquare_n stage_n stage   gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* Taper up to the fb load
* The detector pin, 8 fF of wire and a 5 fF clock pin make about 20 fF. A single 2u/1u inverter gave a
* 108 ps edge at slow, which the detector, switching above vdd/2, turns into phase error.
xtaper_p  taper   stage_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u  $ steps of about 2.5 from the squaring inverter
xtaper_n  taper   stage_n gnd gnd sg13_lv_nmos w=1.25u l=0.13u
xpredrive_p predrive taper vdd vdd sg13_lv_pmos w=6u l=0.13u
xpredrive_n predrive taper gnd gnd sg13_lv_nmos w=3.5u l=0.13u  $ wide, its fall sets the rising fb edge
xdrive_p  out     predrive vdd vdd sg13_lv_pmos w=14u l=0.13u  $ 40 ps 10 to 90% at slow into the fb load
xdrive_n  out     predrive gnd gnd sg13_lv_nmos w=6u l=0.13u

* Wire estimates
cwire_gate_p gate_p gnd 2f
cwire_gate_n gate_n gnd 2f
cwire_tail tail gnd 2f
cwire_stage stage gnd 2f
.ends cml2cmos

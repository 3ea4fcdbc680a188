* pll16g top level

* oscillator, feedback dividers and output buffer
.subckt pll16g_oscillator vtune b0 b1 b2 b3 b4 div32_p div32_n out_p out_n
+ ivco idiv16 idiv8 idiv32 ibuf vcca gnd
Xcoil tank_p tank_n vcca coil
Xvco tank_p tank_n vtune b0 b1 b2 b3 b4 ivco vcca gnd vco_core
Xdiv16 tank_p tank_n div8_p div8_n idiv16 vcca gnd cml_div2
Xdiv8 div8_p div8_n div4_p div4_n idiv8 vcca gnd cml_div2 scale=0.6
Xdiv32 div4_p div4_n div32_p div32_n idiv32 vcca gnd cml_div8
Xbuf tank_p tank_n out_p out_n ibuf vcca gnd buffer

* wire estimates
Cw_tank_p tank_p gnd 6f
Cw_tank_n tank_n gnd 6f
Cw_div8_p div8_p gnd 4f
Cw_div8_n div8_n gnd 4f
Cw_div4_p div4_p gnd 4f
Cw_div4_n div4_n gnd 4f
.ends pll16g_oscillator

* bias, converter, detector, pump, filter and window
.subckt pll16g_loop ref fb div32_p div32_n vtune cp_en force_down vt_preset trim0 trim1
+ pd_n win_en vt_hi vt_lo ivco idiv16 idiv8 idiv32 ibuf vcca vdd gnd
Xbias pd_n ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin vref_lo vref_hi vpreset vcca gnd bias
Xc2c div32_p div32_n fb ic2c vcca vdd gnd cml2cmos
Xpfd ref fb up up_n dn dn_n vdd gnd pfd
Xpump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset pump_out vcca vdd gnd pump
Xfilter pump_out vtune gnd loop_filter
Xwindow vtune vref_lo vref_hi win_en vt_hi vt_lo iwin vcca vdd gnd window

* wire estimates
Cw_div32_p div32_p gnd 4f
Cw_div32_n div32_n gnd 4f
Cw_fb fb gnd 8f
Cw_up up gnd 3f
Cw_up_n up_n gnd 3f
Cw_dn dn gnd 3f
Cw_dn_n dn_n gnd 3f
Cw_pump_out pump_out gnd 10f
Cw_vtune vtune gnd 15f
Cw_ivco ivco gnd 20f
Cw_idiv16 idiv16 gnd 20f
Cw_idiv8 idiv8 gnd 20f
Cw_idiv32 idiv32 gnd 20f
Cw_ibuf ibuf gnd 20f
Cw_ic2c ic2c gnd 20f
Cw_icp icp gnd 20f
Cw_iwin iwin gnd 20f
Cw_vpreset vpreset gnd 10f
.ends pll16g_loop

* synthesizer
.subckt pll16g ref fb out_p out_n vtune b0 b1 b2 b3 b4 cp_en force_down vt_preset trim0 trim1
+ pd_n win_en vt_hi vt_lo vcca vdd gnd
Xoscillator vtune b0 b1 b2 b3 b4 div32_p div32_n out_p out_n
+ ivco idiv16 idiv8 idiv32 ibuf vcca gnd pll16g_oscillator
Xloop ref fb div32_p div32_n vtune cp_en force_down vt_preset trim0 trim1
+ pd_n win_en vt_hi vt_lo ivco idiv16 idiv8 idiv32 ibuf vcca vdd gnd pll16g_loop
.ends pll16g

pll16g divider chain delay for the loop model

* run setup from benches/model.sh: bank bits, tuning voltage and the divider start state
.include header.spice
.include cells.spice
.include pll16g.sp
.include divider_params.spice

* supplies
vvcca vcca 0 {vcca}
vvdd vdd 0 {vdd}

* bias cell, with the pump and window outputs into their receivers' levels
renable vdd pd_n 1k
xbias pd_n ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin vref_lo vref_hi vpreset vcca 0 bias
vicp_load icp 0 0.75
viwin_load iwin 0 0.92
cwire_ivco ivco 0 20f
cwire_idiv16 idiv16 0 20f
cwire_idiv8 idiv8 0 20f
cwire_idiv32 idiv32 0 20f
cwire_ibuf ibuf 0 20f
cwire_ic2c ic2c 0 20f

* held tuning voltage through the filter's output resistance
vtune_source tune_drive 0 {tune}
rtune tune_drive vtune 4k

* bank code
vbit0 b0 0 {vdd*bit0}
vbit1 b1 0 {vdd*bit1}
vbit2 b2 0 {vdd*bit2}
vbit3 b3 0 {vdd*bit3}
vbit4 b4 0 {vdd*bit4}

* oscillator, dividers and converter as in the synthesizer
xoscillator vtune b0 b1 b2 b3 b4 div32_p div32_n out_p out_n
+ ivco idiv16 idiv8 idiv32 ibuf vcca 0 pll16g_oscillator
xc2c div32_p div32_n fb ic2c vcca vdd 0 cml2cmos
cwire_div32_p div32_p 0 4f
cwire_div32_n div32_n 0 4f

* loads: 100 fF a side on the buffer, the detector input, its wire and the logic clock pin on fb
cout_p out_p 0 100f
cout_n out_n 0 100f
cfb fb 0 13f

.options method=trap rshunt=1e10
* KLU took 75 s in place of 100 at typical and gave the same edges and levels to the last digit.
.options klu
.tran 1.25p 7.5n 0 1.25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep only the vectors that the edges and levels read, which took 27 s in place of 30 at slow with the same data
save v(xoscillator.tank_p) v(xoscillator.tank_n) v(xoscillator.div8_p) v(xoscillator.div8_n)
+ v(xoscillator.div4_p) v(xoscillator.div4_n) v(xoscillator.xdiv32.half_p) v(xoscillator.xdiv32.half_n)
+ v(xoscillator.xdiv32.quarter_p) v(xoscillator.xdiv32.quarter_n) v(div32_p) v(div32_n) v(fb) v(vdd)
run

* Edges of every stage over the last 3.5 ns
let tank = v(xoscillator.tank_p) - v(xoscillator.tank_n)
let div8 = v(xoscillator.div8_p) - v(xoscillator.div8_n)
let div4 = v(xoscillator.div4_p) - v(xoscillator.div4_n)
let half = v(xoscillator.xdiv32.half_p) - v(xoscillator.xdiv32.half_n)
let quarter = v(xoscillator.xdiv32.quarter_p) - v(xoscillator.xdiv32.quarter_n)
let divided = v(div32_p) - v(div32_n)
let fb_centred = v(fb) - v(vdd)/2
wrdata divider.data tank div8 div4 half quarter divided fb_centred

* Divider output levels after the chain has settled
let out_high = -1
let out_low = -1
meas tran out_high max v(div32_p) from=4n
meas tran out_low min v(div32_p) from=4n
if out_high > out_low & out_low > 0
  echo "div32_high_v = $&out_high"
  echo "div32_low_v = $&out_low"
end
.endc
.end

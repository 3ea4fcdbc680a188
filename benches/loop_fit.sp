pll16g oscillator and divider points for the loop model

* run setup from benches/loop.sh
.include header.spice
.include cells.spice
.include pll16g.sp
.include fit_params.spice

* supplies
Vvcca vcca 0 {vcca}
Vvdd vdd 0 {vdd}

* bias cell with its pump and window outputs into their receivers' levels
Xbias vdd ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin vref_lo vref_hi vpreset vcca 0 bias
Vicp_load icp 0 0.75
Viwin_load iwin 0 0.92

* held tuning voltage through the filter's output resistance
Vtune tune_source 0 {fit_vtune}
Rtune tune_source vtune 4k

* bank code
Vb0 b0 0 {vdd*bit0}
Vb1 b1 0 {vdd*bit1}
Vb2 b2 0 {vdd*bit2}
Vb3 b3 0 {vdd*bit3}
Vb4 b4 0 {vdd*bit4}

* oscillator, dividers and converter as in the synthesizer
Xoscillator vtune b0 b1 b2 b3 b4 div32_p div32_n out_p out_n
+ ivco idiv16 idiv8 idiv32 ibuf vcca 0 pll16g_oscillator
Xc2c div32_p div32_n fb ic2c vcca vdd 0 cml2cmos
Cw_div32_p div32_p 0 4f
Cw_div32_n div32_n 0 4f

* loads: 100 fF per side on the buffer, detector input and wire on fb
Cout_p out_p 0 100f
Cout_n out_n 0 100f
Cfb fb 0 12f

* The kit leaves KLU off as unsafe for some runs. Here it gave the default solver's frequency,
* delay and levels to every printed digit.
.options method=trap rshunt=1e10 klu
.tran 1.25p {fit_stop} 0 1.25p

.control
set num_threads=1
run
let tank = v(xoscillator.tank_p) - v(xoscillator.tank_n)
let divided = v(div32_p) - v(div32_n)
let fb_centred = v(fb) - v(vdd)/2

* oscillator frequency over 64 periods from 1.5 ns
* The tank still slows by about 0.2 MHz a nanosecond here, so a window that ends earlier reads a
* higher frequency. This one read 0.22 to 0.25 MHz above the 64 periods from 2.5 ns at typical.
meas tran first_rise when tank=0 rise=24
meas tran last_rise when tank=0 rise=88
if (last_rise > first_rise)
  let freq_ghz = 64/(last_rise - first_rise)/1e9
  print freq_ghz
end

* divider output levels and converter delay, after the dividers have settled
meas tran divided_rise when divided=0 rise=1 td=3n
meas tran fb_rise when fb_centred=0 rise=1 td=$&divided_rise
meas tran out_high max v(div32_p) from=3n
meas tran out_low min v(div32_p) from=3n
if (fb_rise > divided_rise)
  let c2c_delay_ps = (fb_rise - divided_rise)/1e-12
  let div32_high_v = out_high
  let div32_low_v = out_low
  print c2c_delay_ps div32_high_v div32_low_v
end
.endc
.end

pll16g oscillator and divider points for the loop model

* run setup from benches/loop.sh
.include header.spice
.include cells.spice
.include stdcells.spice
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

* bank code from the logic's buffers
Xbuf_b0 b0 b0_source vdd 0 sg13g2_buf_2
Vb0 b0_source 0 {vdd*bit0}
Xbuf_b1 b1 b1_source vdd 0 sg13g2_buf_2
Vb1 b1_source 0 {vdd*bit1}
Xbuf_b2 b2 b2_source vdd 0 sg13g2_buf_2
Vb2 b2_source 0 {vdd*bit2}
Xbuf_b3 b3 b3_source vdd 0 sg13g2_buf_2
Vb3 b3_source 0 {vdd*bit3}
Xbuf_b4 b4 b4_source vdd 0 sg13g2_buf_2
Vb4 b4_source 0 {vdd*bit4}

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

* tank difference for the snapshot's stop condition
Btank_difference tank_difference 0 v = v(xoscillator.tank_p) - v(xoscillator.tank_n)

* The kit leaves KLU off as unsafe for some runs. Here it gave the default solver's frequency,
* delay and levels to every printed digit.
.options method=trap rshunt=1e10 klu
* The bank gates' rail can take the operating point past the default 100 iterations, as it did in the model bench.
.options itl1=400
.tran 1.25p {fit_stop} 0 1.25p
.csparam settle_from={settle_from}
.csparam snapshot_lead={snapshot_lead}

.control
set num_threads=1

* only what the measures read, since wrnodev takes the state from the circuit and not from the data
save v(xoscillator.tank_p) v(xoscillator.tank_n) v(div32_p) v(div32_n) v(fb) v(vdd) v(tank_difference)

* pause at the end of the settling time of a long run
if settle_from > 0
  stop when time > $&settle_from
end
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

if settle_from > 0
  let now = time[length(time) - 1]
  echo fit: paused at $&now s
  if now lt settle_from - 1p
    echo fit: paused before the end of the settling time, so the run failed
    quit 1
  end

* settled frequency over the last 128 periods
  let window_from = settle_from - 8.2n
  let settled_first = -1
  let settled_last = -1
  meas tran settled_first when tank=0 rise=1 td=$&window_from
  meas tran settled_last when tank=0 rise=129 td=$&window_from
  if settled_first lt window_from or settled_last le settled_first
    echo fit: no 128 tank periods before the end of the settling time, so the run failed
    quit 1
  end
  let settled_freq_ghz = 128/(settled_last - settled_first)/1e9

* stop at a tank crossing snapshot_lead ahead of an fb edge
* At a crossing the coil holds nearly all of the tank's energy as current, which the snapshot keeps
* as the voltage of the coil's own series node. The next run starts the tank from it.
  let fb_from = settle_from - 2.05n
  let fb_last = -1
  meas tran fb_last when fb_centred=0 rise=1 td=$&fb_from
  if fb_last lt fb_from
    echo fit: no fb edge before the end of the settling time, so the run failed
    quit 1
  end
  let fb_period = 32/(settled_freq_ghz*1e9)
  let snapshot_from = fb_last + fb_period - snapshot_lead
  dowhile snapshot_from lt now + 50p
    let snapshot_from = snapshot_from + fb_period
  end
  delete all
  stop when time > $&snapshot_from when v(tank_difference) > 0 when v(tank_difference) < 0.12
  resume
  let snapshot = time[length(time) - 1]
  echo fit: paused at $&snapshot s
  if snapshot lt snapshot_from or snapshot gt snapshot_from + 100p
    echo fit: no tank crossing within 100 ps of $&snapshot_from s, so the run failed
    quit 1
  end
  wrnodev settled.ic

* first fb edge after the snapshot, from the same run
  let fb_stop = snapshot + snapshot_lead + 300p
  delete all
  stop when time > $&fb_stop
  resume
  let now = time[length(time) - 1]
  echo fit: paused at $&now s
  let fb_centred = v(fb) - v(vdd)/2
  let fb_next = -1
  meas tran fb_next when fb_centred=0 rise=1 td=$&snapshot
  if fb_next lt snapshot
    echo fit: no fb edge after the snapshot, so the run failed
    quit 1
  end
  let snapshot_ns = snapshot*1e9
  let first_fb_ns = (fb_next - snapshot)*1e9
  print settled_freq_ghz snapshot_ns first_fb_ns
end
rusage tranpoints traniter
.endc
.end

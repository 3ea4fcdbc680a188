* CML to CMOS converter bench

.include ../circuits/cml2cmos.sp
.include ../circuits/pfd.sp
.param vcca=2.5 vdd=1.2
.param period=2n edge=50p swing=0.3

* Supplies
* The PFD has its own vdd source, so the converter's current is read alone.
vsupply_vcca vcca 0 {vcca}
vsupply_vdd vdd 0 {vdd}
vsupply_load vdd_load 0 {vdd}
vbias_supply vcca_bias 0 {vcca}
ibias vcca_bias ibias 100u

* Drive as the last divider stage does
* Its output stage switches 0.3 mA into 1 kOhm loads, so each side swings 0.3 V below vcca.
vdivider_p divider_p 0 pulse({vcca-swing} {vcca} 0 {edge} {edge} {period/2-edge} {period})
vdivider_n divider_n 0 pulse({vcca} {vcca-swing} 0 {edge} {edge} {period/2-edge} {period})
rdivider_p divider_p in_p 1k
rdivider_n divider_n in_n 1k
cwire_in_p in_p 0 4f
cwire_in_n in_n 0 4f

* Converter
xconverter in_p in_n fb ibias vcca vdd 0 cml2cmos

* Load as in the loop, with the PFD, the fb wire and the logic clock pin
vreference reference_source 0 pulse(0 {vdd} 0.15n 30p 30p {period/2-30p} {period})
rreference reference_source ref 100
xpfd ref fb up up_n dn dn_n vdd_load 0 pfd
cwire_fb fb 0 8f
cclock_pin fb 0 5f

.control
set noaskquit

* Run 26 cycles
* The coupling caps settle with a 13 ns time constant, so 17 cycles pass before the first measurement.
* Steps of 2 ps put 10 to 20 points on each 10 to 90% fb edge.
tran 2p 52n 0 2p
let half = v(vdd)[0] / 2
let in_diff = v(in_p) - v(in_n)
let failures = 0

* Time 8 cycles of fb
let t_first = -1
meas tran t_first when v(fb)=$&half rise=1 td=34n
if t_first < 0
  let failures = failures + 1
end
let t_start = t_first
let high_sum = 0
repeat 8
  let t_fall = -1
  let t_next = -1
  meas tran t_fall when v(fb)=$&half fall=1 td=$&t_start
  meas tran t_next when v(fb)=$&half rise=1 td=$&t_fall
  if t_fall < t_start or t_next < t_fall
    let failures = failures + 1
  end
  let high_sum = high_sum + t_fall - t_start
  let t_start = t_next
end

* Time the fb edges at the detector pin
let low_level = v(vdd)[0] * 0.1
let high_level = v(vdd)[0] * 0.9
let rise_start = -1
let rise_end = -1
let fall_start = -1
let fall_end = -1
meas tran rise_start when v(fb)=$&low_level rise=1 td=34n
meas tran rise_end when v(fb)=$&high_level rise=1 td=$&rise_start
meas tran fall_start when v(fb)=$&high_level fall=1 td=34n
meas tran fall_end when v(fb)=$&low_level fall=1 td=$&fall_start
if rise_start < 0 or rise_end < rise_start or fall_start < 0 or fall_end < fall_start
  let failures = failures + 1
end
let fb_edge_ps = (rise_end - rise_start) * 1e12
if fall_end - fall_start > rise_end - rise_start
  let fb_edge_ps = (fall_end - fall_start) * 1e12
end

* Time the delays and the currents
let delay_rise = -1
let delay_fall = -1
let supply_vdd = 1
let supply_vcca = 1
meas tran delay_rise trig in_diff val=0 rise=1 td=34n targ v(fb) val=$&half rise=1 td=34n
meas tran delay_fall trig in_diff val=0 fall=1 td=34n targ v(fb) val=$&half fall=1 td=34n
meas tran supply_vdd avg i(vsupply_vdd) from=$&t_first to=$&t_start
meas tran supply_vcca avg i(vsupply_vcca) from=$&t_first to=$&t_start
if delay_rise < 0 or delay_fall < 0 or supply_vdd > 0
  let failures = failures + 1
end

* Report
let duty_pct = high_sum / (t_start - t_first) * 100
let delay_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let i_vdd_ua = -supply_vdd * 1e6
let i_vcca_ua = abs(supply_vcca) * 1e6
let ibias_v = v(ibias)[0]
if failures = 0
  echo "duty_pct = $&duty_pct"
  echo "fb_edge_ps = $&fb_edge_ps"
  echo "delay_ps = $&delay_ps"
  echo "delay_fall_ps = $&delay_fall_ps"
  echo "i_vdd_ua = $&i_vdd_ua"
  echo "i_vcca_ua = $&i_vcca_ua"
  echo "ibias_v = $&ibias_v"
else
  echo "error: $&failures measurements failed, so no figure is printed"
  quit 1
end
rusage totalcputime
.endc

.end

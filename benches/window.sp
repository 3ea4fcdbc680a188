Window comparator bench

.param vdd=1.2 vcca=2.5
* Gear with rshunt, because trap stopped at fast with a collapsed time step at an enable edge
.options num_threads=1 method=gear rshunt=1e12

* Make the supplies
vsupply_vcca vcca 0 {vcca}
vsupply_vdd vdd 0 {vdd}
vsupply_bias vcca_bias 0 {vcca}

* Feed the bias from the bias cell
* The cell has its own supply, so that the window current is read alone.
vbias_enable bias_enable 0 {vdd}
rbias_enable bias_enable pd_n 1k
xbias pd_n ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin_source vref_lo vref_hi vpreset vcca_bias 0 bias
vload_ivco ivco 0 1.0
vload_idiv16 idiv16 0 1.0
vload_idiv8 idiv8 0 1.0
vload_idiv32 idiv32 0 1.0
vload_ibuf ibuf 0 1.0
vload_ic2c ic2c 0 1.0
vload_icp icp 0 1.0
cwire_iwin iwin 0 20f
* Sense the bias current
viwin_sense iwin_source iwin 0
cwire_vref_lo vref_lo 0 5f
cwire_vref_hi vref_hi 0 5f
cwire_vpreset vpreset 0 10f

* Drive the tuning voltage
* It sits mid-window for the operating point, and the control section loads the triangle and the steps.
vtune_source vtune_drive 0 ac 1 pwl(0 1.15 25u 1.15)
rtune vtune_drive filter_in 1k
xfilter filter_in vtune 0 loop_filter
cwire_vtune vtune 0 15f
* Sense the pin current
vtune_sense vtune vtune_pin 0

* Drive en
* Hold en low at first and again on the 2.0 V plateau, to check the forced outputs both times.
ven_source en_drive 0 pwl(0 0 10u 0 10.1u {vdd} 1050u {vdd} 1050.1u 0 1070u 0 1070.1u {vdd})
ren en_drive en 1k
cwire_en en 0 3f

* Place the window
xdut vtune_pin vref_lo vref_hi en vt_hi vt_lo iwin vcca vdd 0 window

* Load the outputs like flip-flop inputs
cload_high vt_hi 0 5f
cload_low vt_lo 0 5f

.control
set num_threads=1

* Measure the load on vtune
* The load is taken with the comparators awake at both ends and the middle of the range, and the largest is kept.
op
let iwin_pin = v(iwin)
let iwin_current = 1e6*i(viwin_sense)
let vref_lo_pin = v(vref_lo)
let vref_hi_pin = v(vref_hi)
let supply = v(vdd)
set iwin_value = "$&iwin_pin"
set iwin_current_value = "$&iwin_current"
set vref_lo_value = "$&vref_lo_pin"
set vref_hi_value = "$&vref_hi_pin"
set vdd_value = "$&supply"
alter @ven_source[pwl] = [ 0 $vdd_value 25u $vdd_value ]
set vtune_load_value = 0
set vtune_dc_value = 0
foreach level 0.3 1.15 2.0
  alter @vtune_source[pwl] = [ 0 $level 25u $level ]
  op
  let leak = 1e9*abs(i(vtune_sense))
  if leak gt $vtune_dc_value
    set vtune_dc_value = "$&leak"
  end
  ac lin 1 1meg 1meg
  let admittance = i(vtune_sense)/v(vtune_pin)
  let load = 1e15*imag(admittance)/(2*pi*1e6)
  if load gt $vtune_load_value
    set vtune_load_value = "$&load"
  end
end
alter @ven_source[pwl] = [ 0 0 10u 0 10.1u $vdd_value 1050u $vdd_value 1050.1u 0 1070u 0 1070.1u $vdd_value ]

* Run the triangle
* A 1.7 V/ms triangle through 1 kohm into the loop filter, so kickback lands on its real output node.
* A 0.2 us step limit holds the trip points to 0.1 mV, and coarser steps shift them by about 1 mV.
alter @vtune_source[pwl] = [ 0 0.3 40u 0.3 1040u 2.0 1100u 2.0 2100u 0.3 2120u 0.3 ]
tran 0.1u 2120u 0 0.2u
let half_vdd = $vdd_value/2

* Measure trip times, currents and forced outputs
let time_high_set = -1
let time_high_clear = -1
let time_low_set = -1
let time_low_clear = -1
let time_wake = -1
let ivcca_mid = -1
let ivcca_off = -1
let ivdd_mid = -1
let high_off_max = -1
let low_off_max = -1
meas tran time_high_set when v(vt_hi)=$&half_vdd rise=1 from=40u to=1040u
meas tran time_low_clear when v(vt_lo)=$&half_vdd fall=1 from=40u to=1040u
meas tran time_high_clear when v(vt_hi)=$&half_vdd fall=1 from=1100u to=2100u
meas tran time_low_set when v(vt_lo)=$&half_vdd rise=1 from=1100u to=2100u
meas tran time_wake when v(vt_lo)=$&half_vdd rise=1 from=10u to=40u
meas tran ivcca_mid avg i(vsupply_vcca) from=530u to=550u
meas tran ivdd_mid avg i(vsupply_vdd) from=530u to=550u
meas tran ivcca_off avg i(vsupply_vcca) from=2u to=9u
meas tran low_off_max max v(vt_lo) from=1u to=9u
meas tran high_off_max max v(vt_hi) from=1055u to=1069u

* Measure kickback and the thin-oxide swing
let deviation = 1000*abs(v(vtune)-v(vtune_drive))
let kick_rise = -1
let kick_fall = -1
meas tran kick_rise max deviation from=40u to=1040u
meas tran kick_fall max deviation from=1100u to=2100u
let kick_enable = vecmax(deviation)
set kick_enable_value = "$&kick_enable"
let thin = vecmax(v(xdut.high_shift))
let thin = max(thin, vecmax(v(xdut.high_shift_n)))
let thin = max(thin, vecmax(v(xdut.low_shift)))
let thin = max(thin, vecmax(v(xdut.low_shift_n)))
let thin = max(thin, vecmax(v(xdut.high_gate)))
let thin = max(thin, vecmax(v(xdut.low_gate)))
let thin = max(thin, vecmax(v(xdut.enable_n)))
set thin_value = "$&thin"

* Check every measure
let valid = 1
if time_high_set lt 0 | time_high_clear lt 0 | time_low_set lt 0 | time_low_clear lt 0 | time_wake lt 0
  let valid = 0
end
if ivcca_mid eq -1 | ivcca_off eq -1 | ivdd_mid eq -1 | high_off_max eq -1 | low_off_max eq -1
  let valid = 0
end
if kick_rise lt 0 | kick_fall lt 0
  let valid = 0
end
set triangle_valid = "$&valid"

* Convert to trip voltages
if $triangle_valid eq 1
  let tune_high_set = -1
  let tune_high_clear = -1
  let tune_low_set = -1
  let tune_low_clear = -1
  meas tran tune_high_set find v(vtune_drive) at=$&time_high_set
  meas tran tune_high_clear find v(vtune_drive) at=$&time_high_clear
  meas tran tune_low_set find v(vtune_drive) at=$&time_low_set
  meas tran tune_low_clear find v(vtune_drive) at=$&time_low_clear
  if tune_high_set lt 0 | tune_high_clear lt 0 | tune_low_set lt 0 | tune_low_clear lt 0
    set triangle_valid = 0
  end
end
if $triangle_valid eq 1
  let hyst_high = 1000*(tune_high_set - tune_high_clear)
  let hyst_low = 1000*(tune_low_clear - tune_low_set)
  let hyst_min = min(hyst_high, hyst_low)
  let hyst_max = max(hyst_high, hyst_low)
  let ivcca_ua = -1e6*ivcca_mid
  let ivcca_off_ua = -1e6*ivcca_off
  let ivdd_ua = -1e6*ivdd_mid
  let off_output = 1000*max(high_off_max, low_off_max)
  let kick = max(kick_rise, kick_fall)
  let wake = 1e6*(time_wake - 10.05e-6)
  let step_high = tune_high_set + 0.05
  let step_low = tune_low_set - 0.05
  set high_value = "$&tune_high_set"
  set high_release_value = "$&tune_high_clear"
  set low_value = "$&tune_low_set"
  set low_release_value = "$&tune_low_clear"
  set hyst_high_value = "$&hyst_high"
  set hyst_low_value = "$&hyst_low"
  set hyst_min_value = "$&hyst_min"
  set hyst_max_value = "$&hyst_max"
  set ivcca_value = "$&ivcca_ua"
  set ivcca_off_value = "$&ivcca_off_ua"
  set ivdd_value = "$&ivdd_ua"
  set off_value = "$&off_output"
  set kick_value = "$&kick"
  set wake_value = "$&wake"
  set step_high_value = "$&step_high"
  set step_low_value = "$&step_low"
end

* Run the 50 mV overdrive steps
* The source resistor drops to 10 ohm so that the filter's input capacitor does not slow the step.
* Each delay runs from the moment vtune passes the measured trip point to the output crossing vdd/2.
set delay_valid = 0
if $triangle_valid eq 1
  alter @vtune_source[pwl] = [ 0 1.15 5u 1.15 5.001u $step_high_value 10u $step_high_value 10.001u 1.15 15u 1.15 15.001u $step_low_value 20u $step_low_value 20.001u 1.15 25u 1.15 ]
  alter @ven_source[pwl] = [ 0 $vdd_value 25u $vdd_value ]
  alter rtune = 10
  tran 0.1n 25u 0 5n
  let half_vdd = $vdd_value/2
  let cross_high = -1
  let cross_low = -1
  let out_high = -1
  let out_low = -1
  meas tran cross_high when v(vtune)=$high_value rise=1 from=4u to=6u
  meas tran out_high when v(vt_hi)=$&half_vdd rise=1 from=4u to=10u
  meas tran cross_low when v(vtune)=$low_value fall=1 from=14u to=16u
  meas tran out_low when v(vt_lo)=$&half_vdd rise=1 from=14u to=20u
  if cross_high gt 0 & cross_low gt 0 & out_high gt 0 & out_low gt 0
    let delay_high = 1e9*(out_high - cross_high)
    let delay_low = 1e9*(out_low - cross_low)
    let delay = max(delay_high, delay_low)
    set delay_high_value = "$&delay_high"
    set delay_low_value = "$&delay_low"
    set delay_value = "$&delay"
    set delay_valid = 1
  end
end

* Print the figures
if $triangle_valid eq 1
  echo "high_v = $high_value"
  echo "high_release_v = $high_release_value"
  echo "low_v = $low_value"
  echo "low_release_v = $low_release_value"
  echo "hyst_high_mv = $hyst_high_value"
  echo "hyst_low_mv = $hyst_low_value"
  echo "hyst_min_mv = $hyst_min_value"
  echo "hyst_max_mv = $hyst_max_value"
  echo "ivcca_ua = $ivcca_value"
  echo "ivcca_off_ua = $ivcca_off_value"
  echo "ivdd_ua = $ivdd_value"
  echo "off_output_mv = $off_value"
  echo "kick_mv = $kick_value"
  echo "wake_us = $wake_value"
end
if $delay_valid eq 1
  echo "delay_high_ns = $delay_high_value"
  echo "delay_low_ns = $delay_low_value"
  echo "delay_ns = $delay_value"
end
echo "vref_lo_v = $vref_lo_value"
echo "vref_hi_v = $vref_hi_value"
echo "iwin_v = $iwin_value"
echo "iwin_ua = $iwin_current_value"
echo "vtune_load_ff = $vtune_load_value"
echo "vtune_dc_na = $vtune_dc_value"
echo "kick_enable_mv = $kick_enable_value"
echo "thin_oxide_max_v = $thin_value"

* Report the run time
rusage totalcputime
.endc

.end

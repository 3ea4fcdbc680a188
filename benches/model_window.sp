pll16g window thresholds, preset and tuning load for the loop model

* run setup from benches/model.sh: whether the triangle runs, as a netlist and a control parameter
.include header.spice
.include cells.spice
.include window_params.spice

* supplies
vsupply_vcca vcca 0 {vcca}
vsupply_vdd vdd 0 {vdd}

* bias cell, with the outputs that no block here takes held at a receiver's level
renable vdd pd_n 1k
xbias pd_n ivco ihold ihold ihold ihold ihold ihold iwin vref_lo vref_hi vpreset vcca 0 bias
vhold ihold 0 1.0
cwire_ivco ivco 0 20f
cwire_iwin iwin 0 20f
cwire_vref_lo vref_lo 0 5f
cwire_vref_hi vref_hi 0 5f
cwire_vpreset vpreset 0 10f

* tuning voltage through 1 kOhm into the filter, so kickback lands on its real output node
vtune_source tune_drive 0 dc 1.15 ac 1 pwl(0 1.15 1u 1.15)
rtune tune_drive filter_in 1k
xfilter filter_in vtune 0 loop_filter
cwire_vtune vtune 0 15f
vtune_sense vtune tune_pin 0

* window, enabled, into flip-flop inputs
renable_window vdd window_en 1k
xwindow tune_pin vref_lo vref_hi window_en vt_hi vt_lo iwin vcca vdd 0 window
cload_high vt_hi 0 5f
cload_low vt_lo 0 5f

* oscillator at code 16 on the same node for the preset run, which reads its load
* The triangle run leaves it out and holds its bias input at the mirror's level. With the oscillator
* in, its varactors' non-quasi-static model, or the bias cell's HBT next to it, stopped the run with a
* time step too small at one corner or another under every integration setting tried.
.if (triangle_run == 0)
vbit_low bit_low 0 0
vbit_high bit_high 0 {vdd}
xcoil tank_p tank_n vcca coil
xcore tank_p tank_n tune_pin bit_low bit_low bit_low bit_low bit_high ivco vcca 0 vco_core
rtank_short tank_p tank_n 1e9
.else
vhold_ivco ivco 0 1.2
.endif

.options method=gear rshunt=1e12

.control
set num_threads=1

* Preset voltage and the load on vtune
* The load is the pin current at 1 MHz over the pin voltage, read beyond the filter. The triangle run
* leaves them to the first run, which the bench starts alone.
if triangle = 0
  op
  let preset = v(vpreset)
  echo "vpreset_v = $&preset"
  ac lin 1 1meg 1meg
  let load = imag(i(vtune_sense)/v(tune_pin))/(2*pi*1e6)
  echo "tune_load_f = $&load"
  quit
end

* Run the triangle
* 1.7 V/ms across both thresholds and back. A 0.2 us step limit holds the trip points to about 0.1 mV.
alter @vtune_source[pwl] = [ 0 0.45 20u 0.45 820u 1.81 840u 1.81 1640u 0.45 ]
tran 0.1u 1640u 0 0.2u
let half = v(vdd)[0]/2
let high_set = -1
let high_clear = -1
let low_set = -1
let low_clear = -1
meas tran high_set when v(vt_hi)=$&half rise=1 from=20u to=820u
meas tran low_clear when v(vt_lo)=$&half fall=1 from=20u to=820u
meas tran high_clear when v(vt_hi)=$&half fall=1 from=840u to=1640u
meas tran low_set when v(vt_lo)=$&half rise=1 from=840u to=1640u
if high_set > 0 & high_clear > 0 & low_set > 0 & low_clear > 0
  let high_set_v = 0
  let high_clear_v = 0
  let low_set_v = 0
  let low_clear_v = 0
  meas tran high_set_v find v(tune_drive) at=$&high_set
  meas tran high_clear_v find v(tune_drive) at=$&high_clear
  meas tran low_set_v find v(tune_drive) at=$&low_set
  meas tran low_clear_v find v(tune_drive) at=$&low_clear
  if high_set_v > 0 & high_clear_v > 0 & low_set_v > 0 & low_clear_v > 0
    echo "window_high_v = $&high_set_v"
    echo "window_high_release_v = $&high_clear_v"
    echo "window_low_v = $&low_set_v"
    echo "window_low_release_v = $&low_clear_v"
  else
    echo "window: the drive voltage at a trip point could not be read"
  end
else
  echo "window: a comparator did not trip on the triangle"
end
.endc
.end

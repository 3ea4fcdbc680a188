Charge pump testbench

.options num_threads=1 method=trap
.param vstart=1.15
.param lead=0.7n
.param drift=10p

* Supplies
* The pump has its own sources, so the supply figures read its currents apart from the PFD and the converter.
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_vdd vdd 0 {vdd}
vsupply_vcca vcca 0 {vcca}
vsupply_converter vdd_converter 0 {vdd}

* Bias block outputs
ibias_cp vcca icp 100u
ibias_converter vcca converter_bias 100u
vpreset_source preset_drive 0 1.15
rpreset preset_drive vpreset 10k

* Control bits through 1 kohm
vcontrol_on control_on 0 {vdd}
rcp_en control_on cp_en 1k
rforce_down force_down 0 1k
rvt_preset vt_preset 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k

* Reference through 50 ohm with 30 ps edges
vref ref_source 0 pulse(0 {vdd} {1n-15p} 30p 30p {1n-30p} 2n)
rref ref_source ref 50

* Drive the converter as the last divider stage does
* Its output stage switches 0.3 mA into 1 kohm loads, so each side swings 0.3 V below vcca with 50 ps edges.
* The period is drift longer than the reference, so fb slides later by drift every cycle and one run sweeps the phase.
vdivider_p divider_p 0 pulse({vcca-0.3} {vcca} {lead} 50p 50p {1n+drift/2-50p} {2n+drift})
vdivider_n divider_n 0 pulse({vcca} {vcca-0.3} {lead} 50p 50p {1n+drift/2-50p} {2n+drift})
rdivider_p divider_p converter_p 1k
rdivider_n divider_n converter_n 1k
cwire_converter_p converter_p 0 4f
cwire_converter_n converter_n 0 4f
xconverter converter_p converter_n fb converter_bias vcca vdd_converter 0 cml2cmos

* Load fb as in the loop
cwire_fb fb 0 8f
cclock_pin fb 0 5f

* Devices under test
xpfd ref fb up up_n dn dn_n vdd_pfd 0 pfd
xpump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset pump_out vcca vdd 0 pump
vsense pump_out filter_in 0
xfilter filter_in vtune 0 loop_filter

* Ground as a node, for the oxide check
vground ground 0 0

* Wire estimates
cwire_pump_out pump_out 0 10f
cwire_vtune vtune 0 15f

* Oscillator tuning input estimate
* The vco_core tuning input is a 0.9 kohm series rppd into about 0.3 pF.
rvco_tune vtune vco_tune 900
cvco_tune vco_tune 0 0.3p

* Window comparator input estimate
cwindow vtune 0 5f

* Start the filter at its tuning voltage
.ic v(filter_in)={vstart} v(vtune)={vstart} v(xfilter.zero)={vstart} v(vco_tune)={vstart}

* Start the PFD in its reset state
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

* Start the converter coupling charged
* Its inputs start with divider_p low, and the coupling settles with a 13 ns time constant.
.ic v(xconverter.gate_p)={0.8*vdd-0.14} v(xconverter.gate_n)={0.8*vdd+0.14}

.control
set num_threads=1
let supply = @vsupply_vdd[dc]
let half = supply/2
let runs = 0

* Keep results in vectors made here
* Vectors made after an analysis belong to its plot, which is destroyed before the next one.
let tunes = vector(3)
let tunes[0] = 1.15
let tunes[1] = 0.555
let tunes[2] = 1.745
let offsets = 0*vector(3)
let gains = 0*vector(3)
let lock = 0*vector(3)
let result = 0*vector(2)
let converter_delay = 0
let limits = 0*vector(2)
let oxide_max_v = 0
set oxide_pair = none

* List the thin-oxide gate pairs
* Each gate is paired with the source and the drain of its device. The four drivers follow from their input and kick,
* and the restore drivers close the list. The restore switches are thick oxide.
set driver_inputs = ( xpump.xluo.xidrive.input xpump.xlui.xidrive.input xpump.xldo.xidrive.input xpump.xldi.xidrive.input )
set driver_firsts = ( xpump.xluo.xidrive.first xpump.xlui.xidrive.first xpump.xldo.xidrive.first xpump.xldi.xidrive.first )
set driver_seconds = ( xpump.xluo.second xpump.xlui.second xpump.xldo.second xpump.xldi.second )
set driver_kicks = ( xpump.xluo.kick xpump.xlui.kick xpump.xldo.kick xpump.xldi.kick )
set logic_gates = ( trim0 trim0 trim0 trim1 trim1 trim1 trim0 trim0 trim0 force_down force_down force_down )
set logic_others = ( xpump.trim0_n vdd ground xpump.trim1_n vdd ground xpump.trim_b vdd ground xpump.force_n vdd ground )
set logic_gates = ( $logic_gates xpump.up_enable_n xpump.up_enable_n xpump.up_enable_n vt_preset vt_preset vt_preset )
set logic_others = ( $logic_others xpump.up_enable vdd ground xpump.preset_n vdd ground )
set logic_gates = ( $logic_gates trim0 trim0 trim0 trim1 trim1 trim1 trim1 )
set logic_others = ( $logic_others xpump.trim_a vdd xpump.xga.mid xpump.trim_a vdd xpump.xga.mid ground )
set logic_gates = ( $logic_gates cp_en cp_en cp_en xpump.force_n xpump.force_n xpump.force_n xpump.force_n )
set logic_others = ( $logic_others xpump.up_enable_n vdd xpump.xgup.mid xpump.up_enable_n vdd xpump.xgup.mid ground )
set logic_gates = ( $logic_gates trim0 trim0 trim0 trim0 xpump.trim1_n xpump.trim1_n xpump.trim1_n )
set logic_others = ( $logic_others xpump.xgc.mid vdd xpump.trim_c ground xpump.trim_c xpump.xgc.mid ground )
set logic_gates = ( $logic_gates cp_en cp_en cp_en cp_en force_down force_down force_down )
set logic_others = ( $logic_others xpump.xgdn.mid vdd xpump.down_disable ground xpump.down_disable xpump.xgdn.mid ground )
set logic_gates = ( $logic_gates xpump.trim_a xpump.trim_a xpump.trim_b xpump.trim_b xpump.trim_c xpump.trim_c )
set logic_others = ( $logic_others xpump.sa ground xpump.sb ground xpump.sc ground )
set logic_gates = ( $logic_gates xpump.xldo.second xpump.xldo.second xpump.xldo.second xpump.xldi.second xpump.xldi.second xpump.xldi.second )
set logic_others = ( $logic_others xpump.restore_down_out vdd ground xpump.restore_down_idle vdd ground )
let logic_pairs = 58

* Time the converter
* A short run finds the delay from the divider crossing to fb at the detector, which places the phase sweeps.
alterparam vstart = 1.15
reset
tran 20p 8n
let converter_in = v(converter_p) - v(converter_n)
let crossing = -1
let fb_edge = -1
meas tran crossing when converter_in=0 rise=3
meas tran fb_edge when v(fb)=$&half rise=3
if (crossing lt 0) | (fb_edge lt crossing)
  echo "error: no fb edge from the converter"
  quit 1
end
let result[0] = fb_edge - crossing
destroy
let runs = runs + 1
let converter_delay = result[0]
let delay_ps = 1e12*converter_delay
rusage totalcputime
echo "pump: converter delay $&delay_ps ps to the detector pin"

* Sweep the phase at each tuning voltage
* The 16 ns before first_cycle settle the pump, whose gate dividers take 5.6 ns.
* The sweep at 1.15 V covers about -55 to +52 ps, since mismatch samples at slow put its balance point anywhere
* from -9 to +25 ps. The other two run from about 50 ps before that balance point to 18 ps after, and in the same
* samples their balance points lay from 21 ps to 5 ps below it. A cycle beyond 25 ps of a balance point is never
* fitted, so the sweeps end one cycle earlier than before with the same figures.
* Each cycle's net charge is read from 0.5 ns before the reference edge for one period.
* The step is capped at 8 ps. At 20 ps the net charge near balance moved by up to 1.5 fC, about 2 ps of offset,
* when other devices were added to the deck. Against a 5 ps cap at slow, an 8 ps cap moved the offsets by 0.11 to
* 0.37 ps over the nominal run and the 20 mismatch samples, and a 10 ps cap by 0.36 to 0.52 ps on the nominal run
* and samples 4, 11 and 20.
let drift = 10p
let first_cycle = 9
let point = 0
while point lt 3
  let tune = tunes[point]
  if point eq 0
    let start_phase = -65p
    let last_cycle = 20
  else
    let start_phase = offsets[0] - 60p
    let last_cycle = 16
  end
  let lead = start_phase + 1n - 25p - converter_delay - (first_cycle - 1)*drift
  let stop = last_cycle*2n + 0.6n
  alterparam vstart = $&tune
  alterparam lead = $&lead
  reset
  tran 20p $&stop 0 8p
  if time[length(time) - 1] lt stop - 1p
    echo "error: transient at $&tune V stopped early"
    quit 1
  end

  * Track the thin-oxide stress
  * Gate to source and gate to drain of every sg13_lv device in the pump, from the first cycle read.
  let settled = time ge ((first_cycle - 1)*2n)
  let driver = 1
  while driver le 4
    set input = $driver_inputs[$&driver]
    set kick = $driver_kicks[$&driver]
    set first = $driver_firsts[$&driver]
    set second = $driver_seconds[$&driver]
    set gates = ( $input $input $input $first $first $first $second $second $second )
    set others = ( $first vdd ground $second vdd ground $kick vdd ground )
    let pair = 1
    while pair le 9
      set gate = $gates[$&pair]
      set other = $others[$&pair]
      let stress = -1
      let stress = vecmax(abs(v($gate) - v($other))*settled)
      if stress lt 0
        echo "error: no oxide stress read from $gate to $other"
        quit 1
      end
      if stress gt oxide_max_v
        let oxide_max_v = stress
        set oxide_pair = "$gate to $other"
      end
      let pair = pair + 1
    end
    let driver = driver + 1
  end
  let pair = 1
  while pair le logic_pairs
    set gate = $logic_gates[$&pair]
    set other = $logic_others[$&pair]
    let stress = -1
    let stress = vecmax(abs(v($gate) - v($other))*settled)
    if stress lt 0
      echo "error: no oxide stress read from $gate to $other"
      quit 1
    end
    if stress gt oxide_max_v
      let oxide_max_v = stress
      set oxide_pair = "$gate to $other"
    end
    let pair = pair + 1
  end

  * Read phase and net charge cycle by cycle
  let count = last_cycle - first_cycle + 1
  let phases = vector(count)
  let charges = vector(count)
  let edges = vector(count)
  let index = 0
  while index lt count
    let cycle = first_cycle + index
    let ref_at = -1
    let fb_at = -1
    let charge = 1
    meas tran ref_at when v(ref)=$&half rise=$&cycle
    meas tran fb_at when v(fb)=$&half rise=$&cycle
    if (ref_at lt 0) | (fb_at lt 0)
      echo "error: missing ref or fb edge in cycle $&cycle at $&tune V"
      quit 1
    end
    let window_start = ref_at - 0.5n
    let window_end = ref_at + 1.5n
    meas tran charge integ i(vsense) from=$&window_start to=$&window_end
    if abs(charge) gt 0.5p
      echo "error: net charge out of range in cycle $&cycle at $&tune V"
      quit 1
    end
    let phases[index] = fb_at - ref_at
    let charges[index] = charge
    let edges[index] = ref_at
    let index = index + 1
  end

  * Find the balance point
  * A sign change between two cycles gives a first estimate, and a straight line through the cycles within 25 ps of it gives the figure.
  let crossings = 0
  let estimate = 0
  let index = 0
  while index lt count - 1
    if (charges[index] le 0) ne (charges[index + 1] le 0)
      let crossings = crossings + 1
      let estimate = phases[index] - charges[index]*(phases[index + 1] - phases[index])/(charges[index + 1] - charges[index])
    end
    let index = index + 1
  end
  let used = 0
  let below = 0
  let above = 0
  let sum_phase = 0
  let sum_charge = 0
  let index = 0
  while index lt count
    if abs(phases[index] - estimate) le 25p
      let used = used + 1
      let below = below + (phases[index] lt estimate)
      let above = above + (phases[index] gt estimate)
      let sum_phase = sum_phase + phases[index]
      let sum_charge = sum_charge + charges[index]
    end
    let index = index + 1
  end

  * Refuse a balance point the sweep does not bracket
  * A line fitted to cycles on one side only extrapolates, so two cycles are needed on each side of the crossing.
  let sweep_first_ps = 1e12*phases[0]
  let sweep_last_ps = 1e12*phases[count - 1]
  if crossings eq 0
    echo "error: no balance point at $&tune V, the net charge keeps one sign from $&sweep_first_ps to $&sweep_last_ps ps"
    quit 1
  end
  let estimate_ps = 1e12*estimate
  if crossings gt 1
    echo "error: the net charge at $&tune V changes sign $&crossings times between $&sweep_first_ps and $&sweep_last_ps ps"
    quit 1
  end
  if (charges[0] gt 0) | (below lt 2) | (above lt 2)
    echo "error: the sweep at $&tune V from $&sweep_first_ps to $&sweep_last_ps ps does not bracket its balance point near $&estimate_ps ps"
    quit 1
  end

  * Fit the cycles near balance
  let mean_phase = sum_phase/used
  let mean_charge = sum_charge/used
  let covariance = 0
  let variance = 0
  let index = 0
  while index lt count
    if abs(phases[index] - estimate) le 25p
      let covariance = covariance + (phases[index] - mean_phase)*(charges[index] - mean_charge)
      let variance = variance + (phases[index] - mean_phase)^2
    end
    let index = index + 1
  end
  if covariance le 0
    echo "error: a wrong slope near balance at $&tune V"
    quit 1
  end
  let slope = covariance/variance
  let offsets[point] = mean_phase - mean_charge/slope
  let gains[point] = slope

  * Take the ripple and the supply currents at the cycle nearest balance
  * linearize makes a plot of its own, so the window is kept in vectors made before the first analysis.
  if point eq 0
    let nearest = 0
    let index = 0
    while index lt count
      if abs(phases[index] - offsets[0]) lt abs(phases[nearest] - offsets[0])
        let nearest = index
      end
      let index = index + 1
    end
    let window_start = edges[nearest] - 0.5n
    let window_end = edges[nearest] + 3.5n
    let vcca_current = 1
    let vdd_current = 1
    meas tran vcca_current avg i(vsupply_vcca) from=$&window_start to=$&window_end
    meas tran vdd_current avg i(vsupply_vdd) from=$&window_start to=$&window_end
    if (vcca_current ge 0) | (vdd_current ge 0)
      echo "error: supply current measurement failed"
      quit 1
    end
    let lock[0] = vcca_current
    let lock[1] = vdd_current
    let limits[0] = window_start
    let limits[1] = window_end
    linearize v(vtune)
    let first = 0
    while time[first] lt limits[0]
      let first = first + 1
    end
    let span = 0
    while time[first + span] lt limits[1]
      let span = span + 1
    end
    let window = vector(span)
    let stamp = vector(span)
    let index = 0
    while index lt span
      let window[index] = v(vtune)[first + index]
      let stamp[index] = time[first + index] - limits[0]
      let index = index + 1
    end
    let mean_time = mean(stamp)
    let mean_value = mean(window)
    let trend = mean((stamp - mean_time)*(window - mean_value))/mean((stamp - mean_time)*(stamp - mean_time))
    let flat = window - mean_value - trend*(stamp - mean_time)
    let omega = 2*pi*500e6
    let in_phase = 2*mean(flat*cos(omega*stamp))
    let quadrature = 2*mean(flat*sin(omega*stamp))
    let lock[2] = sqrt(in_phase*in_phase + quadrature*quadrature)
  end

  destroy all
  let runs = runs + 1

  let error_ps = 1e12*offsets[point]
  let gain = gains[point]/300u
  rusage totalcputime
  echo "pump: vtune $&tune V, offset $&error_ps ps, charge slope $&gain times 300 uA"
  let point = point + 1
end

* Oscillator gain
* kvco stays at 192 MHz/V, the top of the Kvco rows, because an oscillator in this deck would force 1.25 ps steps on every run.
* The oscillator testbench at slow and 125 C gives lock code 6 and about 145 MHz/V near 1.15 V, so the spur printed here is about 2.4 dB pessimistic.
let kvco = 192e6
let beta = kvco*lock[2]/500e6
let spur_dbc = 20*log10(beta/2)

* Print the figures
let static_phase_error_ps = 1e12*vecmax(abs(offsets))
let offset_low_ps = 1e12*offsets[1]
let offset_mid_ps = 1e12*offsets[0]
let offset_high_ps = 1e12*offsets[2]
let gain_a = gains[0]
let slope_low_ratio = gains[1]/gains[0]
let slope_high_ratio = gains[2]/gains[0]
let ripple_mv = 1e3*lock[2]
let kvco_mhz_v = kvco/1e6
let ivcca_ua = -1e6*lock[0]
let ivdd_ua = -1e6*lock[1]
echo "static_phase_error_ps = $&static_phase_error_ps"
echo "offset_low_ps = $&offset_low_ps"
echo "offset_mid_ps = $&offset_mid_ps"
echo "offset_high_ps = $&offset_high_ps"
echo "gain_a = $&gain_a"
echo "slope_low_ratio = $&slope_low_ratio"
echo "slope_high_ratio = $&slope_high_ratio"
echo "ripple_mv = $&ripple_mv"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "spur_dbc = $&spur_dbc"
echo "ivcca_ua = $&ivcca_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "oxide_max_v = $&oxide_max_v"
echo "pump: largest thin-oxide stress $&oxide_max_v V, $oxide_pair"
echo "pump: $&runs transient runs"
rusage totalcputime
.endc

.end

Charge pump control event testbench

.options num_threads=1 method=trap
.param lead=0.7n
.param ramp=100n
.param powered=1
.param clocked=1
.param tune_start=1.15
.param enable_from=0
.param preset_from=1
.param preset_at=1n
.param enable_at=2n
.param trim_at=3n
.param force_at=4n
.param disable_at=5n
.param edge=50p

* Supplies
* powered = 0 ramps every supply and bias from zero over ramp, and powered = 1 holds them from the start.
vsupply_pfd vdd_pfd 0 pwl(0 {powered*vdd} {ramp} {vdd})
vsupply_vdd vdd 0 pwl(0 {powered*vdd} {ramp} {vdd})
vsupply_vcca vcca 0 pwl(0 {powered*vcca} {ramp} {vcca})
vsupply_converter vdd_converter 0 pwl(0 {powered*vdd} {ramp} {vdd})
vsupply_level supply_level 0 {vdd}

* Bias block outputs
ibias_cp vcca icp pwl(0 {powered*100u} {ramp} 100u)
ibias_converter vcca converter_bias pwl(0 {powered*100u} {ramp} 100u)
vpreset_source preset_drive 0 pwl(0 {powered*1.15} {ramp} 1.15)
rpreset preset_drive vpreset 10k

* Control bits from the logic's flip-flops
* pll_ctrl raises cp_en and drops vt_preset on one clk125 edge as it enters ACQUIRE, and does the reverse as it
* enters CALIBRATE. force_down only comes with cp_en high, and a trim write moves both bits on one edge. Every
* edge comes 0.3 ns after a rising reference edge, as clk125 is the reference divided by four.
xbuffer_cp_en cp_en cp_en_flop vdd 0 sg13g2_buf_1
vcp_en_flop cp_en_flop 0 pwl(0 {enable_from*vdd} {enable_at} {enable_from*vdd} {enable_at+edge} {vdd}
+ {disable_at} {vdd} {disable_at+edge} 0)
xbuffer_preset vt_preset preset_flop vdd 0 sg13g2_buf_1
vpreset_flop preset_flop 0 pwl(0 {preset_from*vdd} {preset_at} {preset_from*vdd} {preset_at+edge} {vdd}
+ {enable_at} {vdd} {enable_at+edge} 0 {disable_at} 0 {disable_at+edge} {vdd})
xbuffer_force force_down force_flop vdd 0 sg13g2_buf_1
vforce_flop force_flop 0 pwl(0 0 {force_at} 0 {force_at+edge} {vdd} {force_at+24n} {vdd} {force_at+24n+edge} 0)
xbuffer_trim0 trim0 trim0_flop vdd 0 sg13g2_buf_1
vtrim0_flop trim0_flop 0 pwl(0 0 {trim_at} 0 {trim_at+edge} {vdd} {trim_at+8n} {vdd} {trim_at+8n+edge} 0
+ {trim_at+16n} 0 {trim_at+16n+edge} {vdd} {trim_at+24n} {vdd} {trim_at+24n+edge} 0)
xbuffer_trim1 trim1 trim1_flop vdd 0 sg13g2_buf_1
vtrim1_flop trim1_flop 0 pwl(0 0 {trim_at+8n} 0 {trim_at+8n+edge} {vdd} {trim_at+24n} {vdd} {trim_at+24n+edge} 0)

* Reference through 50 ohm with 30 ps edges
vref ref_source 0 pulse(0 {clocked*vdd} {1n-15p} 30p 30p {1n-30p} 2n)
rref ref_source ref 50

* Drive the converter as the last divider stage does
* Its output stage switches 0.3 mA into 1 kohm loads, so each side swings 0.3 V below vcca with 50 ps edges.
* The period equals the reference, so fb holds the phase that lead sets for the whole run.
vdivider_p divider_p 0 pulse({clocked*(vcca-0.3)} {clocked*vcca} {lead} 50p 50p {1n-50p} 2n)
vdivider_n divider_n 0 pulse({clocked*vcca} {clocked*(vcca-0.3)} {lead} 50p 50p {1n-50p} 2n)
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
cwire_cp_en cp_en 0 5f
cwire_force_down force_down 0 5f
cwire_vt_preset vt_preset 0 5f
cwire_trim0 trim0 0 5f
cwire_trim1 trim1 0 5f

* Oscillator tuning input estimate
rvco_tune vtune vco_tune 900
cvco_tune vco_tune 0 0.3p

* Window comparator input estimate
cwindow vtune 0 5f

* Start the filter and the pump's sense node at the tuning voltage
.ic v(filter_in)={tune_start} v(vtune)={tune_start} v(xfilter.zero)={tune_start} v(vco_tune)={tune_start}
.ic v(xpump.out_sense)={tune_start}

* Start the PFD in its reset state and the converter coupling charged
* The converter levels are those of the pump bench. A ramp from zero starts every node at zero.
.ic v(xpfd.ref_hold)={powered*vdd} v(xpfd.fb_hold)={powered*vdd}
.ic v(xconverter.gate_p)={powered*(0.8*vdd-0.138)} v(xconverter.gate_n)={powered*(0.74*vdd+0.196)}

.control
set num_threads=1
let supply = @vsupply_level[dc]
let half = supply/2
let period = 2n
let oxide_max_v = 0
set oxide_event = none
set oxide_pair = none
let result = 0*vector(4)
let probe_phase = 0*vector(2)
let probe_charge = 0*vector(2)
let converter_delay = 0
let balance = 0
let stage_max_v = 0
let phases = 0*vector(5)
let runs = 0

* List the thin-oxide devices of the pump
* Each device is a gate, drain and source. The restore switches and every vcca device are thick oxide.
set oxide_devices = ( xpump.trim_a xpump.sa ground xpump.trim_b xpump.sb ground xpump.trim_c xpump.sc ground )
set oxide_devices = ( $oxide_devices trim0 xpump.trim_a vdd trim1 xpump.trim_a vdd trim0 xpump.trim_a xpump.xga.mid trim1 xpump.xga.mid ground )
set oxide_devices = ( $oxide_devices cp_en xpump.up_enable_n vdd xpump.force_n xpump.up_enable_n vdd cp_en xpump.up_enable_n xpump.xgup.mid xpump.force_n xpump.xgup.mid ground )
set oxide_devices = ( $oxide_devices trim0 xpump.xgc.mid vdd xpump.trim1_n xpump.trim_c xpump.xgc.mid trim0 xpump.trim_c ground xpump.trim1_n xpump.trim_c ground )
set oxide_devices = ( $oxide_devices cp_en xpump.xgdn.mid vdd force_down xpump.down_disable xpump.xgdn.mid cp_en xpump.down_disable ground force_down xpump.down_disable ground )
set inverter_inputs = ( trim0 trim1 trim0 force_down xpump.up_enable_n xpump.down_disable vt_preset )
set inverter_outputs = ( xpump.trim0_n xpump.trim1_n xpump.trim_b xpump.force_n xpump.up_enable xpump.down_enable xpump.preset_n )
let index = 1
while index le 7
  set gate = $inverter_inputs[$&index]
  set output = $inverter_outputs[$&index]
  set oxide_devices = ( $oxide_devices $gate $output vdd $gate $output ground )
  let index = index + 1
end

* Add the four switch drivers
* Each first stage is a gate of six devices, whose enable and force inputs differ by path.
set driver_paths = ( xpump.xluo xpump.xlui xpump.xldo xpump.xldi )
set driver_enables = ( xpump.up_enable vdd vdd xpump.down_enable )
set driver_forces = ( ground xpump.up_enable_n xpump.down_disable ground )
set driver_restores = ( none none xpump.restore_down_out xpump.restore_down_idle )
set input_at = .xidrive.input
set first_at = .xidrive.first
set high_at = .xidrive.xafirst.high
set low_at = .xidrive.xafirst.low
set second_at = .second
set kick_at = .kick
let index = 1
while index le 4
  set path = $driver_paths[$&index]
  set enable = $driver_enables[$&index]
  set force = $driver_forces[$&index]
  set input = $path$input_at
  set first = $path$first_at
  set high = $path$high_at
  set low = $path$low_at
  set second = $path$second_at
  set kick = $path$kick_at
  set oxide_devices = ( $oxide_devices $force $high vdd $input $first $high $enable $first $high )
  set oxide_devices = ( $oxide_devices $input $first $low $enable $low ground $force $first ground )
  set oxide_devices = ( $oxide_devices $first $second vdd $first $second ground $second $kick vdd $second $kick ground )
  if index gt 2
    set restore = $driver_restores[$&index]
    set oxide_devices = ( $oxide_devices $second $restore vdd $second $restore ground )
  end
  let index = index + 1
end
let oxide_count = 77
let listed = $#oxide_devices
if listed ne 3*oxide_count
  echo "error: the thin-oxide list holds $&listed names, not three for each of $&oxide_count devices"
  quit 1
end

* Time the converter
* A short run finds the delay from the divider crossing to fb at the detector, which places the first probe.
alterparam tune_start = 1.15
alterparam enable_from = 1
alterparam preset_from = 0
alterparam preset_at = 1
alterparam enable_at = 2
alterparam trim_at = 3
alterparam force_at = 4
alterparam disable_at = 5
reset
tran 20p 6n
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
echo "pump_events: converter delay $&delay_ps ps to the detector pin"

* Find the balance point at 1.15 V from two probes
* Each probe holds fb for 9 cycles with the pump on from the tuning voltage and reads the tenth. By then fb has
* its settled phase. Their short settling scales the charge down alike, so the zero of the line through both stays.
* The second probe goes 6 ps past the first one's estimate, on the far side from the first. The probes run without
* a step cap, as the enable run does, because a cap moves fb by 1 to 3 ps and the enable run must meet its balance.
let phase = 5p
let slope = 320u
let probe = 0
while probe lt 2
  let lead = phase + 1n - 25p - converter_delay
  alterparam lead = $&lead
  reset
  tran 1n 20.6n
  if time[length(time) - 1] lt 20.6n - 1p
    echo "error: probe at 1.15 V stopped early"
    quit 1
  end
  let ref_at = -1
  let fb_at = -1
  let charge = 1
  meas tran ref_at when v(ref)=$&half rise=10
  meas tran fb_at when v(fb)=$&half rise=10
  if (ref_at lt 0) | (fb_at lt 0)
    echo "error: missing ref or fb edge in probe $&probe"
    quit 1
  end
  let window_start = ref_at - 0.5n
  let window_end = ref_at + 1.5n
  meas tran charge integ i(vsense) from=$&window_start to=$&window_end
  if abs(charge) gt 0.5p
    echo "error: probe charge out of range"
    quit 1
  end
  let result[0] = fb_at - ref_at
  let result[1] = charge
  destroy all
  let runs = runs + 1
  let probe_phase[probe] = result[0]
  let probe_charge[probe] = result[1]
  let converter_delay = result[0] - (lead + 25p - 1n)
  let held_ps = 1e12*probe_phase[probe]
  let held_fc = 1e15*probe_charge[probe]
  rusage totalcputime
  echo "pump_events: probe with fb at $&held_ps ps, net charge $&held_fc fC a cycle"
  let estimate = probe_phase[probe] - probe_charge[probe]/slope
  let phase = estimate + 6p*(1 - 2*(probe_phase[probe] gt estimate))
  let probe = probe + 1
end
let rise = probe_charge[1] - probe_charge[0]
let run_length = probe_phase[1] - probe_phase[0]
if (abs(run_length) lt 1p) | (rise*run_length le 0)
  echo "error: the two probes give no slope"
  quit 1
end
let balance = probe_phase[1] - probe_charge[1]*run_length/rise
let balance_ps = 1e12*balance
echo "pump_events: balance point near $&balance_ps ps at 1.15 V"

* Run the supply ramp, the control edges and the enable window
* The ramp brings every supply and bias up from zero over 100 ns with every control bit low, as pll_ctrl holds them
* in reset. The reference and the divider are still.
* The other two runs start from the operating point with the pump off and the preset on, which is the state that
* POWER_UP and CALIBRATE leave, so only the detector and the converter need a few cycles to settle, and cp_en rises
* with vt_preset falling 7.3 ns in. In the edge run both trim bits then step through codes 1, 2, 3 and back to 0
* one clk125 cycle apart, force_down is high for 24 ns, and cp_en falls with vt_preset rising. Its 10 ps step cap
* resolves the overshoot of each edge. In the enable run the pump runs 500 cycles with fb at the balance point. A
* charge read to 0.05 pC needs no cap there, and without one the run takes about half the time.
let enable_at = 7.3n
let window_end = enable_at + 500*period
let trim_at = enable_at + 8n
let force_at = trim_at + 32n
let disable_at = force_at + 32n
let stage = 0
while stage lt 3
  if stage eq 0
    alterparam powered = 0
    alterparam clocked = 0
    alterparam tune_start = 0
    alterparam enable_from = 0
    alterparam preset_from = 0
    alterparam preset_at = 1
    alterparam enable_at = 2
    alterparam trim_at = 3
    alterparam force_at = 4
    alterparam disable_at = 5
    let stop = 120n
    reset
    tran 1n $&stop
  else
    alterparam powered = 1
    alterparam clocked = 1
    alterparam tune_start = 1.15
    alterparam enable_from = 0
    alterparam preset_from = 1
    alterparam preset_at = 1n
    alterparam enable_at = $&enable_at
    let lead = balance + 1n - 25p - converter_delay
    alterparam lead = $&lead
    if stage eq 1
      alterparam trim_at = $&trim_at
      alterparam force_at = $&force_at
      alterparam disable_at = $&disable_at
      let stop = disable_at + 8n
      reset
      tran 1n $&stop 0 10p
    else
      alterparam trim_at = 3
      alterparam force_at = 4
      alterparam disable_at = 5
      let stop = window_end
      reset
      tran 1n $&stop
    end
  end
  if time[length(time) - 1] lt stop - 1p
    echo "error: transient of stage $&stage stopped early"
    quit 1
  end

  * Read the largest thin-oxide stress
  let stage_max_v = 0
  set stage_gate = none
  set stage_other = none
  let device = 0
  while device lt oxide_count
    let at = 3*device + 1
    set gate = $oxide_devices[$&at]
    let at = at + 1
    set drain = $oxide_devices[$&at]
    let at = at + 1
    set source = $oxide_devices[$&at]
    let to_drain = -1
    let to_source = -1
    let to_drain = vecmax(abs(v($gate) - v($drain)))
    let to_source = vecmax(abs(v($gate) - v($source)))
    if (to_drain lt 0) | (to_source lt 0)
      echo "error: no oxide stress read at the device with gate $gate and drain $drain"
      quit 1
    end
    if to_drain gt stage_max_v
      let stage_max_v = to_drain
      set stage_gate = $gate
      set stage_other = $drain
    end
    if to_source gt stage_max_v
      let stage_max_v = to_source
      set stage_gate = $gate
      set stage_other = $source
    end
    let device = device + 1
  end

  * Name the event of the largest stress
  * Each window runs from one control edge to the next.
  let stress = abs(v($stage_gate) - v($stage_other))
  let worst_at = 1e9*vecmax(time*(stress ge stage_max_v - 1u))
  echo "pump_events: largest stress of stage $&stage at $&worst_at ns"
  set stage_event = "the supply ramp"
  if stage eq 1
    let before_enable = vecmax(stress*(time lt enable_at))
    let after_enable = vecmax(stress*(time ge enable_at)*(time lt trim_at))
    let after_trim = vecmax(stress*(time ge trim_at)*(time lt force_at))
    let after_force = vecmax(stress*(time ge force_at)*(time lt disable_at))
    set stage_event = "cp_en falling with vt_preset rising"
    if after_force ge stage_max_v
      set stage_event = "the force_down pulse"
    end
    if after_trim ge stage_max_v
      set stage_event = "the trim steps"
    end
    if after_enable ge stage_max_v
      set stage_event = "cp_en rising with vt_preset falling"
    end
    if before_enable ge stage_max_v
      set stage_event = "the settled pump, off with the preset on"
    end
  end
  if stage eq 2
    set stage_event = "the 500 cycles after cp_en rises"
  end
  if stage_max_v gt oxide_max_v
    let oxide_max_v = stage_max_v
    set oxide_pair = "$stage_gate to $stage_other"
    set oxide_event = "$stage_event"
  end

  * Read the charge of the first 500 cycles after the enable edge
  * The window starts on the edge of cp_en and holds 500 whole cycles. The settled charge is 500 times the mean
  * of the last 50 cycles. Those must agree with the 50 before them within 0.5 fC a cycle, which bounds the error of
  * the settled charge at 0.25 pC, half the row's limit.
  if stage eq 2
    let late_start = window_end - 100n
    let early_start = window_end - 200n
    let enable_charge = 1
    let late_charge = 1
    let early_charge = 1
    meas tran enable_charge integ i(vsense) from=$&enable_at to=$&window_end
    meas tran late_charge integ i(vsense) from=$&late_start to=$&window_end
    meas tran early_charge integ i(vsense) from=$&early_start to=$&late_start
    if (abs(enable_charge) gt 50p) | (abs(late_charge) gt 5p) | (abs(early_charge) gt 5p)
      echo "error: enable charge out of range"
      quit 1
    end
    let phase_at = vector(5)
    let phase_at[0] = 3
    let phase_at[1] = 5
    let phase_at[2] = 60
    let phase_at[3] = 260
    let phase_at[4] = 503
    let index = 0
    while index lt 5
      let ref_at = -1
      let fb_at = -1
      let cycle = phase_at[index]
      meas tran ref_at when v(ref)=$&half rise=$&cycle
      meas tran fb_at when v(fb)=$&half rise=$&cycle
      if (ref_at lt 0) | (fb_at lt 0)
        echo "error: missing ref or fb edge in cycle $&cycle"
        quit 1
      end
      let phases[index] = fb_at - ref_at
      let index = index + 1
    end
    if (ref_at lt late_start) | (ref_at gt window_end)
      echo "error: the last phase read lies outside the enable window"
      quit 1
    end
    let result[0] = enable_charge
    let result[1] = late_charge/50
    let result[2] = early_charge/50
    let result[3] = phases[4]
  end
  destroy all
  let runs = runs + 1
  let stage_v = stage_max_v
  rusage totalcputime
  echo "pump_events: $stage_event, largest thin-oxide stress $&stage_v V, $stage_gate to $stage_other"
  let stage = stage + 1
end

* Take off the charge of the settled pump
let settled_charge = 500*result[1]
let drift = result[1] - result[2]
let drift_fc = 1e15*drift
let held_ps = 1e12*result[3]
let total_pc = 1e12*result[0]
let settled_pc = 1e12*settled_charge
echo "pump_events: fb held at $&held_ps ps, $&total_pc pC in 500 cycles, of which the settled pump moves $&settled_pc pC"
let phases_ps = 1e12*phases
echo "pump_events: fb at $&phases_ps ps in cycles 3, 5, 60, 260 and 503, the enable edge just after the reference edge of cycle 4"
echo "pump_events: the last 50 cycles moved $&drift_fc fC a cycle more than the 50 before them"
if abs(drift) gt 0.5f
  echo "error: the pump has not settled by the end of the enable window"
  quit 1
end
let enable_charge_pc = 1e12*(result[0] - settled_charge)

* Print the figures
echo "enable_charge_pc = $&enable_charge_pc"
echo "oxide_events_max_v = $&oxide_max_v"
echo "pump_events: largest thin-oxide stress $&oxide_max_v V, $oxide_pair, over $oxide_event"
echo "pump_events: $&runs transient runs"
rusage totalcputime
.endc

.end

Charge pump testbench

.options num_threads=1 method=trap
* Start each operating point with gmin steps of 100
* A plain Newton start from the .ic levels fails here after 100 iterations. Larger gmin steps cut the work of
* every operating point and land on the same solution.
.options noopiter gminfactor=100
.param vstart=1.15
.param vsettled=1.15
.param lead=0.7n
.param hold_cycles=7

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
* The period equals the reference, so fb holds the phase that lead sets for the whole run.
vdivider_p divider_p 0 pulse({vcca-0.3} {vcca} {lead} 50p 50p {1n-50p} 2n)
vdivider_n divider_n 0 pulse({vcca} {vcca-0.3} {lead} 50p 50p {1n-50p} 2n)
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

* Cycles each held run settles, passed to the control block as a voltage
vhold_count hold_count 0 {hold_cycles}

* Copy of R1, whose current sets the start levels
vr1_copy r1_copy 0 1
xr1_copy r1_copy 0 0 rppd w=2u l=77.1u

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

* Start the filter and the pump's sense node where the held phase leaves them
* A net charge Q a cycle lifts the filter input by R1 Q/T above the zero node, and the sense node follows it with
* (R1 + 250 kohm) 79 fF, about 21 ns. Each run starts both at vsettled, the level of the charge expected at its phase.
.ic v(filter_in)={vsettled} v(vtune)={vsettled} v(xfilter.zero)={vstart} v(vco_tune)={vsettled}
.ic v(xpump.out_sense)={vsettled}

* Start the PFD in its reset state
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

* Start the converter coupling charged
* Its inputs start with divider_p low, and the coupling settles with a 13 ns time constant. The levels are those
* read after 100 ns at each corner. The off gate_n sits about 15 mV nearer the bias than gate_p, and starting it at
* gate_p's distance slid fb by 5 to 6 ps over the first 30 ns.
.ic v(xconverter.gate_p)={0.8*vdd-0.138} v(xconverter.gate_n)={0.74*vdd+0.196}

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
let oxide_max_v = 0
set oxide_pair = none

* Held runs and their results
* A run settles for hold_cycles and reads the mean net charge of the two cycles after it. Probes only place the
* others, so they are shorter and never enter a figure.
let pair_settle = 0
let pair_read = 2
let probe_settle = 5
let probe_read = 1
let settle_cycles = pair_settle
let read_cycles = pair_read
let probing = 1
let most_trials = 8
let start_tolerance = 2m
let period = 2n
let step = 6p
let r1 = 0
let trial_phase = 0*vector(8)
let trial_charge = 0*vector(8)
let trial_sign = 0*vector(8)
let trial_start = 0*vector(8)
let trial_vcca = 0*vector(8)
let trial_vdd = 0*vector(8)
let trial_ripple = 0*vector(8)
let trial_full = 0*vector(8)
let last = 0*vector(4)
let converter_delay = 0
let result = 0*vector(3)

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
* A short run finds the delay from the divider crossing to fb at the detector, which places the first held run.
* Every held run then corrects it from the phase it gave.
alterparam vstart = 1.15
alterparam vsettled = 1.15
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
let result[1] = -1/i(vr1_copy)[0]
let result[2] = v(hold_count)[0]
destroy
let runs = runs + 1
let converter_delay = result[0]
let r1 = result[1]
* Take the hold from the deck
* The slope rows set 48 cycles, because after 7 the slope at 0.555 V still reads 7 to 9% high. The slow nodes
* settle with a time constant of about 17 cycles.
let pair_settle = result[2]
if (pair_settle lt 2) | (pair_settle gt 100)
  echo "error: hold_cycles must lie from 2 to 100"
  quit 1
end
if (r1 lt 5k) | (r1 gt 20k)
  echo "error: no R1 read from its copy"
  quit 1
end

* Place short holds from probes
* A run of a short hold counts only if it started within start_tolerance of its own level, which needs an estimate
* within about 1 ps, and a repeat costs a whole run. Probes of 3 cycles started at the tuning voltage read a charge
* scaled down by their short settling, which leaves the zero of a line through two of them in place.
let probes_place = pair_settle lt 30
if probes_place
  let probe_settle = 3
end
let probe_scale = 1
let delay_ps = 1e12*converter_delay
rusage totalcputime
echo "pump: converter delay $&delay_ps ps to the detector pin"

* Find the balance point at each tuning voltage with fb held
* At 1.15 V a probe at a guessed phase gives an estimate from a typical slope. Every full run goes step below or
* above the latest estimate, on the side that has no confirmed charge yet, and the estimate follows the line through
* the last two full runs. The figure comes from the closest runs of either sign, when they lie within 2 step + 4 ps.
* The other two voltages start from the balance point and slope at 1.15 V, and at 0.555 V 5 ps below it, where the
* three corners put it. With short holds a probe at that estimate comes first at every voltage, and at 1.15 V a
* second probe at the first one's estimate when the two lie more than 2.5 ps apart. The first full run then goes
* step below the probes' estimate, and the second step above it, with the slope of the first.
let point = 0
while point lt 3
  let tune = tunes[point]
  let trials = 0
  let below = -1
  let above = -1
  if point eq 0
    let estimate = 5p
    let slope = 390u
    let phase = estimate
    let settle_cycles = probe_settle
    let read_cycles = probe_read
    let probing = 1
  else
    let estimate = offsets[0] - 5p*(point eq 1)
    let slope = gains[0]
    let phase = estimate - step
    let probing = 0
    if probes_place
      let phase = estimate
      let settle_cycles = probe_settle
      let read_cycles = probe_read
      let probing = 1
    end
  end
  let found = 0
  while found eq 0
    if trials ge most_trials
      echo "error: no balance point bracketed within $&most_trials held runs at $&tune V"
      quit 1
    end

    * Start the filter at the level the expected charge gives
    let expected = slope*(phase - estimate)
    let settled_level = tune + r1*expected/period
    let trial_start[trials] = settled_level - tune
    let lead = phase + 1n - 25p - converter_delay
    let stop = (settle_cycles + read_cycles)*period + 0.6n
    alterparam vstart = $&tune
    alterparam vsettled = $&settled_level
    alterparam lead = $&lead
    reset
    tran 20p $&stop 0 8p
    if time[length(time) - 1] lt stop - 1p
      echo "error: transient at $&tune V stopped early"
      quit 1
    end

    * Track the thin-oxide stress
    * Gate to drain and gate to source of every thin-oxide device in the pump, once the gates have settled. Probes
    * never enter a figure, so they are left out.
    let settled = time ge (settle_cycles*period)
    let device = oxide_count*probing
    while device lt oxide_count
      let at = 3*device + 1
      set gate = $oxide_devices[$&at]
      let at = at + 1
      set drain = $oxide_devices[$&at]
      let at = at + 1
      set source = $oxide_devices[$&at]
      let to_drain = -1
      let to_source = -1
      let to_drain = vecmax(abs(v($gate) - v($drain))*settled)
      let to_source = vecmax(abs(v($gate) - v($source))*settled)
      if (to_drain lt 0) | (to_source lt 0)
        echo "error: no oxide stress read at the device with gate $gate and drain $drain"
        quit 1
      end
      if to_drain gt oxide_max_v
        let oxide_max_v = to_drain
        set oxide_pair = "$gate to $drain"
      end
      if to_source gt oxide_max_v
        let oxide_max_v = to_source
        set oxide_pair = "$gate to $source"
      end
      let device = device + 1
    end

    * Read phase and net charge of the settled cycles
    * Each cycle's net charge is read from 0.5 ns before the reference edge for one period.
    let phase_sum = 0
    let charge_sum = 0
    let positive = 0
    let negative = 0
    let earliest = 1
    let latest = -1
    let index = 1
    while index le read_cycles
      let cycle = settle_cycles + index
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
      let held = fb_at - ref_at
      let earliest = (held lt earliest)*held + (held ge earliest)*earliest
      let latest = (held gt latest)*held + (held le latest)*latest
      let phase_sum = phase_sum + held
      let charge_sum = charge_sum + charge
      let positive = positive + (charge gt 0)
      let negative = negative + (charge lt 0)
      let index = index + 1
    end
    if latest - earliest gt 1p
      let wander_ps = 1e12*(latest - earliest)
      echo "error: fb wandered by $&wander_ps ps while held at $&tune V"
      quit 1
    end
    let trial_phase[trials] = phase_sum/read_cycles
    let trial_charge[trials] = charge_sum/read_cycles
    let trial_sign[trials] = ((positive eq read_cycles) - (negative eq read_cycles))*(1 - probing)
    let trial_full[trials] = 1 - probing

    * Take the ripple and the supply currents over the last two cycles of a full run at 1.15 V
    * linearize makes a plot of its own, so the window is kept in vectors made before the first analysis.
    if (point eq 0) & (probing eq 0)
      let window_start = ref_at - 2.5n
      let window_end = ref_at + 1.5n
      let vcca_current = 1
      let vdd_current = 1
      meas tran vcca_current avg i(vsupply_vcca) from=$&window_start to=$&window_end
      meas tran vdd_current avg i(vsupply_vdd) from=$&window_start to=$&window_end
      if (vcca_current ge 0) | (vdd_current ge 0)
        echo "error: supply current measurement failed"
        quit 1
      end
      let trial_vcca[trials] = vcca_current
      let trial_vdd[trials] = vdd_current
      let last[0] = window_start
      let last[1] = window_end
      linearize v(vtune)
      let first = 0
      while time[first] lt last[0]
        let first = first + 1
      end
      let span = 0
      while (first + span lt length(time)) & (time[first + span] lt last[1])
        let span = span + 1
      end
      let window = vector(span)
      let stamp = vector(span)
      let index = 0
      while index lt span
        let window[index] = v(vtune)[first + index]
        let stamp[index] = time[first + index] - last[0]
        let index = index + 1
      end
      let mean_time = mean(stamp)
      let mean_value = mean(window)
      let trend = mean((stamp - mean_time)*(window - mean_value))/mean((stamp - mean_time)*(stamp - mean_time))
      let flat = window - mean_value - trend*(stamp - mean_time)
      let omega = 2*pi*500e6
      let in_phase = 2*mean(flat*cos(omega*stamp))
      let quadrature = 2*mean(flat*sin(omega*stamp))
      let trial_ripple[trials] = sqrt(in_phase*in_phase + quadrature*quadrature)
    end
    let last[2] = lead
    destroy all
    let runs = runs + 1

    * Place the converter from the phase it gave
    let held_phase = trial_phase[trials]
    let converter_delay = held_phase - (last[2] + 25p - 1n)
    let held_ps = 1e12*held_phase
    let held_fc = 1e15*trial_charge[trials]
    let settle_cycles = pair_settle
    let read_cycles = pair_read
    let probing = 0
    rusage totalcputime
    echo "pump: vtune $&tune V, fb held at $&held_ps ps, net charge $&held_fc fC a cycle"

    * Pick the closest confirmed run on either side
    let below = -1
    let above = -1
    let index = 0
    while index le trials
      if trial_sign[index] lt 0
        if below lt 0
          let below = index
        else
          if trial_phase[index] gt trial_phase[below]
            let below = index
          end
        end
      end
      if trial_sign[index] gt 0
        if above lt 0
          let above = index
        else
          if trial_phase[index] lt trial_phase[above]
            let above = index
          end
        end
      end
      let index = index + 1
    end
    if (below ge 0) & (above ge 0)
      if (trial_phase[above] gt trial_phase[below]) & (trial_phase[above] - trial_phase[below] le 2*step + 4p)
        let found = 1
      end
    end

    * Run a bracketing phase again if it started far from the level the final line gives
    * A start off by 2 mV moves a run's charge by about 0.07 fC after 16 ns. Runs of 30 cycles or more have lost it.
    let repeat = -1
    if (found eq 1) & (pair_settle lt 30)
      let slope = (trial_charge[above] - trial_charge[below])/(trial_phase[above] - trial_phase[below])
      let estimate = trial_phase[below] - trial_charge[below]/slope
      if abs(trial_start[below] - r1*slope*(trial_phase[below] - estimate)/period) gt start_tolerance
        let repeat = below
      end
      if abs(trial_start[above] - r1*slope*(trial_phase[above] - estimate)/period) gt start_tolerance
        let repeat = above
      end
    end
    if repeat ge 0
      let found = 0
      let phase = trial_phase[repeat]
      let trial_sign[repeat] = 0
    end

    * Step to the side that lacks a run
    if (found eq 0) & (repeat lt 0)
      let full_pair = 0
      if trials ge 1
        let full_pair = trial_full[trials]*trial_full[trials - 1]
      end
      if full_pair gt 0
        let rise = trial_charge[trials] - trial_charge[trials - 1]
        let run_length = trial_phase[trials] - trial_phase[trials - 1]
        if (abs(run_length) gt 1p) & (rise*run_length gt 0)
          let slope = rise/run_length
        end
      end

      * Take the slope of the first full run after probes from the probes' estimate, which placed it
      * A probe's own error goes into that slope, so it moves the slope by 10% at most.
      let after_probe = 0
      if probes_place & (trials ge 1)
        let after_probe = trial_full[trials]*(1 - trial_full[trials - 1])
      end
      if after_probe gt 0
        let run_length = held_phase - estimate
        if (abs(run_length) gt 3p) & (trial_charge[trials]*run_length gt 0)
          let probe_slope = trial_charge[trials]/run_length
          let low_slope = 0.9*slope
          let high_slope = 1.1*slope
          let slope = probe_slope
          if probe_slope lt low_slope
            let slope = low_slope
          end
          if probe_slope gt high_slope
            let slope = high_slope
          end
        end
      end

      * Scale a probe's charge by what the probes at 1.15 V read against the full runs there
      let divisor = slope
      if (trial_full[trials] eq 0) & (point gt 0)
        let divisor = probe_scale*slope
      end
      let estimate = held_phase - trial_charge[trials]/divisor
      if below lt 0
        let phase = estimate - step
      else
        let phase = estimate + step
      end
      if (below ge 0) & (above ge 0)
        if estimate - trial_phase[below] gt trial_phase[above] - estimate
          let phase = estimate - step
        end
      end

      * Take the zero of the line through two probes, or probe again at 1.15 V when the first lay far from it
      if probes_place & (trial_full[trials] eq 0)
        let probe_pair = 0
        if trials ge 1
          let probe_pair = 1 - trial_full[trials - 1]
        end
        if probe_pair gt 0
          let rise = trial_charge[trials] - trial_charge[trials - 1]
          let run_length = trial_phase[trials] - trial_phase[trials - 1]
          if (abs(run_length) gt 1p) & (rise*run_length gt 0)
            let estimate = held_phase - trial_charge[trials]*run_length/rise
            let phase = estimate - step
          end
        else
          if (point eq 0) & (abs(held_phase - estimate) gt 2.5p)
            let phase = estimate
            let settle_cycles = probe_settle
            let read_cycles = probe_read
            let probing = 1
          end
        end
      end
    end
    let trials = trials + 1
  end

  * Fit the line through the bracketing runs
  let span = trial_phase[above] - trial_phase[below]
  let rise = trial_charge[above] - trial_charge[below]
  let gains[point] = rise/span
  let offsets[point] = trial_phase[below] - trial_charge[below]*span/rise

  * Take the supply currents and the ripple at the balance point from the bracketing runs
  * The ripple of a held run changes with its phase, from 0.32 mV 6 ps below balance to 0.19 mV 6 ps above it at
  * slow, so it is interpolated to the balance point and not taken from the nearer run.
  if point eq 0
    let share = (offsets[0] - trial_phase[below])/span
    let lock[0] = trial_vcca[below] + share*(trial_vcca[above] - trial_vcca[below])
    let lock[1] = trial_vdd[below] + share*(trial_vdd[above] - trial_vdd[below])
    let lock[2] = trial_ripple[below] + share*(trial_ripple[above] - trial_ripple[below])
  end

  * Compare the probes at 1.15 V with the line of its full runs
  * Probes that lie within 3 ps of the balance point read too little charge to tell.
  if probes_place & (point eq 0)
    let scale_sum = 0
    let scale_count = 0
    let index = 0
    while index lt trials
      let distance = trial_phase[index] - offsets[0]
      if (trial_full[index] eq 0) & (abs(distance) gt 3p)
        let scale_sum = scale_sum + trial_charge[index]/(gains[0]*distance)
        let scale_count = scale_count + 1
      end
      let index = index + 1
    end
    if scale_count gt 0
      let probe_scale = scale_sum/scale_count
    end
    if (probe_scale lt 0.3) | (probe_scale gt 1.2)
      let probe_scale = 1
    end
  end

  let error_ps = 1e12*offsets[point]
  let gain = gains[point]/300u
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

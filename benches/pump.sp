Charge pump testbench

.options num_threads=1 method=trap
.param vstart=1.15
.param lead=0.7n
.param drift=10p
.param duty=0.1
.param sink_up=0
.param sink_down=0
.param hold=1.15
.param up_static=0
.param down_static=0

* Supplies
* Each pump has its own sources, so the figures read its currents apart from the PFD and the converter.
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_vdd vdd 0 {vdd}
vsupply_vcca vcca 0 {vcca}
vsupply_converter vdd_converter 0 {vdd}
vsupply_duty_vdd vdd_duty 0 {vdd}
vsupply_duty_vcca vcca_duty 0 {vcca}
vsupply_static_vdd vdd_static 0 {vdd}
vsupply_static_vcca vcca_static 0 {vcca}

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

* Wire estimates
cwire_pump_out pump_out 0 10f
cwire_vtune vtune 0 15f

* Oscillator tuning input estimate
* The vco_core tuning input is a 0.9 kohm series rppd into about 0.3 pF.
rvco_tune vtune vco_tune 900
cvco_tune vco_tune 0 0.3p

* Window comparator input estimate
cwindow vtune 0 5f

* Copy the detector output stage
* Drive and output inverters of the same size as in the pfd, with its weak ties, so the duty pumps see its edges.
.subckt detector_copy a a_n y y_n vdd gnd
XPa drive a vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNa drive a gnd gnd sg13_lv_nmos w=2.4u l=0.13u
XPy y drive vdd vdd sg13_lv_pmos w=3u l=0.13u
XNy y drive gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPb drive_n a_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNb drive_n a_n gnd gnd sg13_lv_nmos w=2.4u l=0.13u
XPyn y_n drive_n vdd vdd sg13_lv_pmos w=3u l=0.13u
XNyn y_n drive_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPt y_n y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNt y_n y gnd gnd sg13_lv_nmos w=0.15u l=0.13u
XPtn y y_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNtn y y_n gnd gnd sg13_lv_nmos w=0.15u l=0.13u
.ends detector_copy

* Copy the pump load
* The bench current takes the mean pump current expected from the static current, so vtune stays near 1.15 V.
* The first cycles, while the pump settles, leave it up to 0.2 V off at 90% duty.
.subckt pump_load in gnd params: drain=0
xfilter in tune gnd loop_filter
cwire_in in gnd 10f
cwire_tune tune gnd 15f
rvco tune vco 900
cvco vco gnd 0.3p
cwindow tune gnd 5f
idrain in gnd pwl(0 0 1n 0 1.05n {drain})
.ends pump_load

* Pump at a fixed up duty
* Pulses start at 1 ns, in step with the reference, so the runs share their time steps.
vduty_up duty_up_a 0 pulse(0 {vdd} 1n 30p 30p {duty*2n-30p} 2n)
vduty_up_n duty_up_a_n 0 pulse({vdd} 0 1n 30p 30p {duty*2n-30p} 2n)
xdrive_up duty_up_a duty_up_a_n up_duty up_n_duty vdd_duty 0 detector_copy
vdn_idle dn_idle 0 0
vdn_n_idle dn_n_idle 0 {vdd}
xpump_up_duty up_duty up_n_duty dn_idle dn_n_idle cp_en force_down vt_preset trim0 trim1
+ icp_up_duty vpreset up_duty_out vcca_duty vdd_duty 0 pump
ibias_up_duty vcca_duty icp_up_duty 100u
vsense_up_duty up_duty_out up_duty_load 0
xload_up_duty up_duty_load 0 pump_load drain={sink_up}

* Pump at a fixed down duty
vduty_down duty_down_a 0 pulse(0 {vdd} 1n 30p 30p {duty*2n-30p} 2n)
vduty_down_n duty_down_a_n 0 pulse({vdd} 0 1n 30p 30p {duty*2n-30p} 2n)
xdrive_down duty_down_a duty_down_a_n dn_duty dn_n_duty vdd_duty 0 detector_copy
vup_idle up_idle 0 0
vup_n_idle up_n_idle 0 {vdd}
xpump_down_duty up_idle up_n_idle dn_duty dn_n_duty cp_en force_down vt_preset trim0 trim1
+ icp_down_duty vpreset down_duty_out vcca_duty vdd_duty 0 pump
ibias_down_duty vcca_duty icp_down_duty 100u
vsense_down_duty down_duty_out down_duty_load 0
xload_down_duty down_duty_load 0 pump_load drain={-sink_down}

* Pump with static inputs
* Its gate levels are set at DC, so the operating point is its settled state.
vup_static up_static 0 {up_static}
vup_n_static up_n_static 0 {vdd-up_static}
vdn_static dn_static 0 {down_static}
vdn_n_static dn_n_static 0 {vdd-down_static}
ibias_static vcca_static icp_static 100u
xpump_static up_static up_n_static dn_static dn_n_static cp_en force_down vt_preset trim0 trim1
+ icp_static vpreset static_out vcca_static vdd_static 0 pump
vhold static_out 0 {hold}

* Start the filters at their tuning voltages
.ic v(filter_in)={vstart} v(vtune)={vstart} v(xfilter.zero)={vstart} v(vco_tune)={vstart}
.ic v(up_duty_load)=1.15 v(xload_up_duty.tune)=1.15 v(xload_up_duty.xfilter.zero)=1.15 v(xload_up_duty.vco)=1.15
.ic v(down_duty_load)=1.15 v(xload_down_duty.tune)=1.15 v(xload_down_duty.xfilter.zero)=1.15 v(xload_down_duty.vco)=1.15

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
let tunes = vector(4)
let tunes[0] = 1.15
let tunes[1] = 0.555
let tunes[2] = 1.745
let tunes[3] = 2.0
let up_currents = 0*vector(4)
let down_currents = 0*vector(4)
let offsets = 0*vector(3)
let gains = 0*vector(3)
let duties = vector(3)
let duties[0] = 0.1
let duties[1] = 0.5
let duties[2] = 0.9
let up_ratios = 0*vector(3)
let down_ratios = 0*vector(3)
let lock = 0*vector(3)
let result = 0*vector(2)
let converter_delay = 0
let limits = 0*vector(2)

* Read the static currents at each tuning voltage
* Each reading is the starting point of a 2 ps transient, because a plain operating point has no .ic and the filters float.
* Idn is Iup less the net current with both sources on, which leaves the idle buffer unloaded.
let point = 0
while point lt 4
  let tune = tunes[point]
  alter vhold dc = $&tune
  alter vup_static dc = $&supply
  alter vup_n_static dc = 0
  alter vdn_static dc = 0
  alter vdn_n_static dc = $&supply
  tran 1p 2p
  let held = i(vhold)
  let result[0] = held[0]
  destroy
  alter vdn_static dc = $&supply
  alter vdn_n_static dc = 0
  tran 1p 2p
  let held = i(vhold)
  let result[1] = held[0]
  destroy
  let up_currents[point] = result[0]
  let down_currents[point] = result[0] - result[1]
  if (up_currents[point] lt 100u) | (up_currents[point] gt 600u) | (down_currents[point] lt 100u) | (down_currents[point] gt 600u)
    echo "error: static pump currents out of range at $&tune V"
    quit 1
  end
  let point = point + 1
end
let iup_ua = 1e6*up_currents[0]
let idn_ua = 1e6*down_currents[0]
rusage totalcputime
echo "pump: static currents at 1.15 V, up $&iup_ua uA, down $&idn_ua uA"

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
* The 16 ns before first_cycle settle the pump, whose gate dividers take 5.6 ns, and the duty pumps.
* The sweep at 1.15 V covers -65 to +35 ps, and the other two run from 60 ps before its balance point to 20 ps after,
* because mismatch moves the balance point at 0.555 V up to 40 ps from the one at 1.15 V.
* Each cycle's net charge is read from 0.5 ns before the reference edge for one period.
let drift = 10p
let first_cycle = 9
let point = 0
while point lt 3
  let tune = tunes[point]
  if point eq 0
    let start_phase = -65p
    let last_cycle = 19
  else
    let start_phase = offsets[0] - 60p
    let last_cycle = 17
  end
  let lead = start_phase + 1n - 25p - converter_delay - (first_cycle - 1)*drift
  let stop = last_cycle*2n + 0.6n
  let share = duties[point]
  let sink_up_now = share*up_currents[0]
  let sink_down_now = share*down_currents[0]
  alterparam vstart = $&tune
  alterparam lead = $&lead
  alterparam duty = $&share
  alterparam sink_up = $&sink_up_now
  alterparam sink_down = $&sink_down_now
  reset
  tran 20p $&stop
  if time[length(time) - 1] lt stop - 1p
    echo "error: transient at $&tune V stopped early"
    quit 1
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
  let estimate = 1
  let index = 0
  while index lt count - 1
    if (charges[index] le 0) & (charges[index + 1] gt 0)
      let estimate = phases[index] - charges[index]*(phases[index + 1] - phases[index])/(charges[index + 1] - charges[index])
    end
    let index = index + 1
  end
  if estimate gt 0.5n
    echo "error: no balance point in the sweep at $&tune V"
    quit 1
  end
  let used = 0
  let sum_phase = 0
  let sum_charge = 0
  let index = 0
  while index lt count
    if abs(phases[index] - estimate) le 25p
      let used = used + 1
      let sum_phase = sum_phase + phases[index]
      let sum_charge = sum_charge + charges[index]
    end
    let index = index + 1
  end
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
  if (used lt 4) | (covariance le 0)
    echo "error: too few cycles or a wrong slope near balance at $&tune V"
    quit 1
  end
  let slope = covariance/variance
  let offsets[point] = mean_phase - mean_charge/slope
  let gains[point] = slope

  * Read the duty pumps over the last four cycles
  let window_start = (last_cycle - 4)*2n + 0.5n
  let window_end = last_cycle*2n + 0.5n
  let duty_up_charge = 1
  let duty_down_charge = -1
  meas tran duty_up_charge integ i(vsense_up_duty) from=$&window_start to=$&window_end
  meas tran duty_down_charge integ i(vsense_down_duty) from=$&window_start to=$&window_end
  if (duty_up_charge le 0) | (duty_up_charge ge 4p) | (duty_down_charge ge 0) | (duty_down_charge le -4p)
    echo "error: duty pump charge out of range at duty $&share"
    quit 1
  end
  let up_load = 0
  let down_load = 0
  meas tran up_load avg v(up_duty_load) from=$&window_start to=$&window_end
  meas tran down_load avg v(down_duty_load) from=$&window_start to=$&window_end
  if (abs(up_load - 1.15) gt 0.25) | (abs(down_load - 1.15) gt 0.25)
    echo "error: duty pump loads left 1.15 V by more than 0.25 V at duty $&share"
    quit 1
  end
  let up_ratios[point] = duty_up_charge/4/(up_currents[0]*share*2n)
  let down_ratios[point] = -duty_down_charge/4/(down_currents[0]*share*2n)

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
  let up_ratio = up_ratios[point]
  let down_ratio = down_ratios[point]
  rusage totalcputime
  echo "pump: vtune $&tune V, offset $&error_ps ps, charge slope $&gain times 300 uA, duty $&share up $&up_ratio down $&down_ratio of ideal"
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
let ripple_mv = 1e3*lock[2]
let kvco_mhz_v = kvco/1e6
let icp_up_ua = 1e6*up_currents[0]
let icp_down_ua = 1e6*down_currents[0]
let mismatches = 200*(up_currents - down_currents)/(up_currents + down_currents)
let mismatch_low_pct = mismatches[1]
let mismatch_mid_pct = mismatches[0]
let mismatch_high_pct = mismatches[2]
let mismatch_top_pct = mismatches[3]
let ivcca_ua = -1e6*lock[0]
let ivdd_ua = -1e6*lock[1]
let duty_up10_ratio = up_ratios[0]
let duty_up50_ratio = up_ratios[1]
let duty_up90_ratio = up_ratios[2]
let duty_down10_ratio = down_ratios[0]
let duty_down50_ratio = down_ratios[1]
let duty_down90_ratio = down_ratios[2]
echo "static_phase_error_ps = $&static_phase_error_ps"
echo "offset_low_ps = $&offset_low_ps"
echo "offset_mid_ps = $&offset_mid_ps"
echo "offset_high_ps = $&offset_high_ps"
echo "gain_a = $&gain_a"
echo "ripple_mv = $&ripple_mv"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "spur_dbc = $&spur_dbc"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_down_ua = $&icp_down_ua"
echo "mismatch_low_pct = $&mismatch_low_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "mismatch_high_pct = $&mismatch_high_pct"
echo "mismatch_top_pct = $&mismatch_top_pct"
echo "ivcca_ua = $&ivcca_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "duty_up10_ratio = $&duty_up10_ratio"
echo "duty_up50_ratio = $&duty_up50_ratio"
echo "duty_up90_ratio = $&duty_up90_ratio"
echo "duty_down10_ratio = $&duty_down10_ratio"
echo "duty_down50_ratio = $&duty_down50_ratio"
echo "duty_down90_ratio = $&duty_down90_ratio"
echo "pump: $&runs transient runs after 8 static operating points"
rusage totalcputime
.endc

.end

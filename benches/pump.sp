Charge pump testbench

.options num_threads=1 method=trap
.param vstart=1.15
.param delay=0
.param hold=1.15

* Supplies
* The pump has its own sources so that its currents are read apart from the PFD.
vsupply_pfd vdd_pfd 0 {vdd}
vsupply_vdd vdd 0 {vdd}
vsupply_vcca vcca 0 {vcca}

* Bias block outputs
ibias_cp vcca icp 100u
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

* Feedback through 1 kohm with 50 ps edges
* The real cml2cmos is not used here, because its input coupling settles with a 13 ns time constant and would add about 30 ns to every run.
* delay moves the fb edge against ref, and each run reads the offset at the PFD pins.
vfb fb_source 0 pulse(0 {vdd} {1n-25p+delay} 50p 50p {1n-50p} 2n)
rfb fb_source fb 1k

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

* Second pump for the currents
* Its output is held at hold, and in every run it takes both sources on, then up alone.
* Idn is read as Iup less the net current with both on, because a lone down source overloads the idle buffer.
vsupply_static_vdd vdd_static 0 {vdd}
vsupply_static_vcca vcca_static 0 {vcca}
ibias_static vcca_static icp_static 100u
vup_static up_static_drive 0 pwl(0 0 0.5n 0 0.53n {vdd} 2.5n {vdd} 2.53n 0 3.5n 0 3.53n {vdd} 5.5n {vdd} 5.53n 0)
vup_n_static up_n_static_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2.5n 0 2.53n {vdd} 3.5n {vdd} 3.53n 0 5.5n 0 5.53n {vdd})
vdn_static dn_static_drive 0 pwl(0 0 0.5n 0 0.53n {vdd} 2.5n {vdd} 2.53n 0)
vdn_n_static dn_n_static_drive 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 2.5n 0 2.53n {vdd})
rup_static up_static_drive up_static 100
rup_n_static up_n_static_drive up_n_static 100
rdn_static dn_static_drive dn_static 100
rdn_n_static dn_n_static_drive dn_n_static 100
xpump_static up_static up_n_static dn_static dn_n_static cp_en force_down vt_preset trim0 trim1
+ icp_static vpreset static_out vcca_static vdd_static 0 pump
vhold static_out 0 {hold}

.ic v(filter_in)={vstart} v(vtune)={vstart} v(xfilter.zero)={vstart} v(vco_tune)={vstart}

* Start the PFD in its reset state
* A detector that wakes with dn high leaves the coupled switch gates a volt off their bias for the 0.14 us of the gate resistors.
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

.control
set num_threads=1
let supply = @vsupply_vdd[dc]
let half = supply/2
let failures = 0

* Keep results in vectors made here
* Vectors made after an analysis belong to its plot, which is destroyed before the next one.
let tunes = vector(3)
let tunes[0] = 1.15
let tunes[1] = 0.555
let tunes[2] = 1.745
let steps = vector(3)
let steps[0] = 3
let steps[1] = 2
let steps[2] = 2
let offsets = 0*vector(3)
let up_currents = 0*vector(4)
let down_currents = 0*vector(4)
let sample = 0*vector(4)
let delays = 0*vector(2)
let charges = 0*vector(2)
let state = 0*vector(4)
let lock = 0*vector(3)

* Find the fb delay that nulls the net charge at each tuning voltage
* Each run reads the net charge of two cycles, and the next delay comes from the secant through the last two runs.
* The first step at 1.15 V assumes a slope of three times 300 uA, because at slow the charge moves 2 to 3.5 times faster than Iup with phase.
* The other two voltages start from the delay found at 1.15 V and reuse its slope.
* No step moves fb by more than 60 ps, so a flat stretch of the charge curve cannot throw the search out of range.
let point = 0
while point lt 3
  let tune = tunes[point]
  alterparam vstart = $&tune
  let step = 0
  while step lt steps[point]
    if step eq 0
      if point eq 0
        let next = 0
      else
        let next = state[0]
      end
    else
      if (point eq 0) & (step eq 1)
        let next = delays[1] - charges[1]/900u
      else
        let next = delays[1] - charges[1]/state[1]
      end
    end
    if step gt 0
      let reach = next - delays[1]
      if abs(reach) gt 60p
        let next = delays[1] + 60p*sgn(reach)
      end
    end
    let hold_level = tune
    if (point eq 0) & (step eq 2)
      let hold_level = 2.0
    end
    alterparam delay = $&next
    alterparam hold = $&hold_level
    reset

    let sample = 0*sample + 1
    tran 5p 8.6n
    meas tran ref_at when v(ref)=$&half rise=3
    meas tran fb_at when v(fb)=$&half rise=3
    meas tran charge integ i(vsense) from=4.5n to=8.5n
    meas tran both find i(vhold) at=2n
    meas tran up_only find i(vhold) at=5n
    let sample[0] = fb_at - ref_at - next
    let sample[1] = charge/2
    let sample[2] = up_only
    let sample[3] = up_only - both
    if (abs(sample[0]) gt 1n) | (abs(sample[1]) gt 1p) | (sample[2] lt 100u)
      let failures = failures + 1
    end

    * Take the ripple and the supply currents near lock at 1.15 V
    if (point eq 0) & (step eq 2)
      meas tran vcca_current avg i(vsupply_vcca) from=4.5n to=8.5n
      meas tran vdd_current avg i(vsupply_vdd) from=4.5n to=8.5n
      let lock[0] = vcca_current
      let lock[1] = vdd_current
      linearize v(vtune)
      let count = length(time)
      let first = 0
      while time[first] lt 4.5n
        let first = first + 1
      end
      let span = count - first
      let window = vector(span)
      let stamp = vector(span)
      let index = 0
      while index lt span
        let window[index] = v(vtune)[first + index]
        let stamp[index] = time[first + index] - 4.5n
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
    destroy

    * Keep the last two runs
    let delays[0] = delays[1]
    let charges[0] = charges[1]
    let delays[1] = next
    let charges[1] = sample[1]
    if step eq 0
      let up_currents[point] = sample[2]
      let down_currents[point] = sample[3]
      let state[2] = sample[0]
    end
    if (point eq 0) & (step eq 2)
      let up_currents[3] = sample[2]
      let down_currents[3] = sample[3]
    end
    if step gt 0
      if abs(charges[1] - charges[0]) lt 1e-19
        let failures = failures + 1
      else
        let state[1] = (charges[1] - charges[0])/(delays[1] - delays[0])
      end
    end
    let step = step + 1
  end

  * Zero of the secant through the last two runs
  let found = delays[1] - charges[1]/state[1]
  if point eq 0
    let state[0] = found
  end
  let offsets[point] = found + state[2]
  let error_ps = 1e12*offsets[point]
  let gain = state[1]/300u
  echo "pump: vtune $&tune, offset $&error_ps ps, charge slope $&gain times 300 uA"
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
if failures eq 0
  echo "static_phase_error_ps = $&static_phase_error_ps"
  echo "offset_low_ps = $&offset_low_ps"
  echo "offset_mid_ps = $&offset_mid_ps"
  echo "offset_high_ps = $&offset_high_ps"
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
else
  echo "pump: $&failures measurements failed, no figures printed"
end
.endc

.end

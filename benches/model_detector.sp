pll16g detector and pump near lock for the loop model

* run setup from benches/model.sh: the divider output's levels and edge, the converter delay, the held
* output level and the run lengths
.include header.spice
.include cells.spice
.include detector_params.spice
.param centre_shift=0 shift1=-80p shift2=-40p shift3=40p shift4=80p test_start=1 gap=500p

* supplies
vsupply_vcca vcca 0 {vcca}
vsupply_vdd vdd 0 {vdd}

* bias cell, with the outputs that no block here takes held at a receiver's level
renable vdd pd_n 1k
xbias pd_n ihold ihold ihold ihold ihold ic2c icp ihold vref_lo vref_hi vpreset vcca 0 bias
* The 100 ohm keeps the solver off a pure voltage source at the cascode drains.
rhold_bias ihold ihold_source 100
vhold_bias ihold_source 0 1.0
cwire_ic2c ic2c 0 20f
cwire_icp icp 0 20f
cwire_vpreset vpreset 0 10f

* reference, 500 MHz through 50 ohm with 30 ps edges, its first edge level with the first fb edge
* The notch source pulls ref low once, from test_start + gap/2 to test_start + gap, to insert an extra edge.
vref ref_source ref_notch pulse(0 {vdd} {1n+c2c_delay-15p} 30p 30p 970p 2n)
vref_notch ref_notch 0 pwl(0 0 {test_start+gap/2-15p} 0 {test_start+gap/2+15p} {-vdd}
+ {test_start+gap-15p} {-vdd} {test_start+gap+15p} 0)
rref ref_source ref 50

* last divider stage's output, shaped and levelled as measured, through its load resistance
* The drive is balanced at time 0 and crosses upwards at 1 ns plus the shift, so the converter's
* coupling capacitors start at their average charge. The shift steps every 31 ns after the settling time.
vshift shift 0 pwl(0 {centre_shift} {settle} {centre_shift} {settle+1n} {shift1} {settle+31n} {shift1} {settle+32n} {shift2}
+ {settle+62n} {shift2} {settle+63n} {shift3} {settle+93n} {shift3} {settle+94n} {shift4})
bdrive_p drive_p 0 v = {div_centre} + {div_half}*tanh({sharp}*sin(2*pi*500e6*(time - 1n - v(shift))))
bdrive_n drive_n 0 v = {div_centre} - {div_half}*tanh({sharp}*sin(2*pi*500e6*(time - 1n - v(shift))))
rdrive_p drive_p div32_p 1k
rdrive_n drive_n div32_n 1k
cwire_div32_p div32_p 0 4f
cwire_div32_n div32_n 0 4f

* converter, detector and pump as in the synthesizer
xc2c div32_p div32_n fb ic2c vcca vdd 0 cml2cmos
cwire_fb fb 0 8f
clogic_fb fb 0 5f
xpfd ref fb up up_n dn dn_n vdd 0 pfd
cwire_up up 0 3f
cwire_up_n up_n 0 3f
cwire_dn dn 0 3f
cwire_dn_n dn_n 0 3f

* control bits through 1 kOhm: pump on, no force, no preset, trim 0
renable_pump vdd cp_en 1k
rforce_down force_down 0 1k
rvt_preset vt_preset 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k

* pump into a held output
* The 10 ohm keeps the solver off a pure voltage source at the switch drains, and moves out by 3 mV at most.
xpump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset out vcca vdd 0 pump
cwire_out out 0 10f
rout out held 10
vout held 0 {hold}

* start the detector in its reset state
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

.options method=trap rshunt=1e12

.control
set num_threads=1
let half = supply/2
let failures = 0
let count = 5
let ends = vector(count)*31n + settle
let offsets = vector(count)
let phases = vector(count)
let charges = vector(count)
let centre = 0
let slope = 0
let null = 0
let estimate = 0
let passes = 2
let pass = 0
let settled = 0

* Five fb shifts in one run
* The run settles at its centre shift and then steps to the other four for 31 ns each. Every point is
* the net charge per cycle over the last ten cycles at its shift, against the phase read at the pins.
* The first run spans 160 ps to find the null. The charge is far from linear over that span, so a
* second run spans 40 ps around the null, and a third one follows if the null still lies outside.
while pass < passes
  setplot const
  let offsets = vector(count)*40p - 80p
  if pass > 0
    let offsets = vector(count)*10p - 20p
  end
  let shift = centre + offsets[0]
  alterparam shift1 = $&shift
  let shift = centre + offsets[1]
  alterparam shift2 = $&shift
  let shift = centre + offsets[3]
  alterparam shift3 = $&shift
  let shift = centre + offsets[4]
  alterparam shift4 = $&shift
  alterparam centre_shift = $&centre
  reset
  let stop = ends[count - 1]
  tran 5p $&stop 0 20p
  set gain_run = $curplot

  * Read each shift's phase and charge
  * The settling segment is the centre shift, so it is read as the middle point.
  setplot const
  let point = 0
  while point < count
    setplot const
    let segment = point
    if point < 2
      let segment = point + 1
    end
    if point = 2
      let segment = 0
    end
    let segment_end = ends[segment]
    let window_start = segment_end - 20n
    let edge_from = segment_end - 2n
    set window_start = "$&window_start"
    set segment_end = "$&segment_end"
    set edge_from = "$&edge_from"
    setplot $gain_run
    let ref_at = -1
    let fb_at = -1
    let net = 0
    meas tran ref_at when v(ref)=$&half rise=1 td=$edge_from
    meas tran fb_at when v(fb)=$&half rise=1 td=$edge_from
    meas tran net integ i(vout) from=$window_start to=$segment_end
    if ref_at < 0 | fb_at < 0
      let failures = failures + 1
      echo "detector: no ref or fb edge before $segment_end s"
    end
    let phase = fb_at - ref_at
    let charge = net/10
    set phase_text = "$&phase"
    set charge_text = "$&charge"
    setplot const
    let phases[point] = $phase_text
    let charges[point] = $charge_text
    let point = point + 1
  end

  * Settling at the centre shift, and the overlap at its end
  setplot const
  let drift_start = settle - 70n
  let drift_stop = settle - 50n
  let edge_from = settle - 2n
  set drift_start = "$&drift_start"
  set drift_stop = "$&drift_stop"
  set edge_from = "$&edge_from"
  setplot $gain_run
  let early = 0
  meas tran early integ i(vout) from=$drift_start to=$drift_stop
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran up_rise when v(up)=$&half rise=1 td=$edge_from
  meas tran up_fall when v(up)=$&half fall=1 td=$edge_from
  meas tran dn_rise when v(dn)=$&half rise=1 td=$edge_from
  meas tran dn_fall when v(dn)=$&half fall=1 td=$edge_from
  if up_rise < 0 | up_fall < 0 | dn_rise < 0 | dn_fall < 0
    let failures = failures + 1
    echo "detector: no up or dn pulse before the end of the settling segment"
  end
  let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
  set overlap_text = "$&overlap"
  set early_text = "$&early"
  destroy all
  setplot const
  let drift = $early_text/10 - charges[2]
  let overlap = $overlap_text

  * Fit a line of charge against phase
  let mean_phase = mean(phases)
  let mean_charge = mean(charges)
  let spread = mean((phases - mean_phase)*(phases - mean_phase))
  let slope = 0
  if spread < 1e-26
    let failures = failures + 1
    echo "detector: the shifts gave the same phase"
  else
    let slope = mean((phases - mean_phase)*(charges - mean_charge))/spread
  end
  if slope <= 0
    let failures = failures + 1
    echo "detector: the net charge does not rise with a later fb"
    let slope = 1
  end
  let null = mean_phase - mean_charge/slope
  let residual = vecmax(abs(charges - mean_charge - slope*(phases - mean_phase)))
  let slope_ua = slope*1e6
  let null_ps = null*1e12
  let residual_fc = residual*1e15
  let drift_fc = drift*1e15
  echo "detector: phases $&phases s"
  echo "detector: charges $&charges C"
  echo "detector: slope $&slope_ua uA, null $&null_ps ps, largest residual $&residual_fc fC, drift $&drift_fc fC"

  * Take the next centre from the pair that brackets no charge, or else the pair nearest to it
  let pair = -1
  let k = 0
  while k < count - 1
    if charges[k]*charges[k + 1] <= 0
      let pair = k
    end
    let k = k + 1
  end
  if pair < 0
    let pair = 0
    if charges[0] < 0
      let pair = count - 2
    end
  end
  let estimate = phases[pair] - charges[pair]*(phases[pair + 1] - phases[pair])/(charges[pair + 1] - charges[pair])
  let inside = (null >= phases[0]) & (null <= phases[count - 1])
  if pass > 0 & inside
    let settled = 1
  end
  if pass = 1 & inside = 0
    let passes = 3
  end
  let centre = centre + estimate - phases[2]
  let pass = pass + 1
end
if settled = 0
  let failures = failures + 1
  echo "detector: the null lies outside the phases read in the last run"
end

* Blind time by bisection
* A registered extra edge holds up high until the fb edge 2 ns after the test start, so up is sampled
* 200 ps before it.
let missed = 100p
let caught = 900p
let confirmed = 0
let step = 0
let start = 5n + c2c_delay
let sample_at = 6.8n + c2c_delay
let blind_stop = 6.9n + c2c_delay
alterparam centre_shift = 0
alterparam shift1 = 0
alterparam shift2 = 0
alterparam shift3 = 0
alterparam shift4 = 0
alterparam test_start = $&start
while step < 9
  setplot const
  let trial = (missed + caught)/2
  alterparam gap = $&trial
  reset
  tran 5p $&blind_stop
  let up_late = -1
  meas tran up_late find v(up) at=$&sample_at
  let registered = up_late > half
  set registered = $&registered
  destroy all
  setplot const
  if $registered
    let caught = trial
    let confirmed = 1
  else
    let missed = trial
  end
  let step = step + 1
end

* Figures, printed only when every measure held
if failures = 0 & confirmed = 1
  let pump_gain_a = slope
  let pump_offset_s = null
  let pump_drift_c = drift
  let pfd_overlap_s = overlap
  let pfd_blind_s = caught
  echo "pump_gain_a = $&pump_gain_a"
  echo "pump_offset_s = $&pump_offset_s"
  echo "pump_drift_c = $&pump_drift_c"
  echo "pfd_overlap_s = $&pfd_overlap_s"
  echo "pfd_blind_s = $&pfd_blind_s"
else
  echo "detector: $&failures measures failed, blind time found $&confirmed"
end
.endc
.end

pll16g detector and pump charge against phase for the loop model

* run setup from benches/model.sh: the divider output's levels and edge, the converter delay, the held
* output level and the run lengths
.include header.spice
.include cells.spice
.include detector_params.spice
.param test_start=1 gap=500p

* fb shifts of the sweep, 10 ps apart where the nulls of the corners lie
* The fb phase at the pins runs up to 25 ps beyond the shift at the far ends, so the ends are set at
* -330 and 280 ps. The sweep steps down through every other point and back up through the rest,
* which keeps each step within 160 ps.
.param s1=-15p s2=-45p s3=-115p s4=-240p s5=-330p s6=-170p s7=-75p s8=-25p s9=-5p s10=5p
+ s11=15p s12=25p s13=40p s14=65p s15=100p s16=150p s17=210p s18=280p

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
* coupling capacitors start at their average charge. After the settling time the shift holds each
* point of the sweep for one dwell time, with a 1 ns ramp between points.
vshift shift 0 pwl(0 0 {settle} 0
+ {settle+1n} {s1} {settle+1*dwell} {s1} {settle+1*dwell+1n} {s2} {settle+2*dwell} {s2}
+ {settle+2*dwell+1n} {s3} {settle+3*dwell} {s3} {settle+3*dwell+1n} {s4} {settle+4*dwell} {s4}
+ {settle+4*dwell+1n} {s5} {settle+5*dwell} {s5} {settle+5*dwell+1n} {s6} {settle+6*dwell} {s6}
+ {settle+6*dwell+1n} {s7} {settle+7*dwell} {s7} {settle+7*dwell+1n} {s8} {settle+8*dwell} {s8}
+ {settle+8*dwell+1n} {s9} {settle+9*dwell} {s9} {settle+9*dwell+1n} {s10} {settle+10*dwell} {s10}
+ {settle+10*dwell+1n} {s11} {settle+11*dwell} {s11} {settle+11*dwell+1n} {s12} {settle+12*dwell} {s12}
+ {settle+12*dwell+1n} {s13} {settle+13*dwell} {s13} {settle+13*dwell+1n} {s14} {settle+14*dwell} {s14}
+ {settle+14*dwell+1n} {s15} {settle+15*dwell} {s15} {settle+15*dwell+1n} {s16} {settle+16*dwell} {s16}
+ {settle+16*dwell+1n} {s17} {settle+17*dwell} {s17} {settle+17*dwell+1n} {s18})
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
* KLU runs the sweep about 10% faster, and at typical it gave the same points as the default solver to 0.04 fC.
.options klu

.control
set num_threads=1
let half = supply/2
let failures = 0
let count = 18
let ends = (vector(count) + 1)*dwell + settle
let phases = vector(count)
let charges = vector(count)
let drifts = vector(count)
let overlaps = vector(count)
let read_cycles = 4
let near_span = 20p

* Sweep of fb shifts in one run
* Each point is read over the last read_cycles reference cycles of its dwell: the net charge per cycle
* and the mean phase of fb against ref at the pins, both rising through vdd/2. The change from the
* first half of that window to the second is the point's drift. The first three cycles of a dwell
* are left to settle. A sweep at typical with 40 ns at each of 24 shifts up to 50 ps apart put cycles
* 5 to 8 after a step within 0.1 fC of its last ten cycles, and this sweep's points lie within 1.5 fC
* of that curve.
let stop = ends[count - 1]
tran 5p $&stop 0 20p
set sweep_run = $curplot
setplot const
let point = 0
while point < count
  setplot const
  let segment_end = ends[point]
  let window_start = segment_end - 2n*read_cycles
  let window_middle = segment_end - 1n*read_cycles
  let last_edge = segment_end - 2n
  set window_start = "$&window_start"
  set window_middle = "$&window_middle"
  set segment_end = "$&segment_end"
  set last_edge = "$&last_edge"

  * Read the point in the run's own plot, and carry the results back as text
  setplot $sweep_run
  let missing = 0
  let first_half = 0
  let second_half = 0
  meas tran first_half integ i(vout) from=$window_start to=$window_middle
  meas tran second_half integ i(vout) from=$window_middle to=$segment_end

  * Average the phase over the window's reference edges
  let phase_sum = 0
  let edge = 0
  while edge < read_cycles
    let edge_from = $window_start + edge*2n
    set edge_from = "$&edge_from"
    let ref_at = -1
    let fb_at = -1
    meas tran ref_at when v(ref)=$&half rise=1 td=$edge_from
    meas tran fb_at when v(fb)=$&half rise=1 td=$edge_from
    if ref_at < 0 | fb_at < 0
      let missing = missing + 1
      echo "detector: no ref or fb edge after $edge_from s"
    end
    let phase_sum = phase_sum + fb_at - ref_at
    let edge = edge + 1
  end

  * Overlap of the last up and dn pulses
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran up_rise when v(up)=$&half rise=1 td=$last_edge
  meas tran up_fall when v(up)=$&half fall=1 td=$last_edge
  meas tran dn_rise when v(dn)=$&half rise=1 td=$last_edge
  meas tran dn_fall when v(dn)=$&half fall=1 td=$last_edge
  if up_rise < 0 | up_fall < 0 | dn_rise < 0 | dn_fall < 0
    let missing = missing + 1
    echo "detector: no up or dn pulse before $segment_end s"
  end
  let overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
  let phase = phase_sum/read_cycles
  let charge = (first_half + second_half)/read_cycles
  let drift = (second_half - first_half)/(read_cycles/2)
  set phase_text = "$&phase"
  set charge_text = "$&charge"
  set drift_text = "$&drift"
  set overlap_text = "$&overlap"
  set missing_text = "$&missing"
  setplot const
  let phases[point] = $phase_text
  let charges[point] = $charge_text
  let drifts[point] = $drift_text
  let overlaps[point] = $overlap_text
  let failures = failures + $missing_text
  let point = point + 1
end
destroy $sweep_run
setplot const

* Sort the points by phase
let order = 0
while order < count - 1
  let k = 0
  while k < count - 1 - order
    if phases[k] > phases[k + 1]
      let swap = phases[k]
      let phases[k] = phases[k + 1]
      let phases[k + 1] = swap
      let swap = charges[k]
      let charges[k] = charges[k + 1]
      let charges[k + 1] = swap
      let swap = drifts[k]
      let drifts[k] = drifts[k + 1]
      let drifts[k + 1] = swap
      let swap = overlaps[k]
      let overlaps[k] = overlaps[k + 1]
      let overlaps[k + 1] = swap
    end
    let k = k + 1
  end
  let order = order + 1
end

* Check that the charge rises with phase, and find the null in the pair that brackets zero
let pair = -1
let k = 0
while k < count - 1
  if charges[k + 1] <= charges[k]
    let failures = failures + 1
    let at_ps = phases[k + 1]*1e12
    echo "detector: the net charge does not rise with a later fb at $&at_ps ps"
  end
  if charges[k] < 0 & charges[k + 1] >= 0
    let pair = k
  end
  let k = k + 1
end
let estimate = 0
let overlap = 0
if pair < 0
  let failures = failures + 1
  echo "detector: no pair of points brackets zero net charge"
else
  let estimate = phases[pair] - charges[pair]*(phases[pair + 1] - phases[pair])/(charges[pair + 1] - charges[pair])
  let overlap = overlaps[pair]
  if abs(charges[pair + 1]) < abs(charges[pair])
    let overlap = overlaps[pair + 1]
  end
end

* Fit a line of charge against phase over the points within near_span of the null
let near = abs(phases - estimate) <= near_span
let used = mean(near)*count
let slope = 0
let null = estimate
if used < 3
  let failures = failures + 1
  echo "detector: fewer than three points lie near the null"
else
  let mean_phase = mean(near*phases)*count/used
  let mean_charge = mean(near*charges)*count/used
  let spread = mean(near*(phases - mean_phase)*(phases - mean_phase))*count/used
  if spread > 1e-26
    let slope = mean(near*(phases - mean_phase)*(charges - mean_charge))*count/used/spread
  end
  if slope <= 0
    let failures = failures + 1
    echo "detector: the net charge does not rise with a later fb near the null"
    let slope = 1
  end
  let null = mean_phase - mean_charge/slope
  let residual = vecmax(near*abs(charges - mean_charge - slope*(phases - mean_phase)))
  let slope_ua = slope*1e6
  let null_ps = null*1e12
  let residual_fc = residual*1e15
  echo "detector: $&used points near the null, slope $&slope_ua uA, null $&null_ps ps, largest residual $&residual_fc fC"
end
let drift = vecmax(abs(drifts))
let drift_fc = drift*1e15
echo "detector: largest drift $&drift_fc fC a cycle from the first half of a window to the second"

* Charge curve, one line a point
let k = 0
while k < count
  let phase = phases[k]
  let charge = charges[k]
  echo "pump_charge $&phase $&charge"
  let k = k + 1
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
alterparam settle = 1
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

pll16g detector and pump charge against phase for the loop model

* run setup from benches/model.sh: the divider output's levels and edge, the converter delay, the held
* voltage, the run lengths, the part of the sweep, the centre of the filter parts' shifts, whether the
* pump drives the loop filter, and the tuning load
.include header.spice
.include cells.spice
.include detector_params.spice
.param test_start=1 gap=500p

* fb shifts of the wide sweep into the held output, from the ends to 40 ps about the nulls of the corners
* The fb phase at the pins runs up to 25 ps beyond the shift at the far ends, so the ends are set at
* -330 and 280 ps. Each part steps out through every other point and back through the rest, which
* keeps each step within 160 ps, and its first step from no shift is at most 45 ps.
.param m1={part == 0 ? -45p : 40p} m2={part == 0 ? -115p : 100p} m3={part == 0 ? -240p : 210p}
+ m4={part == 0 ? -330p : 280p} m5={part == 0 ? -170p : 150p} m6={part == 0 ? -75p : 65p}

* six steps near the null for the parts into the loop filter, 2, 4 and 5, the last four of them read
* Only the slope and the null are read there, so the points lie 10 ps apart within 15 ps of the shift
* that puts fb at the null of the held sweep at vpreset, taken upwards. Taken down and then up, the
* first point and the one after the 30 ps step back moved the slope at typical from 391 to 362 uA at
* 0.555 V. Each step leaves the sense node and the servos a slow remainder that adds up over the steps
* before a point, so two unread steps lead the four points and give each of them a like history.
.param q1={filter_load == 1 ? centre-35e-12 : m1} q2={filter_load == 1 ? centre-25e-12 : m2}
+ q3={filter_load == 1 ? centre-15e-12 : m3} q4={filter_load == 1 ? centre-5e-12 : m4}
+ q5={filter_load == 1 ? centre+5e-12 : m5} q6={filter_load == 1 ? centre+15e-12 : m6}

* settling shift, reached 0.5 ns into the run, before the first crossing of the drive
* The parts into the filter settle one step below their first step, so that every step is the same.
.param start_shift={filter_load == 1 ? centre-45e-12 : 0}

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
* coupling capacitors start at their average charge. A drive that starts at a shift of 19 ps is not
* balanced, and at slow its charge then moved from -16 to -5 fC a cycle over the first 20 ns. After the
* settling time the shift holds each point of the sweep for one dwell time, with a 1 ns ramp between points.
vshift shift 0 pwl(0 0 0.5n {start_shift} {settle} {start_shift}
+ {settle+1n} {q1} {settle+1*dwell} {q1} {settle+1*dwell+1n} {q2} {settle+2*dwell} {q2}
+ {settle+2*dwell+1n} {q3} {settle+3*dwell} {q3} {settle+3*dwell+1n} {q4} {settle+4*dwell} {q4}
+ {settle+4*dwell+1n} {q5} {settle+5*dwell} {q5} {settle+5*dwell+1n} {q6})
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

* pump into the loop filter or into a held output
xpump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset out vcca vdd 0 pump
cwire_out out 0 10f
.if (filter_load == 1)

* The pump drives the filter input directly, as in the loop. Its charge is read at the zero node's
* source and from the filter's stored charge, since a series ammeter at out formed a loop of stiff
* capacitance that stopped the run with a time step too small at a reference edge at slow.
xfilter out vtune 0 loop_filter
cwire_vtune vtune 0 15f
ctune_load vtune 0 {tune_load}

* hold the filter's zero node at the voltage
* C1 is 11 ohm at 500 MHz beside R1's 10 kohm, so a source in its place leaves the impedance at out
* unchanged at the reference and its harmonics, and above the loop's zero, where the bandwidth is set,
* the filter acts as R1 with C2 and the branches of R3 and the pump's sense node, as here. The mean
* current of a point leaves through R1, so out's mean stands R1 times that current from the voltage, as
* it does in the loop when the phase rests at that point.
* The 10 ohm keeps the source off the bare plates of C1, whose current through an ideal source stopped
* a run at slow with a time step too small once C1 was a quarter of its size. At 500 MHz it adds at most
* 10 ohm to R1's 10 kohm.
vzero zero_source 0 {hold}
rzero zero_source xfilter.zero 10
.else

* The 10 ohm keeps the solver off a pure voltage source at the switch drains, and moves out by 3 mV at most.
rout out held 10
vout held 0 {hold}
.endif

* start the detector in its reset state
.ic v(xpfd.ref_hold)={vdd} v(xpfd.fb_hold)={vdd}

.options method=trap rshunt=1e12
* KLU runs the sweep about 10% faster, and at typical it gave the same points as the default solver to 0.04 fC.
.options klu

.control
set num_threads=1
let half = supply/2

* Keep only the vectors that the measures read, which took 65 s in place of 68 for a part
* Into the filter KLU gave the same points as the sparse solver to the last printed digit, at typical
* into vpreset and at slow into 1.745 V, in 5% less time.
if filter_load = 1
  save v(ref) v(fb) v(up) v(dn) i(vzero) v(shift) v(out) v(vtune) v(xfilter.zero)
else
  save v(ref) v(fb) v(up) v(dn) i(vout) v(shift) v(out)
end

* Parts 0 and 1 each read six points into the held output, parts 2, 4 and 5 four points into the
* filter, part 3 finds the blind time, and part 6 writes the operating point that parts 2, 4 and 5
* start their solution from
if part = 6
  tran 5p 10p 0 5p
  wrnodev detector_start_nodes.txt
end

if part ne 3 & part ne 6
  let count = 6
  let first_read = 0
  if filter_load = 1
    let first_read = 2
  end
  let ends = (vector(count) + 1)*dwell + settle
  let read_cycles = 4

  * Sweep of fb shifts in one run of the part
  * Each point is read over the last read_cycles reference cycles of its dwell: the net charge per cycle
  * and the mean phase of fb against ref at the pins, both rising through vdd/2. The change from the
  * first half of that window to the second is the point's drift. Into the held output the first two
  * cycles of a dwell are left to settle. A sweep at typical with 40 ns at each of 24 shifts up to 50 ps
  * apart put cycles 5 to 8 after a step within 0.1 fC of its last ten cycles. Into the filter the
  * charge is the zero node's current plus the change of the charge stored on C1, on C2 with the out
  * wire, and on C3 with the tuning load.
  let stop = ends[count - 1]
  tran 5p $&stop 0 20p
  set sweep_run = $curplot
  setplot const
  let point = first_read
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
    let first_half = 1
    let second_half = 1
    let first_stored = 0
    let second_stored = 0
    let out_mean = -1
    if filter_load = 1
      meas tran first_half integ i(vzero) from=$window_start to=$window_middle
      meas tran second_half integ i(vzero) from=$window_middle to=$segment_end
      let stored = vector(3)
      let node = 0
      while node < 3
        let zero_at = -1
        let out_at = -1
        let tune_at = -1
        if node = 0
          meas tran zero_at find v(xfilter.zero) at=$window_start
          meas tran out_at find v(out) at=$window_start
          meas tran tune_at find v(vtune) at=$window_start
        end
        if node = 1
          meas tran zero_at find v(xfilter.zero) at=$window_middle
          meas tran out_at find v(out) at=$window_middle
          meas tran tune_at find v(vtune) at=$window_middle
        end
        if node = 2
          meas tran zero_at find v(xfilter.zero) at=$segment_end
          meas tran out_at find v(out) at=$segment_end
          meas tran tune_at find v(vtune) at=$segment_end
        end
        if zero_at < 0 | out_at < 0 | tune_at < 0
          let missing = missing + 1
          echo "detector: no filter node voltage in the window before $segment_end s"
        end
        let stored[node] = stored_zero*zero_at + stored_in*out_at + stored_tune*tune_at
        let node = node + 1
      end
      let first_stored = stored[1] - stored[0]
      let second_stored = stored[2] - stored[1]
    else
      meas tran first_half integ i(vout) from=$window_start to=$window_middle
      meas tran second_half integ i(vout) from=$window_middle to=$segment_end
    end
    meas tran out_mean avg v(out) from=$window_start to=$segment_end
    if first_half = 1 | second_half = 1
      let missing = missing + 1
      echo "detector: no charge in the window before $segment_end s"
    end
    if out_mean < 0
      let missing = missing + 1
      echo "detector: no mean of out before $segment_end s"
    end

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
    let shift_at = -1
    meas tran shift_at find v(shift) at=$segment_end
    let phase = phase_sum/read_cycles
    let charge = (first_half + first_stored + second_half + second_stored)/read_cycles
    let drift = (second_half + second_stored - first_half - first_stored)/(read_cycles/2)

    * Print the point only when every edge of it was found
    if missing = 0
      echo "detector_point $&phase $&charge $&drift $&overlap $&shift_at $&out_mean"
    else
      echo "detector: the point ending at $segment_end s lacks $&missing measures"
    end
    setplot const
    let point = point + 1
  end
  destroy $sweep_run
end

* Blind time by bisection
if part = 3
  * A registered extra edge holds up high until the fb edge 2 ns after the test start, so up is sampled
  * 200 ps before it. The search counts only when one trial was seen to miss and another to register.
  * A test at 3 ns in place of 5 gave 382.8 ps in place of 384.4 at typical, one step of the search.
  let missed = 100p
  let caught = 900p
  let seen_miss = 0
  let seen_catch = 0
  let failed = 0
  let step = 0
  let start = 3n + c2c_delay
  let sample_at = 4.8n + c2c_delay
  let blind_stop = 4.9n + c2c_delay
  alterparam settle = 1
  alterparam test_start = $&start

  * The runs take the sweep's 20 ps step limit. Without it the limit falls to the 5 ps print step, which
  * took 144 s in place of 65 at typical for the same blind time.
  while step < 9
    setplot const
    let trial = (missed + caught)/2
    alterparam gap = $&trial
    reset
    tran 5p $&blind_stop 0 20p
    let up_late = -1
    meas tran up_late find v(up) at=$&sample_at

    * Compare with gt, because a bare > on a let line redirects its output to a file
    let registered = up_late gt half
    let unread = up_late lt -0.5
    set registered = $&registered
    set unread = $&unread
    set up_late = $&up_late
    destroy all
    setplot const
    if $unread
      let failed = 1
      echo "detector: up was not read at the sample time for a gap of $&trial s"
    end
    if $registered
      let caught = trial
      let seen_catch = 1
    else
      let missed = trial
      let seen_miss = 1
    end
    echo "detector_trial $&trial $up_late $registered"
    let step = step + 1
  end

  if failed = 0 & seen_catch = 1 & seen_miss = 1
    let pfd_blind_s = caught
    echo "pfd_blind_s = $&pfd_blind_s"
  else
    echo "detector: the blind-time search was not bracketed, caught $&seen_catch, missed $&seen_miss"
  end
end
.endc
.end

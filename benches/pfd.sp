PFD testbench

.options num_threads=1 method=trap
.param ref_period=2n
.param fb_period=2n
.param test_start=1
.param gap=500p
.param skew=0

* Power the detector
vsupply vdd 0 {vdd}

* Drive ref through 50 ohm
* The notch source pulls ref low once, from test_start + gap/2 to test_start + gap, to insert an extra edge.
vref ref_source ref_notch pulse(0 {vdd} {1n-15p} 30p 30p {ref_period/2-30p} {ref_period})
vref_notch ref_notch 0 pwl(0 0 {test_start+gap/2-15p} 0 {test_start+gap/2+15p} {-vdd}
+ {test_start+gap-15p} {-vdd} {test_start+gap+15p} 0)
rref ref_source ref 50

* Drive fb through 1 kohm, as the CML-to-CMOS stage does
vfb fb_source 0 pulse(0 {vdd} {1n-25p+skew} 50p 50p {fb_period/2-50p} {fb_period})
rfb fb_source fb 1k

* Place the detector
xpfd ref fb up up_n dn dn_n vdd 0 pfd

* Load with the level-shifter estimate
cup up 0 10f
cup_n up_n 0 10f
cdn dn 0 10f
cdn_n dn_n 0 10f

.control

* Set thresholds and search bounds
let supply = @vsupply[dc]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let missed = 100e-12
let caught = 900e-12
let step = 0
let confirmed = 0
let miss_seen = 0

* Measure in lock
* The run ends just past the last window it reads, at 8.95 ns.
echo "pfd: lock run"
tran 2p 9n
meas tran up_rise_at when v(up)=half rise=4
meas tran up_fall_at when v(up)=half fall=4
meas tran dn_rise_at when v(dn)=half rise=4
meas tran dn_fall_at when v(dn)=half fall=4
meas tran ref_edge_at when v(ref)=half rise=4
meas tran up_rise_time trig v(up) val=low rise=4 targ v(up) val=high rise=4
meas tran up_fall_time trig v(up) val=high fall=4 targ v(up) val=low fall=4
meas tran dn_rise_time trig v(dn) val=low rise=4 targ v(dn) val=high rise=4
meas tran dn_fall_time trig v(dn) val=high fall=4 targ v(dn) val=low fall=4
meas tran up_peak max v(up) from=6.9n to=7.6n
meas tran supply_current avg i(vsupply) from=2.95n to=8.95n
meas tran ref_charge integ i(vref) from=6.9n to=7.4n
meas tran fb_charge integ i(vfb) from=6.9n to=7.4n

* Print the lock figures
let overlap_ps = 1e12*(min(up_fall_at, dn_fall_at) - max(up_rise_at, dn_rise_at))
let ref_to_up_ps = 1e12*(up_rise_at - ref_edge_at)
let up_rise_ps = 1e12*up_rise_time
let up_fall_ps = 1e12*up_fall_time
let dn_rise_ps = 1e12*dn_rise_time
let dn_fall_ps = 1e12*dn_fall_time
let idd_ua = -1e6*supply_current
let ref_cin_ff = -1e15*ref_charge/supply
let fb_cin_ff = -1e15*fb_charge/supply
let up_peak_pct = 100*up_peak/supply

echo "overlap_ps = $&overlap_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "up_rise_ps = $&up_rise_ps"
echo "up_fall_ps = $&up_fall_ps"
echo "dn_rise_ps = $&dn_rise_ps"
echo "dn_fall_ps = $&dn_fall_ps"
echo "up_peak_pct = $&up_peak_pct"
echo "idd_ua = $&idd_ua"
echo "ref_cin_ff = $&ref_cin_ff"
echo "fb_cin_ff = $&fb_cin_ff"

* Bisect the blind time
* A registered extra edge holds up high until the fb edge at 7 ns, so up is sampled at 6.8 ns.
* Bookkeeping vectors live in the const plot, because each transient opens a plot of its own.
echo "pfd: blind time search"
destroy all
alterparam test_start = 5n
while step lt 9
  setplot const
  let trial = (missed + caught)/2
  alterparam gap = $&trial
  reset
  tran 5p 6.9n
  meas tran up_late find v(up) at=6.8n
  let registered = up_late gt half
  set registered = $&registered
  set up_late = $&up_late
  destroy all
  setplot const
  if $registered
    let caught = trial
    let confirmed = 1
  else
    let missed = trial
    let miss_seen = 1
  end
  echo "pfd: gap $&trial s, up at 6.8 ns $up_late V"
  let step = step + 1
end
* Keep the result only with a trial seen on each side of the edge
let blind_ps = 1e12*caught
let bracketed = confirmed*miss_seen
if bracketed
  echo "blind_ps = $&blind_ps"
else
  echo "pfd: the search saw no miss or no registered edge, blind time not measured"
end

* Measure the gain near lock
* The net area of up minus dn is taken with fb 20 ps late and 20 ps early, so the gain is its change over 40 ps.
echo "pfd: gain near lock"
alterparam test_start = 1
alterparam skew = 20p
reset
tran 2p 7.9n
let difference = (v(up) - v(dn))/supply
meas tran late_area integ difference from=6.8n to=7.9n
set late_area = $&late_area
destroy all
alterparam skew = -20p
reset
tran 2p 7.9n
let difference = (v(up) - v(dn))/supply
meas tran early_area integ difference from=6.8n to=7.9n
set early_area = $&early_area
destroy all
setplot const
let gain_near_lock = ($late_area - $early_area)/40e-12
echo "gain_near_lock = $&gain_near_lock"

* Check the sign with ref 10% fast
* The average is taken over five whole beat periods of 20 ns, after the first.
echo "pfd: ref at 550 MHz, fb at 500 MHz"
alterparam skew = 0
alterparam ref_period = 1.81818n
reset
tran 36p 120n 0 36p
let difference = v(up) - v(dn)
meas tran ref_fast_average avg difference from=20n to=120n
let ref_fast_sign = 0
if ref_fast_average gt 0.01*supply
  let ref_fast_sign = 1
end
if ref_fast_average lt -0.01*supply
  let ref_fast_sign = -1
end
echo "pfd: average up minus dn $&ref_fast_average V"
echo "ref_fast_sign = $&ref_fast_sign"
destroy all

* Check the sign with fb 10% fast
echo "pfd: ref at 500 MHz, fb at 550 MHz"
alterparam ref_period = 2n
alterparam fb_period = 1.81818n
reset
tran 36p 120n 0 36p
let difference = v(up) - v(dn)
meas tran fb_fast_average avg difference from=20n to=120n
let fb_fast_sign = 0
if fb_fast_average gt 0.01*supply
  let fb_fast_sign = 1
end
if fb_fast_average lt -0.01*supply
  let fb_fast_sign = -1
end
echo "pfd: average up minus dn $&fb_fast_average V"
echo "fb_fast_sign = $&fb_fast_sign"

* Report the run time
rusage totalcputime
.endc

.end

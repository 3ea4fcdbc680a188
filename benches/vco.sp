VCO bench

* Supplies and bias
vsupply vcca 0 {vcca}
ibias vcca ibias 100u

* Tuning voltage through the loop filter resistance
vtune_source tune_drive 0 1.15
rtune tune_drive vtune 1k

* Bank bits through 1 kOhm drivers
vbit0 bit0_drive 0 0
vbit1 bit1_drive 0 0
vbit2 bit2_drive 0 0
vbit3 bit3_drive 0 0
vbit4 bit4_drive 0 0
rbit0 bit0_drive b0 1k
rbit1 bit1_drive b1 1k
rbit2 bit2_drive b2 1k
rbit3 bit3_drive b3 1k
rbit4 bit4_drive b4 1k

* Oscillator
xcoil tank_p tank_n vcca coil
xcore tank_p tank_n vtune b0 b1 b2 b3 b4 ibias vcca 0 vco_core

* Tank loads as in the loop, on their own supply
vload_supply load_vcca 0 {vcca}
idivider load_vcca idiv 100u
xdivider tank_p tank_n divided_p divided_n idiv load_vcca 0 cml_div2
* Divider output, next stage estimated
cdivided_p divided_p 0 10f
cdivided_n divided_n 0 10f
ibuffer load_vcca ibuf 100u
xbuffer tank_p tank_n out_p out_n ibuf load_vcca 0 buffer
cout_p out_p 0 100f
cout_n out_n 0 100f

* Start-up kick
* 60 mV on each side of the coil starts it near its steady peak current.
.ic v(tank_p)={vcca+0.06} v(tank_n)={vcca-0.06}

* Without rshunt and the tighter reltol, some slow-corner points stop in their first steps.
.options num_threads=1 method=trap klu rshunt=1e9 reltol=1e-4

.control
set num_threads=1

* Settle for 0.6 ns, then time 8 periods of the differential tank voltage
let settle = 0.6n
let stop = 1.3n
let periods = 8

* Results, made before the first tran so that they outlive each tran plot
let f_low = vector(32)*0
let f_high = vector(32)*0
let failures = 0
let code = 0
let next = 0
let fmin_ghz = 0
let fmax_ghz = 0
let overlap_min_mhz = 1e6
let lock_code = -1
let lock_vtune_v = 10
let lock_error = 1e6
let sweep = vector(8)*0.17 + 0.555
let f_sweep = vector(8)*0
let amplitude_sweep = vector(8)*0
let current_sweep = vector(8)*0
let point = 0
let kvco_min_mhz_v = 1e6
let kvco_max_mhz_v = 0
let tank_peak_v = 0
let core_current_ma = 0

* Band edges for every code
while code < 32
  let level = 1.2*(floor(code/1)%2)
  alter vbit0 dc = $&level
  let level = 1.2*(floor(code/2)%2)
  alter vbit1 dc = $&level
  let level = 1.2*(floor(code/4)%2)
  alter vbit2 dc = $&level
  let level = 1.2*(floor(code/8)%2)
  alter vbit3 dc = $&level
  let level = 1.2*(floor(code/16)%2)
  alter vbit4 dc = $&level
  foreach edge 0.3 2.0
    alter vtune_source dc = $edge
    tran 0.1p $&stop 0 1.25p
    let differential = v(tank_p) - v(tank_n)
    let span = 0
    meas tran span trig differential val=0 td=$&settle rise=1 targ differential val=0 td=$&settle rise=9
    if span > 0
      let frequency = periods/span/1e9
    else
      let frequency = 0
      let failures = failures + 1
    end
    if $edge = 0.3
      let f_low[code] = frequency
    else
      let f_high[code] = frequency
    end
  end
  let low = f_low[code]
  let high = f_high[code]
  echo "code $&code: $&low to $&high GHz"
  let code = code + 1
end

* Range and overlap of the bands near 16 GHz
* Band c+1 lies below band c, so their overlap is f(c+1, 2.0 V) - f(c, 0.3 V).
let fmin_ghz = vecmin(f_low)
let fmax_ghz = vecmax(f_high)
let code = 0
while code < 31
  let next = code + 1
  let top = f_high[code]
  let bottom = f_low[next]
  if top >= 15.65 & bottom <= 16.35
    let overlap = (f_high[next] - f_low[code])*1e3
    if overlap < overlap_min_mhz
      let overlap_min_mhz = overlap
    end
  end
  let code = code + 1
end

* Lock code, the band whose frequency at 1.15 V is nearest 16.0 GHz
alter vtune_source dc = 1.15
let code = 0
while code < 32
  let low = f_low[code]
  let high = f_high[code]
  if low <= 16.0 & high >= 16.0
    let level = 1.2*(floor(code/1)%2)
    alter vbit0 dc = $&level
    let level = 1.2*(floor(code/2)%2)
    alter vbit1 dc = $&level
    let level = 1.2*(floor(code/4)%2)
    alter vbit2 dc = $&level
    let level = 1.2*(floor(code/8)%2)
    alter vbit3 dc = $&level
    let level = 1.2*(floor(code/16)%2)
    alter vbit4 dc = $&level
    tran 0.1p $&stop 0 1.25p
    let differential = v(tank_p) - v(tank_n)
    let span = 0
    meas tran span trig differential val=0 td=$&settle rise=1 targ differential val=0 td=$&settle rise=9
    if span > 0
      let middle = periods/span/1e9
      echo "code $&code: $&middle GHz at 1.15 V"
      if abs(middle - 16.0) < lock_error
        let lock_error = abs(middle - 16.0)
        let lock_code = code
        let lock_vtune_v = 1.15
      end
    else
      let failures = failures + 1
    end
  end
  let code = code + 1
end

* Kvco sweep at the lock code
if lock_code >= 0
  let level = 1.2*(floor(lock_code/1)%2)
  alter vbit0 dc = $&level
  let level = 1.2*(floor(lock_code/2)%2)
  alter vbit1 dc = $&level
  let level = 1.2*(floor(lock_code/4)%2)
  alter vbit2 dc = $&level
  let level = 1.2*(floor(lock_code/8)%2)
  alter vbit3 dc = $&level
  let level = 1.2*(floor(lock_code/16)%2)
  alter vbit4 dc = $&level
  let point = 0
  while point < 8
    let tune = sweep[point]
    alter vtune_source dc = $&tune
    tran 0.1p $&stop 0 1.25p
    let differential = v(tank_p) - v(tank_n)
    let span = 0
    meas tran span trig differential val=0 td=$&settle rise=1 targ differential val=0 td=$&settle rise=9
    meas tran peak max differential from=$&settle to=$&stop
    meas tran current avg i(vsupply) from=$&settle to=$&stop
    let amplitude_sweep[point] = peak
    let current_sweep[point] = -current*1e3
    if span > 0
      let f_sweep[point] = periods/span/1e9
    else
      let failures = failures + 1
    end
    let point = point + 1
  end
  echo "Kvco against vtune at code $&lock_code"
  echo "vtune_v kvco_mhz_v"
  let point = 0
  while point < 7
    let next = point + 1
    let kvco = (f_sweep[next] - f_sweep[point])/0.17*1e3
    let centre = (sweep[next] + sweep[point])/2
    echo "$&centre $&kvco"
    let below = f_sweep[point]
    let above = f_sweep[next]
    if below <= 16.0 & above > 16.0
      let lock_vtune_v = sweep[point] + 0.17*(16.0 - below)/(above - below)
    end
    if kvco < kvco_min_mhz_v
      let kvco_min_mhz_v = kvco
    end
    if kvco > kvco_max_mhz_v
      let kvco_max_mhz_v = kvco
    end
    let point = point + 1
  end
  let nearest = floor((lock_vtune_v - 0.555)/0.17 + 0.5)
  if nearest < 0
    let nearest = 0
  end
  if nearest > 7
    let nearest = 7
  end
  let tank_peak_v = amplitude_sweep[nearest]
  let core_current_ma = current_sweep[nearest]
end

* Figures, printed only when every point oscillated
if failures = 0 & lock_code >= 0
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_min_mhz = $&overlap_min_mhz"
  echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
  echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
  echo "lock_code = $&lock_code"
  echo "lock_vtune_v = $&lock_vtune_v"
  echo "tank_peak_v = $&tank_peak_v"
  echo "core_current_ma = $&core_current_ma"
else
  echo "failed points: $&failures, lock code $&lock_code"
end
.endc
.end

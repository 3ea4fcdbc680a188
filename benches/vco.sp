VCO bench

* Supplies
vsupply vcca 0 {vcca}
vlogic vdd 0 {vdd}

* Bias from the real bias cell, on its own supply
* Its output is the bandgap voltage over an rppd resistor, which holds the varactor taps (ibias
* times rppd) to the bandgap voltage. An ideal 100 uA source moved them 10% with the resistor corner.
vbias_supply bias_vcca 0 {vcca}
renable vdd pd_n 1k
xbias pd_n ibias idiv ibias_unused ibias_unused ibuf ibias_unused ibias_unused ibias_unused vref_lo vref_hi vpreset bias_vcca 0 bias
vhold ibias_unused 0 1.0
cload_lo vref_lo 0 1p
cload_hi vref_hi 0 1p
cload_preset vpreset 0 1p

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
xdivider tank_p tank_n divided_p divided_n idiv load_vcca 0 cml_div2

* Divider output, next stage estimated
cdivided_p divided_p 0 10f
cdivided_n divided_n 0 10f

* Buffer output into its 100 fF load
xbuffer tank_p tank_n out_p out_n ibuf load_vcca 0 buffer
cout_p out_p 0 100f
cout_n out_n 0 100f

* Start-up kick
* 40 mV on each side of the coil starts it near its steady peak current.
.ic v(tank_p)={vcca+0.04} v(tank_n)={vcca-0.04}

* Without rshunt and the tighter reltol, some slow-corner points stop in their first steps.
.options num_threads=1 method=trap klu rshunt=1e9 reltol=1e-4

.control
set num_threads=1

* Timing window
* The 1.0 ns run leaves room for 8 periods after the 0.3 ns settle down to 13.8 GHz.
let settle = 0.3n
let stop = 1.0n
let periods = 8

* Results, made before the first tran so that they outlive each tran plot
let f_low = vector(32)*0
let f_high = vector(32)*0
let f_middle = vector(32)*0
let sweep = vector(8)*0.17 + 0.555
let f_sweep = vector(8)*0
let amplitude_sweep = vector(8)*0
let current_sweep = vector(8)*0
let failures = 0
let runs = 0
let frequency = 0
let peak = 0
let current = 0
let fmin_ghz = 0
let fmax_ghz = 0
let overlap_min_mhz = 1e6
let lock_code = -1
let lock_vtune_v = 1.15
let kvco_min_mhz_v = 1e6
let kvco_max_mhz_v = 0
let tank_peak_v = 0
let core_current_ma = 0
let varactor_stress_v = 0
let hbt_vce_min_v = 10
let hbt_vce_max_v = 0

* Point sequence
* Phase 0 takes the band extremes, phase 1 bisects for the lock code at 1.15 V,
* phase 2 walks the band edges outwards from it, phase 3 sweeps Kvco.
let phase = 0
let code = 31
let tune = 0.3
let low = 0
let high = 31
let walk = 0
let edge = 0
let point = 0
let upper = 0
let lower = 0
let bottom = 0

while phase < 4

  * Set the bank code and the tuning voltage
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
  alter vtune_source dc = $&tune

  * Time 8 periods of the differential tank voltage
  tran 0.1p $&stop 0 1.25p
  let runs = runs + 1
  let differential = v(tank_p) - v(tank_n)
  let span = 0
  meas tran span trig differential val=0 td=$&settle rise=1 targ differential val=0 td=$&settle rise=9
  meas tran amplitude max differential from=$&settle to=$&stop
  meas tran supply avg i(vsupply) from=$&settle to=$&stop
  if span > 0
    let frequency = periods/span/1e9
  else
    let frequency = 0
    let failures = failures + 1
    echo "no oscillation at code $&code, $&tune V"
  end
  let peak = amplitude
  let current = -supply*1e3

  * Track varactor and HBT stress
  foreach gate gate_1p gate_1n gate_2p gate_2n gate_3p gate_3n gate_4p gate_4n gate_5p gate_5n gate_6p gate_6n
    let stress = vecmax(abs(v(xcore.$gate) - v(xcore.tune_local)))
    if stress > varactor_stress_v
      let varactor_stress_v = stress
    end
  end
  foreach gate gate_7p gate_7n gate_8p gate_8n gate_9p gate_9n gate_10p gate_10n gate_11p gate_11n gate_12p gate_12n
    let stress = vecmax(abs(v(xcore.$gate) - v(xcore.tune_shifted)))
    if stress > varactor_stress_v
      let varactor_stress_v = stress
    end
  end
  foreach collector tank_p tank_n
    let vce = v($collector) - v(xcore.tail)
    if vecmin(vce) < hbt_vce_min_v
      let hbt_vce_min_v = vecmin(vce)
    end
    if vecmax(vce) > hbt_vce_max_v
      let hbt_vce_max_v = vecmax(vce)
    end
  end
  destroy all

  * Store the point and choose the next one
  if phase = 0
    if code = 31
      let f_low[31] = frequency
      let fmin_ghz = frequency
      let code = 0
      let tune = 2.0
    else
      let f_high[0] = frequency
      let fmax_ghz = frequency
      let phase = 1
      let code = floor((low + high)/2)
      let tune = 1.15
    end
  else
    if phase = 1
      let f_middle[code] = frequency
      echo "code $&code: $&frequency GHz at 1.15 V"
      if frequency >= 16.0
        let low = code
      else
        let high = code
      end
      let code = floor((low + high)/2)
      if high - low <= 1
        if f_middle[low] = 0
          let code = low
        else
          if f_middle[high] = 0
            let code = high
          else
            let lock_code = high
            if f_middle[low] - 16.0 < 16.0 - f_middle[high]
              let lock_code = low
            end
            let phase = 2
            let code = lock_code
            let walk = -1
            let edge = 0
            let tune = 0.3
          end
        end
      end
    else
      if phase = 2
        if edge = 0
          let f_low[code] = frequency
          let edge = 1
          let tune = 2.0
        else
          let f_high[code] = frequency
          let bottom = f_low[code]
          echo "code $&code: $&bottom to $&frequency GHz"
          let edge = 0
          let tune = 0.3
          * A band wholly above 16.35 GHz ends the downward walk, one wholly below 15.65 GHz the upward one.
          if walk < 0
            if f_low[code] > 16.35 | code = 0
              let walk = 1
              let code = lock_code
            end
          else
            if f_high[code] < 15.65 | code = 31
              let walk = 0
            end
          end
          if walk = 0
            let phase = 3
            let code = lock_code
            let point = 0
            let tune = sweep[0]
          else
            let code = code + walk
          end
        end
      else
        let f_sweep[point] = frequency
        let amplitude_sweep[point] = peak
        let current_sweep[point] = current
        let point = point + 1
        if point < 8
          let tune = sweep[point]
        else
          let phase = 4
        end
      end
    end
  end
end

* Overlap of the bands near 16 GHz
* Band c+1 lies below band c, so their overlap is f_high[c+1] - f_low[c].
let code = 0
while code < 31
  let next = code + 1
  if f_high[code] > 0 & f_low[next] > 0 & f_high[next] > 0 & f_low[code] > 0
    if f_high[code] >= 15.65 & f_low[next] <= 16.35
      let overlap = (f_high[next] - f_low[code])*1e3
      if overlap < overlap_min_mhz
        let overlap_min_mhz = overlap
      end
    end
  end
  let code = code + 1
end

* Kvco and lock voltage at the lock code
echo "Kvco against vtune at code $&lock_code"
echo "vtune_v kvco_mhz_v"
let point = 0
while point < 7
  let next = point + 1
  let kvco = (f_sweep[next] - f_sweep[point])/0.17*1e3
  let centre = (sweep[next] + sweep[point])/2
  echo "$&centre $&kvco"
  let lower = f_sweep[point]
  let upper = f_sweep[next]
  if lower <= 16.0 & upper > 16.0
    let lock_vtune_v = sweep[point] + 0.17*(16.0 - lower)/(upper - lower)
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

* Figures, printed only when every point oscillated
echo "transients: $&runs"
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
  echo "varactor_stress_v = $&varactor_stress_v"
  echo "hbt_vce_min_v = $&hbt_vce_min_v"
  echo "hbt_vce_max_v = $&hbt_vce_max_v"
else
  echo "failed points: $&failures, lock code $&lock_code"
end
.endc
.end

VCO Kvco bench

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

* Bank bits from the logic's buffers on vdd
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Xbuf_b0 b0 bit0_drive vdd 0 sg13g2_buf_2
vbit0 bit0_drive 0 0
Xbuf_b1 b1 bit1_drive vdd 0 sg13g2_buf_2
vbit1 bit1_drive 0 0
Xbuf_b2 b2 bit2_drive vdd 0 sg13g2_buf_2
vbit2 bit2_drive 0 0
Xbuf_b3 b3 bit3_drive vdd 0 sg13g2_buf_2
vbit3 bit3_drive 0 0
Xbuf_b4 b4 bit4_drive vdd 0 sg13g2_buf_2
vbit4 bit4_drive 0 0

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
* Every operating point here fails its plain Newton solve and goes on to gmin stepping, which starts
* from zero, so noopiter goes there at once and reaches the same solution.
.options noopiter

.control
set num_threads=1

* Keep only the vectors that the reads below take
save tank_p tank_n vsupply#branch

* Drive the bank bits at vdd, as the logic does
let logic_level = @vlogic[dc]

* Timing windows
* A sweep point reads 8 periods after a 0.3 ns settle. Its run stops 9.5 periods of the lowest
* frequency expected in the band after the settle, which leaves out the 0.1 ns or more past the
* last rise that a fixed 1.0 ns run simulated and never read. The search for the lock code only
* compares bands with 16.0 GHz, so it reads 4 periods after 0.2 ns in a 0.6 ns run. That takes
* about half the steps and reads up to 4.3 MHz high, which left the lock code the same at every
* corner and temperature.
let sweep_settle = 0.3n
let sweep_stop = 1.0n
let sweep_periods = 8
let search_settle = 0.2n
let search_stop = 0.6n
let search_periods = 4

* Results, made before the first tran so that they outlive each tran plot
* A frequency of 0 has not been simulated yet, since a point that does not oscillate ends the run.
let f_middle = vector(32)*0
let sweep = vector(8)*0.17 + 0.555
let f_sweep = vector(8)*0
let amplitude_sweep = vector(8)*0
let current_sweep = vector(8)*0
let runs = 0
let settle = 0
let stop = 0
let periods = 0
let last_rise = 0
let frequency = 0
let peak = 0
let current = 0
let lock_code = -1
let lock_vtune_v = 0
let kvco_min_mhz_v = 1e6
let kvco_max_mhz_v = 0
let band_step = 0.078
let last_code = -1
let last_frequency = 0

* Point sequence
* Stage 0 searches for the lock code at 1.15 V, stage 1 sweeps vtune in that band.
* The search keeps code low at or above 16.0 GHz and code high below it. Codes 0 and 31 are
* taken as such until the search reaches them, and then simulated once to check.
* The frequency falls as the code rises, so the search ends on the same two codes as a bisection.
* It steps by the distance to 16.0 GHz over the band step, first 78 MHz, the mean near 16 GHz, and
* then the slope of the last two points, which takes 2 or 3 runs at the corners in place of 5.
let stage = 0
let low = 0
let high = 31
let code = 15
let tune = 1.15
let point = 0

while stage < 2

  * Set the bank code and the tuning voltage
  let level = logic_level*(floor(code/1)%2)
  alter vbit0 dc = $&level
  let level = logic_level*(floor(code/2)%2)
  alter vbit1 dc = $&level
  let level = logic_level*(floor(code/4)%2)
  alter vbit2 dc = $&level
  let level = logic_level*(floor(code/8)%2)
  alter vbit3 dc = $&level
  let level = logic_level*(floor(code/16)%2)
  alter vbit4 dc = $&level
  alter vtune_source dc = $&tune

  * Time the differential tank voltage
  let settle = sweep_settle
  let stop = sweep_stop
  let periods = sweep_periods
  if stage = 0
    let settle = search_settle
    let stop = search_stop
    let periods = search_periods
  else

    * Stop the sweep point after the last rise it reads
    * The point at 0.555 V is taken as at most 3% below the band at 1.15 V, and each later point as at most 1%
    * below the point before it.
    let floor_frequency = 0.97e9*f_middle[lock_code]
    if point > 0
      let floor_frequency = 0.99e9*f_sweep[point - 1]
    end
    let stop = sweep_settle + (sweep_periods + 1.5)/floor_frequency
    if stop > sweep_stop
      let stop = sweep_stop
    end
  end
  let last_rise = periods + 1
  let attempt = 0
  while attempt < 2
    tran 0.1p $&stop 0 1.25p
    let runs = runs + 1
    let differential = v(tank_p) - v(tank_n)
    let span = 0
    meas tran span trig differential val=0 td=$&settle rise=1 targ differential val=0 td=$&settle rise=$&last_rise
    let attempt = 2

    * Run a sweep point again to 1.0 ns if its last rise came after the shortened stop
    if span <= 0 & stage = 1 & stop < sweep_stop
      destroy all
      let stop = sweep_stop
      let attempt = 1
    end
  end
  if span <= 0
    echo "error: no oscillation measured at code $&code, $&tune V, so the run stops here"
    quit 1
  end
  let frequency = periods/span/1e9
  meas tran amplitude max differential from=$&settle to=$&stop
  meas tran supply avg i(vsupply) from=$&settle to=$&stop
  let peak = amplitude
  let current = -supply*1e3
  destroy all
  echo "point $&runs: code $&code, $&tune V, $&frequency GHz"

  * Narrow the search
  if stage = 0
    let f_middle[code] = frequency
    if frequency >= 16.0
      let low = code
    else
      let high = code
    end
    if last_code >= 0
      let band_step = (last_frequency - frequency)/(code - last_code)
      if band_step < 0.02
        let band_step = 0.078
      end
    end
    let last_code = code
    let last_frequency = frequency
    if high - low > 1
      let code = code + floor((frequency - 16.0)/band_step + 0.5)
      if code < low + 1
        let code = low + 1
      end
      if code > high - 1
        let code = high - 1
      end
    else
      if f_middle[low] = 0
        let code = low
      else
        if f_middle[high] = 0
          let code = high
        else

          * End at once when 16.0 GHz lies outside the bank
          let edge_frequency = f_middle[low]
          if edge_frequency < 16.0
            echo "error: code $&low gives $&edge_frequency GHz at 1.15 V, no band holds 16.0 GHz there"
            quit 1
          end
          let edge_frequency = f_middle[high]
          if edge_frequency >= 16.0
            echo "error: code $&high gives $&edge_frequency GHz at 1.15 V, no band holds 16.0 GHz there"
            quit 1
          end

          * Take the nearer of the two codes
          let lock_code = high
          if f_middle[low] - 16.0 < 16.0 - f_middle[high]
            let lock_code = low
          end
          let stage = 1
          let code = lock_code
          let tune = sweep[0]
        end
      end
    end

  * Store the sweep point
  else
    let f_sweep[point] = frequency
    let amplitude_sweep[point] = peak
    let current_sweep[point] = current
    let point = point + 1
    if point < 8
      let tune = sweep[point]
    else
      let stage = 2
    end
  end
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

* Tank swing and core current at the sweep point nearest lock
let nearest = floor((lock_vtune_v - 0.555)/0.17 + 0.5)
if nearest < 0
  let nearest = 0
end
if nearest > 7
  let nearest = 7
end
let tank_peak_v = amplitude_sweep[nearest]
let core_current_ma = current_sweep[nearest]

* Figures
echo "transients: $&runs"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "lock_code = $&lock_code"
echo "tank_peak_v = $&tank_peak_v"
echo "core_current_ma = $&core_current_ma"
if lock_vtune_v > 0
  echo "lock_vtune_v = $&lock_vtune_v"
else
  echo "16.0 GHz lies outside 0.555 to 1.745 V at code $&lock_code, so no lock voltage is printed"
end
rusage totalcputime
.endc
.end

* Divider chain bench

.include ../circuits/cml_div2.sp
.include ../circuits/cml_div8.sp
.include ../circuits/buffer.sp
.include ../circuits/cml2cmos.sp
.param vcca=2.5 vdd=1.2
.param frequency=16e9 amplitude=0.5
.options num_threads=1 method=trap

* Supply each cell on its own
vdiv16 vcca_div16 0 {vcca}
vdiv8 vcca_div8 0 {vcca}
vdiv32 vcca_div32 0 {vcca}
vbuffer vcca_buffer 0 {vcca}
vbias vcca_bias 0 {vcca}
vlogic vdd 0 {vdd}

* Feed the bias pins
idiv16 vcca_bias idiv16 100u
idiv8 vcca_bias idiv8 100u
idiv32 vcca_bias idiv32 100u
ibuffer vcca_bias ibuffer 100u
ic2c vcca_bias ic2c 100u

* Drive as the tank does
vtank_p source_p 0 sin({vcca} {amplitude} {frequency} 0 0 0)
vtank_n source_n 0 sin({vcca} {amplitude} {frequency} 0 0 180)
rtank_p source_p tank_p 100
rtank_n source_n tank_n 100

* Load the tank with the output buffer
xbuffer tank_p tank_n buffer_p buffer_n ibuffer vcca_buffer 0 buffer
cbuffer_p buffer_p 0 100f
cbuffer_n buffer_n 0 100f

* Chain the dividers
* The zero-volt sources sense the current that the first divider draws from the tank.
vsense_p tank_p div16_in_p 0
vsense_n tank_n div16_in_n 0
xdiv16 div16_in_p div16_in_n div8_p div8_n idiv16 vcca_div16 0 cml_div2
xdiv8 div8_p div8_n div4_p div4_n idiv8 vcca_div8 0 cml_div2 scale=0.6
xdiv32 div4_p div4_n div32_p div32_n idiv32 vcca_div32 0 cml_div8

* Load with the converter
xc2c div32_p div32_n fb ic2c vcca_bias vdd 0 cml2cmos
cpfd fb 0 5f                 $ PFD input estimate

* Add wire estimates between blocks
cwire_tank_p tank_p 0 6f
cwire_tank_n tank_n 0 6f
cwire_div8_p div8_p 0 4f
cwire_div8_n div8_n 0 4f
cwire_div4_p div4_p 0 4f
cwire_div4_n div4_n 0 4f
cwire_div32_p div32_p 0 4f
cwire_div32_n div32_n 0 4f
cwire_fb fb 0 8f

.control
set noaskquit
set noinit

* List the sweep points in GHz, ascending
* The sweep starts at 14 GHz, below the oscillator's lowest band at every corner, since the loop never
* gives the chain less.
setplot const
compose points values 14 15 15.65 16 16.35 17 18 20 22 26
let passed = points*0
let nominal = 3

* Set the output periods to settle and to check
let settle_periods = 1
let check_periods = 2
let samples = 32*50

* Keep only the nets that the checks read
save v(tank_p) v(tank_n) vsense_p#branch v(div8_p) v(div8_n) v(div4_p) v(div4_n)
save v(xdiv32.half_p) v(xdiv32.half_n) v(xdiv32.quarter_p) v(xdiv32.quarter_n)
save v(div32_p) v(div32_n) v(vcca_div16) vdiv16#branch vdiv8#branch vdiv32#branch

let k = 0
while k < length(points)
  setplot const
  let fin = points[k]*1e9
  let tin = 1/fin
  let tstep = tin/50
  let tsettle = settle_periods*32*tin
  let tstop = (settle_periods + check_periods)*32*tin

  * Cap the step at 1/25 of the input period except at 16 GHz
  * Only the 16 GHz point gives the delays and the input load, which the coarser cap moved by 0.2 ps
  * and 0.05 fF. At the other points it left the swing and the period mismatch within 0.2 mV at tt.
  let tmax = tin/25
  if k eq nominal
    let tmax = tstep
  end
  alterparam frequency = $&fin
  reset
  tran $&tstep $&tstop 0 $&tmax
  set transient = $curplot

* Check the last periods for one rising edge each and a repeating waveform
  let output = v(div32_p) - v(div32_n)
  linearize output
  let last = length(output) - 1
  let first = last - check_periods*samples + 1
  let window = output[first,last]
  let before = output[first-1,last-1]
  let early = output[first,last-samples]
  let late = output[first+samples,last]
  let rises = pos(window)*(1 - pos(before))
  let edges = mean(rises)*length(rises)
  let swing = vecmax(window) - vecmin(window)
  let mismatch = vecmax(abs(late - early))
  let good = (edges eq check_periods)*(swing gt 0.3)*(mismatch lt 0.05*swing)
  let point_ghz = points[k]
  if good > 0
    echo "$&point_ghz GHz: divides by 32"
  else
    echo "$&point_ghz GHz: fails (rising edges $&edges, swing $&swing V, mismatch $&mismatch V)"
  end
  set point_passed = $&good
  setplot const
  let passed[k] = $point_passed

* Measure delay, input load, currents and levels at 16 GHz
  if (k eq nominal)*passed[k] > 0
    setplot $transient
    linearize v(tank_p) v(tank_n) vsense_p#branch v(div8_p) v(div8_n) v(div4_p) v(div4_n) v(xdiv32.half_p) v(xdiv32.half_n) v(xdiv32.quarter_p) v(xdiv32.quarter_n) v(div32_p) v(div32_n) v(vcca_div16) vdiv16#branch vdiv8#branch vdiv32#branch
    let count = length(time)
    let index = vector(count - 1)
    let start = count - check_periods*samples
    let stop = count - 1

* Trace one output edge back through the chain
* Every stage toggles on a falling edge of its input. The trigger is taken as the last falling
* edge within one input period before the output edge, which holds while no stage is slower than that.
    let output = v(div32_p) - v(div32_n)
    let quarter = v(xdiv32.quarter_p) - v(xdiv32.quarter_n)
    let half = v(xdiv32.half_p) - v(xdiv32.half_n)
    let div4 = v(div4_p) - v(div4_n)
    let div8 = v(div8_p) - v(div8_n)
    let input = v(tank_p) - v(tank_n)
    let rising = pos(output[1,count-1])*(1 - pos(output[0,count-2]))
    let candidate = rising*(index ge start)
    let j = vecmin(candidate*index + (1 - candidate)*count)
    let edge = time[j] + tstep*output[j]/(output[j] - output[j+1])
    let out_edge = edge
    let found = j lt count - 1
    compose spans values 16 8 4 2 1
    let edges = spans*0
    let level = 0
    foreach signal quarter half div4 div8 input
      let x = $signal
      let falling = pos(x[0,count-2])*(1 - pos(x[1,count-1]))
      let from = ceil((edge - spans[level]*tin)/tstep)
      let candidate = falling*(index ge from)
      let j = vecmin(candidate*index + (1 - candidate)*count)
      let found = found*(j lt count - 1)
      let edge = time[j] + tstep*x[j]/(x[j] - x[j+1])
      let edges[level] = edge
      let level = level + 1
    end
    let div4_edge = edges[2]
    let div8_edge = edges[3]
    let input_edge = edges[4]
    let delay_ps = (out_edge - input_edge)*1e12
    let div16_delay_ps = (div8_edge - input_edge)*1e12
    let div8_delay_ps = (div4_edge - div8_edge)*1e12
    let div32_delay_ps = (out_edge - div4_edge)*1e12

* Average the supply currents
    let supply_v = mean(v(vcca_div16))
    let current16 = -mean(vdiv16#branch[start,stop])
    let current8 = -mean(vdiv8#branch[start,stop])
    let current32 = -mean(vdiv32#branch[start,stop])
    let supply_ma = (current16 + current8 + current32)*1e3
    let div16_power_mw = current16*supply_v*1e3
    let div8_power_mw = current8*supply_v*1e3
    let div32_power_mw = current32*supply_v*1e3

* Read the output levels
    let out_full = v(div32_p)
    let out_window = out_full[start,stop]
    let out_dc_v = mean(out_window)
    let out_swing_mv = (vecmax(out_window) - vecmin(out_window))*1e3

* Project the input current on the slope of the tank voltage
    let slope = deriv(v(tank_p))
    let slope_window = slope[start,stop]
    let current_window = vsense_p#branch[start,stop]
    let cin_ff = mean(current_window*slope_window)/mean(slope_window*slope_window)*1e15

    if found > 0
      echo "delay_ps = $&delay_ps"
      echo "div16_delay_ps = $&div16_delay_ps"
      echo "div8_delay_ps = $&div8_delay_ps"
      echo "div32_delay_ps = $&div32_delay_ps"
    else
      echo "no edge to trace at 16 GHz, so no delay is printed"
    end
    echo "supply_ma = $&supply_ma"
    echo "div16_power_mw = $&div16_power_mw"
    echo "div8_power_mw = $&div8_power_mw"
    echo "div32_power_mw = $&div32_power_mw"
    echo "out_dc_v = $&out_dc_v"
    echo "out_swing_mv = $&out_swing_mv"
    echo "cin_ff = $&cin_ff"
  end

  setplot const
  destroy all
  let k = k + 1
end

* Find the range around 16 GHz that divides without a gap
* A point that fails outside this range is reported above but does not set the figures.
setplot const
if passed[nominal] > 0
  let top = nominal
  while top < length(points) - 1
    if passed[top + 1] eq 0
      break
    end
    let top = top + 1
  end
  let bottom = nominal
  while bottom > 0
    if passed[bottom - 1] eq 0
      break
    end
    let bottom = bottom - 1
  end
  let fmax_ghz = points[top]
  let fmin_ghz = points[bottom]
  echo "fmax_ghz = $&fmax_ghz"
  echo "fmin_ghz = $&fmin_ghz"
else
  echo "16 GHz does not divide by 32, so no range is printed"
end

* Report the run time
rusage totalcputime
.endc

.end

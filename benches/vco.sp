VCO tuning range bench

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
save tank_p tank_n b0 b1 b2 b3 b4 xcore.tail xcore.tune_local xcore.tune_shifted xcore.bank_rail
save xcore.gate_1p xcore.gate_1n xcore.gate_2p xcore.gate_2n xcore.gate_3p xcore.gate_3n
save xcore.gate_4p xcore.gate_4n xcore.gate_5p xcore.gate_5n xcore.gate_6p xcore.gate_6n
save xcore.gate_7p xcore.gate_7n xcore.gate_8p xcore.gate_8n xcore.gate_9p xcore.gate_9n
save xcore.gate_10p xcore.gate_10n xcore.gate_11p xcore.gate_11n xcore.gate_12p xcore.gate_12n
save xcore.bank_bar_0 xcore.bank_bar_1 xcore.bank_bar_2 xcore.bank_bar_3 xcore.bank_bar_4
save xcore.bank_gate_0 xcore.bank_gate_1 xcore.bank_gate_2 xcore.bank_gate_3 xcore.bank_gate_4
save xcore.node_0p xcore.node_0n xcore.node_1p xcore.node_1n xcore.node_2p xcore.node_2n
save xcore.node_3p xcore.node_3n xcore.node_4p xcore.node_4n

* Drive the bank bits at vdd, as the logic does
let logic_level = @vlogic[dc]

* Timing windows
* Every point reads 3 periods from the first rise after 0.12 ns, which is the third rise for any band
* from 12.6 to 20 GHz. The first point, the lowest band, stops 4 periods of 12.5 GHz after 0.12 ns.
* Every later point lies above it, so it stops 4 periods of that band's frequency less 2% after 0.12 ns.
* It stops sooner, 5.8 periods after the start, when the lower of the last two points' frequencies less
* 2% gives that. The sixth rise, the last one read, comes 5.5 periods after the start, so this holds
* down to a point 7% below the last two. A point whose last rise falls after its stop runs again to the
* first point's stop.
let settle = 0.12n
let periods = 3
let first_stop = 0.44n

* Results, made before the first tran so that they outlive each tran plot
* A band edge of 0 has not been simulated yet, since a point that does not oscillate ends the run.
let f_low = vector(32)*0
let f_high = vector(32)*0
let runs = 0
let frequency = 0
let before_last = 0
let recent = 0
let stop = 0
let last_rise = 0
let fmin_ghz = 0
let fmax_ghz = 0
let overlap_min_mhz = 1e6
let varactor_stress_v = 0
let hbt_vce_min_v = 10
let hbt_vce_max_v = 0
let bank_switch_stress_v = 0
let bank_reads = vector(9)*0

* Point sequence
* Stage 0 takes the range extremes. Stage 1 walks from the band estimated to hold 16 GHz towards
* code 0 and stage 2 from it towards code 31, each until a band lies wholly outside 15.65 to 16.35 GHz.
let stage = 0
let code = 31
let tune = 0.3
let start = 0

while stage < 3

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
  let stop = first_stop
  if f_low[31] > 0
    let stop = settle + (periods + 1)/(0.98e9*f_low[31])
    let recent = frequency
    if before_last > 0 & before_last < recent
      let recent = before_last
    end
    if 5.8/(0.98e9*recent) < stop
      let stop = 5.8/(0.98e9*recent)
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

    * Run the point again to the first point's stop if its last rise came after the shortened stop
    if span <= 0 & stop < first_stop
      echo "code $&code, $&tune V runs again to the first point's stop"
      destroy all
      let stop = first_stop
      let attempt = 1
    end
  end
  if span <= 0
    echo "error: no oscillation measured at code $&code, $&tune V, so the run stops here"
    quit 1
  end
  let before_last = frequency
  let frequency = periods/span/1e9

  * Track varactor, bank switch and HBT stress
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
  * Read every thin-oxide gate of the bank
  * Each bit pin drives an inverter on the bank rail (bank_bar), which drives the switch and pull gates
  * (bank_gate). A gate is read against ground and the other terminals of its devices, and the PMOS
  * bodies sit on the rail.
  foreach bit 0 1 2 3 4
    let reads = vector(9)*0 - 1
    let reads[0] = vecmax(abs(v(b$bit)))
    let reads[1] = vecmax(abs(v(b$bit) - v(xcore.bank_bar_$bit)))
    let reads[2] = vecmax(abs(v(b$bit) - v(xcore.bank_rail)))
    let reads[3] = vecmax(abs(v(xcore.bank_bar_$bit)))
    let reads[4] = vecmax(abs(v(xcore.bank_bar_$bit) - v(xcore.bank_gate_$bit)))
    let reads[5] = vecmax(abs(v(xcore.bank_bar_$bit) - v(xcore.bank_rail)))
    let reads[6] = vecmax(abs(v(xcore.bank_gate_$bit)))
    let index = 7
    foreach side p n
      let reads[index] = vecmax(abs(v(xcore.bank_gate_$bit) - v(xcore.node_$bit$side)))
      let index = index + 1
    end
    if vecmin(reads) < 0
      echo "error: a bank gate voltage was not read at bit $bit"
      quit 1
    end
    if vecmax(reads) > bank_switch_stress_v
      let bank_switch_stress_v = vecmax(reads)
    end
    let index = 0
    while index < 9
      if reads[index] > bank_reads[index]
        let bank_reads[index] = reads[index]
      end
      let index = index + 1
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

  * Store the band edge
  if tune < 1
    let f_low[code] = frequency
  else
    let f_high[code] = frequency
  end
  echo "point $&runs: code $&code, $&tune V, $&frequency GHz"

  * Take the range extremes, then pick the start band
  * The bands are taken as evenly spaced between the two extremes, which lands within a few codes.
  if stage = 0
    if code = 31
      let code = 0
      let tune = 2.0
    else
      let fmin_ghz = f_low[31]
      let fmax_ghz = f_high[0]
      if fmin_ghz > 16.35 | fmax_ghz < 15.65
        echo "fmin_ghz = $&fmin_ghz"
        echo "fmax_ghz = $&fmax_ghz"
        echo "error: no band reaches 15.65 to 16.35 GHz, so there is no overlap to measure"
        quit 1
      end
      let start = floor(31*(fmax_ghz - 16.0)/(fmax_ghz - fmin_ghz) + 0.5)
      let stage = 1
      let code = start
      let tune = 0
    end
  else
    let tune = 0
  end

  * Choose the next point, skipping edges already known
  while stage > 0 & stage < 3 & tune = 0
    if stage = 1
      if f_low[code] = 0
        let tune = 0.3
      else
        if f_low[code] > 16.35 | code = 0
          let stage = 2
          let code = start + 1
        else
          if f_high[code] = 0
            let tune = 2.0
          else
            let code = code - 1
          end
        end
      end
    else
      if code > 31
        let stage = 3
      else
        if f_high[code] = 0
          let tune = 2.0
        else
          if f_high[code] < 15.65
            let stage = 3
          else
            if f_low[code] = 0
              let tune = 0.3
            else
              let code = code + 1
            end
          end
        end
      end
    end
  end
end

* List the bands with both edges
let code = 0
while code < 32
  if f_low[code] > 0 & f_high[code] > 0
    let bottom = f_low[code]
    let top = f_high[code]
    echo "code $&code: $&bottom to $&top GHz"
  end
  let code = code + 1
end

* Overlap of the bands near 16 GHz
* Band c+1 lies below band c, so their overlap is f_high[c+1] - f_low[c]. The walk leaves out the
* far edge of its last band on each side, so a band's reach is judged from whichever edge is known.
let code = 0
while code < 31
  let next = code + 1
  let upper_reaches = (f_high[code] ge 15.65) | (f_low[code] ge 15.65)
  let lower_reaches = (f_low[next] gt 0 & f_low[next] le 16.35) | (f_high[next] gt 0 & f_high[next] le 16.35)
  if f_low[code] > 0 & f_high[next] > 0 & upper_reaches & lower_reaches
    let overlap = (f_high[next] - f_low[code])*1e3
    if overlap < overlap_min_mhz
      let overlap_min_mhz = overlap
    end
  end
  let code = code + 1
end
if overlap_min_mhz > 1e5
  echo "error: no adjacent bands with both edges inside the walk"
  quit 1
end

* Figures
echo "transients: $&runs"
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_min_mhz = $&overlap_min_mhz"
echo "varactor_stress_v = $&varactor_stress_v"
echo "hbt_vce_min_v = $&hbt_vce_min_v"
echo "hbt_vce_max_v = $&hbt_vce_max_v"
echo "bank_switch_stress_v = $&bank_switch_stress_v"

* Bank gate voltages by device
let read = bank_reads[0]
echo "first inverter, pin to ground: $&read V"
let read = bank_reads[1]
echo "first inverter, pin to output: $&read V"
let read = bank_reads[2]
echo "first inverter, pin to rail: $&read V"
let read = bank_reads[3]
echo "second inverter, input to ground: $&read V"
let read = bank_reads[4]
echo "second inverter, input to output: $&read V"
let read = bank_reads[5]
echo "second inverter, input to rail: $&read V"
let read = bank_reads[6]
echo "switch and pulls, gate to ground: $&read V"
let read = bank_reads[7]
if bank_reads[8] > read
  let read = bank_reads[8]
end
echo "switch and pulls, gate to node: $&read V"
rusage totalcputime
.endc
.end

pll16g oscillator points for the loop model

* run setup from benches/model.sh
.include header.spice
.include cells.spice
.include stdcells.spice
.include temperature.spice
.param tune=1.15 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* supplies
vsupply vcca 0 {vcca}
vlogic vdd 0 {vdd}

* bias from the bias cell, with the outputs that no block here takes held at a receiver's level
renable vdd pd_n 1k
xbias pd_n ivco idiv16 ihold ihold ibuf ihold ihold ihold vref_lo vref_hi vpreset vcca 0 bias
vhold ihold 0 1.0
cwire_ivco ivco 0 20f
cwire_idiv16 idiv16 0 20f
cwire_ibuf ibuf 0 20f

* held tuning voltage through the filter's output resistance
vtune_source tune_drive 0 {tune}
rtune tune_drive vtune 4k

* bank code from the logic's buffers
Xbuf_b0 b0 b0_source vdd 0 sg13g2_buf_2
vbit0 b0_source 0 {vdd*bit0}
Xbuf_b1 b1 b1_source vdd 0 sg13g2_buf_2
vbit1 b1_source 0 {vdd*bit1}
Xbuf_b2 b2 b2_source vdd 0 sg13g2_buf_2
vbit2 b2_source 0 {vdd*bit2}
Xbuf_b3 b3 b3_source vdd 0 sg13g2_buf_2
vbit3 b3_source 0 {vdd*bit3}
Xbuf_b4 b4 b4_source vdd 0 sg13g2_buf_2
vbit4 b4_source 0 {vdd*bit4}

* oscillator
xcoil tank_p tank_n vcca coil
xcore tank_p tank_n vtune b0 b1 b2 b3 b4 ivco vcca 0 vco_core
cwire_tank_p tank_p 0 6f
cwire_tank_n tank_n 0 6f

* tank loads: the 16 GHz divider into the next one's input estimate, and the buffer into 100 fF a side
xdivider tank_p tank_n div8_p div8_n idiv16 vcca 0 cml_div2
cdiv8_p div8_p 0 10f
cdiv8_n div8_n 0 10f
xbuffer tank_p tank_n out_p out_n ibuf vcca 0 buffer
cout_p out_p 0 100f
cout_n out_n 0 100f

* start-up kick near the steady peak current
.ic v(tank_p)={vcca+0.04} v(tank_n)={vcca-0.04}

.options method=trap rshunt=1e10
* KLU took 161 s in place of 179 at typical and 27 C, every point within 0.1 MHz and every foot level the same.
.options klu
* The operating point at code 0 and 0.64 V at typical and -40 C needed more than the default 100 iterations
* once the bank gates hung on their rail.
.options itl1=400
* Every operating point of this deck failed its plain Newton solve and went on to gmin stepping, so
* noopiter starts there. At slow and -40 C the run took 64 s in place of 87, with every foot and point the same.
.options noopiter

.control
set num_threads=1

* Keep only the vectors that the measures read, which took 165 s in place of 175 at typical and 27 C
save v(tank_p) v(tank_n) v(xcore.ladder_foot) v(vdd)

* Point list
* Code 0 over the tuning range, code 16 and code 31 at four of its voltages each, code 15 and bits 0 to 3
* at 1.15 V, then codes that check the derivation. Code 15 goes ahead of the single bits, so that it
* bounds their frequency from below.
compose grid_tune values 0.3 0.47 0.64 0.81 0.98 1.15 1.32 1.49 1.66 1.83 2.0
compose extra_code values 16 16 16 16 15 1 2 4 8 31 31 31 31 21 10 7 30
compose extra_tune values 0.3 0.64 1.15 2.0 1.15 1.15 1.15 1.15 1.15 0.3 1.15 1.66 2.0 0.64 1.66 1.83 1.83
let grid_count = length(grid_tune)
let total = grid_count + length(extra_code)
let codes = vector(total)*0
let tunes = vector(total)*0
let frequencies = vector(total)*0
let frequency = 0
let bound = 0
let stop = 0
let index = 0
while index < total
  if index < grid_count
    let tunes[index] = grid_tune[index]
  else
    let codes[index] = extra_code[index - grid_count]
    let tunes[index] = extra_tune[index - grid_count]
  end
  let index = index + 1
end

* Supply of the bank bits
op
let level = v(vdd)
set supply_text = "$&level"
destroy all
setplot const
let supply = $supply_text

* Ladder foot against code
* The bank's bias resistors hang from the varactor ladder's foot, so each code moves every varactor's
* bias. The derivation takes the foot's operating point at each code. The bits and vtune are set on
* their sources with alter, because alterparam needs a reset, which reloads the kit for each point.
alter @vtune_source[dc] = 1.15
let code = 0
while code < 32
  setplot const
  let level = supply*(floor(code/1)%2)
  alter @vbit0[dc] = $&level
  let level = supply*(floor(code/2)%2)
  alter @vbit1[dc] = $&level
  let level = supply*(floor(code/4)%2)
  alter @vbit2[dc] = $&level
  let level = supply*(floor(code/8)%2)
  alter @vbit3[dc] = $&level
  let level = supply*(floor(code/16)%2)
  alter @vbit4[dc] = $&level
  op
  let foot = v(xcore.ladder_foot)
  echo "vco_foot $&code $&foot"
  destroy all
  let code = code + 1
end

* Time four periods after the start-up
* The varactor gates settle within the first 0.3 ns. Periods 4 to 8, read by 0.56 ns, gave every point
* at typical and 27 C within 2.8 MHz of periods 4 to 12.
* A point is never slower than one already measured with every bit of its code set and at or below its
* tuning voltage. Its run stops 8 periods of that frequency less 2% after the start, half a period past
* the eighth rise, in place of 0.56 ns. A point with no such bound, or whose eighth rise falls later,
* runs to 0.56 ns, so every point reads the same rises as a 0.56 ns run.
let point = 0
while point < total
  setplot const
  let code = codes[point]
  let tune = tunes[point]
  alter @vtune_source[dc] = $&tune
  let level = supply*(floor(code/1)%2)
  alter @vbit0[dc] = $&level
  let level = supply*(floor(code/2)%2)
  alter @vbit1[dc] = $&level
  let level = supply*(floor(code/4)%2)
  alter @vbit2[dc] = $&level
  let level = supply*(floor(code/8)%2)
  alter @vbit3[dc] = $&level
  let level = supply*(floor(code/16)%2)
  alter @vbit4[dc] = $&level

  * Bound the frequency from the points before
  let bound = 0
  let index = 0
  while index < point
    let covers = 1
    let bit = 1
    while bit < 32
      if floor(code/bit)%2 = 1 & floor(codes[index]/bit)%2 = 0
        let covers = 0
      end
      let bit = bit*2
    end
    if covers = 1 & tunes[index] <= tune & frequencies[index] > bound
      let bound = frequencies[index]
    end
    let index = index + 1
  end
  let stop = 0.56e-9
  if bound > 0
    let stop = 8/(0.98*bound)
  end
  if stop > 0.56e-9
    let stop = 0.56e-9
  end

  * Run the point, and again to 0.56 ns if its eighth rise is missing
  let frequency = 0
  let attempt = 0
  while attempt < 2
    tran 1.25p $&stop 0 1.25p
    let differential = v(tank_p) - v(tank_n)
    let first_rise = -1
    let last_rise = -1
    meas tran first_rise when differential=0 rise=4
    meas tran last_rise when differential=0 rise=8
    let attempt = 2
    if first_rise > 0 & last_rise > first_rise
      let frequency = 4/(last_rise - first_rise)
    else
      if stop < 0.56e-9
        echo "point at code $&code, $&tune V runs again to 0.56 ns"
        destroy all
        setplot const
        let stop = 0.56e-9
        let attempt = 1
      end
    end
  end
  if frequency > 0
    echo "vco_point $&code $&tune $&frequency"
  else
    echo "vco_failed $&code $&tune"
  end
  destroy all
  setplot const
  let frequencies[point] = frequency
  let point = point + 1
end
rusage totalcputime
.endc
.end

pll16g pump currents for the loop model

* run setup from benches/model.sh: the preset level
.include header.spice
.include cells.spice
.include pump_params.spice
.param out_level=1.15 up_low=0 up_high=0 up_delay=0 up_width=1n down_low=0 down_high=0 down_delay=0 down_width=1n

* supplies
vsupply_vcca vcca 0 {vcca}
vsupply_vdd vdd 0 {vdd}

* bias cell, with the outputs that no block here takes held at a receiver's level
renable vdd pd_n 1k
xbias pd_n ihold ihold ihold ihold ihold ihold icp ihold vref_lo vref_hi vpreset vcca 0 bias
* The 100 ohm keeps the solver off a pure voltage source at the cascode drains.
rhold_bias ihold ihold_source 100
vhold_bias ihold_source 0 1.0
cwire_icp icp 0 20f
cwire_vpreset vpreset 0 10f

* detector outputs with its edges, through its output resistance
* A pulse whose low and high levels are equal holds a static level.
vup up_source 0 pulse({up_low} {up_high} {1n+up_delay} 30p 30p {up_width} 2n)
vup_n up_n_source 0 pulse({vdd-up_low} {vdd-up_high} {1n+up_delay} 30p 30p {up_width} 2n)
vdn dn_source 0 pulse({down_low} {down_high} {1n+down_delay} 30p 30p {down_width} 2n)
vdn_n dn_n_source 0 pulse({vdd-down_low} {vdd-down_high} {1n+down_delay} 30p 30p {down_width} 2n)
rup up_source up 100
rup_n up_n_source up_n 100
rdn dn_source dn 100
rdn_n dn_n_source dn_n 100
cwire_up up 0 3f
cwire_up_n up_n 0 3f
cwire_dn dn 0 3f
cwire_dn_n dn_n 0 3f

* control bits through 1 kOhm: pump on, no force, no preset, trim from its own sources
renable_pump vdd cp_en 1k
rforce_down force_down 0 1k
rvt_preset vt_preset 0 1k
rtrim0 trim0 trim0_level 1k
rtrim1 trim1 trim1_level 1k
vtrim0 trim0_level 0 0
vtrim1 trim1_level 0 0

* pump into a held output
* The 10 ohm keeps the solver off a pure voltage source at the switch drains, and moves out by 3 mV at most.
xpump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset out vcca vdd 0 pump
cwire_out out 0 10f
rout out held 10
vout held 0 {out_level}

.options method=trap rshunt=1e12

.control
set num_threads=1

* Static currents against vtune, up alone and then both on
* Idn is read as Iup less the net current with both sources on, as the pump bench does. Each set is one
* DC sweep of the held output, which starts every point from the one before, in place of 18 operating
* points that each reload the circuit. After each sweep the trim bits are swept through codes 0 to 3
* with the output at vpreset, trim1 outer and trim0 inner, so the points come in the order of the codes.
alterparam up_low = $&supply
alterparam up_high = $&supply
reset
dc vout 0.3 2.0 0.1
let up_current = i(vout)
let up_levels = v(held)
set up_run = $curplot
alter @vout[dc] = $&preset
dc vtrim0 0 $&supply $&supply vtrim1 0 $&supply $&supply
let up_trim = i(vout)
set up_trim_run = $curplot
alterparam down_low = $&supply
alterparam down_high = $&supply
reset
dc vout 0.3 2.0 0.1
let both_current = i(vout)
let both_levels = v(held)
set both_run = $curplot
alter @vout[dc] = $&preset
dc vtrim0 0 $&supply $&supply vtrim1 0 $&supply $&supply
let both_trim = i(vout)
set both_trim_run = $curplot

* Points, printed only when both sweeps hold all 18 at the same levels
setplot const
let up_current = {$up_run}.up_current
let up_levels = {$up_run}.up_levels
let both_current = {$both_run}.both_current
let both_levels = {$both_run}.both_levels
let count = length(up_current)
if count = 18 & length(both_current) = 18 & vecmax(abs(up_levels - both_levels)) < 1e-9
  let k = 0
  while k < count
    let vt = up_levels[k]
    let iup = up_current[k]
    let idn = up_current[k] - both_current[k]
    echo "pump_current $&vt $&iup $&idn"
    let k = k + 1
  end
else
  echo "pump: the sweeps gave $&count points, not 18 at matching levels"
end

* Trim codes at vpreset, each with the down current read as the up current less the net
setplot const
let up_trim = {$up_trim_run}.up_trim
let both_trim = {$both_trim_run}.both_trim
let code = 0
if length(up_trim) ne 4 | length(both_trim) ne 4
  echo "pump: the trim sweeps did not give 4 points each"
  let code = 4
end
while code < 4
  let iup = up_trim[code]
  let idn = up_trim[code] - both_trim[code]
  echo "pump_trim_current $&code $&iup $&idn"
  let code = code + 1
end
.endc
.end

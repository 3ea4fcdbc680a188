pll16g pump currents and charge against duty for the loop model

* run setup from benches/model.sh: the held output level and the detector's overlap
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
vout held 0 {out_level}

.options method=trap rshunt=1e12

.control
set num_threads=1

* Static currents against vtune
* Idn is read as Iup less the net current with both sources on, as the pump bench does.
alterparam up_low = $&supply
alterparam up_high = $&supply
reset
let vt = 0.3
if current_runs = 0
  let vt = 2.1
end
while vt < 2.05
  alterparam out_level = $&vt
  alterparam down_low = 0
  alterparam down_high = 0
  reset
  op
  let current = i(vout)
  set up_text = "$&current"
  destroy all
  alterparam down_low = $&supply
  alterparam down_high = $&supply
  reset
  op
  let current = i(vout)
  set both_text = "$&current"
  destroy all
  setplot const
  let iup = $up_text
  let idn = $up_text - $both_text
  echo "pump_current $&vt $&iup $&idn"
  let vt = vt + 0.1
end

* Net charge per cycle against duty
* Cases 0 to 2 are up and 3 to 5 down, and the bench gives each run its first case and count.
* Up at duty d is high for d times 2 ns plus the overlap, and down for the overlap at its end, as the
* detector drives them; down at duty d is the mirror. Each run is read over its last five cycles and
* over five cycles 40 ns earlier, which shows whether the switch drive has settled.
compose duties values 0.1 0.5 0.9
let settle_stop = pump_stop
let case = first_case
while case < first_case + case_count
  setplot const
  let duty = duties[case % 3]
  let long_width = duty*2n + overlap
  let short_delay = duty*2n
  alterparam up_delay = 0
  alterparam down_delay = 0
  if case < 3
    alterparam up_low = 0
    alterparam up_high = $&supply
    alterparam up_width = $&long_width
    alterparam down_low = 0
    alterparam down_high = $&supply
    alterparam down_delay = $&short_delay
    alterparam down_width = $&overlap
    set direction = up
  else
    alterparam down_low = 0
    alterparam down_high = $&supply
    alterparam down_delay = 0
    alterparam down_width = $&long_width
    alterparam up_low = 0
    alterparam up_high = $&supply
    alterparam up_delay = $&short_delay
    alterparam up_width = $&overlap
    set direction = down
  end
  alterparam out_level = $&hold_level
  reset
  tran 5p $&settle_stop 0 20p
  let late_start = settle_stop - 10n
  let early_start = settle_stop - 50n
  let early_stop = settle_stop - 40n
  let late = 0
  let early = 0
  meas tran late integ i(vout) from=$&late_start to=$&settle_stop
  meas tran early integ i(vout) from=$&early_start to=$&early_stop
  let charge = late/5
  let drift = (late - early)/5
  echo "pump_duty $direction $&duty $&charge $&drift"
  destroy all
  let case = case + 1
end
.endc
.end

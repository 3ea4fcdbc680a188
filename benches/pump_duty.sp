Charge pump duty testbench

.options num_threads=1 method=trap
* Start each operating point with gmin steps of 100
* A plain Newton start fails here after 100 iterations. Larger gmin steps cut the work of every operating point
* and land on the same solution.
.options noopiter gminfactor=100
.param duty=0.1
.param sink_up=0
.param sink_down=0
.param hold=1.15
.param up_static=0
.param down_static=0

* Supplies
vsupply_vdd vdd 0 {vdd}
vsupply_vcca vcca 0 {vcca}

* Bias block outputs
* Each pump has its own 100 uA reference, as each would from the bias block.
ibias_up_duty vcca icp_up_duty 100u
ibias_down_duty vcca icp_down_duty 100u
ibias_static vcca icp_static 100u
vpreset_source preset_drive 0 1.15
rpreset preset_drive vpreset 10k

* Control bits through 1 kohm
vcontrol_on control_on 0 {vdd}
rcp_en control_on cp_en 1k
rforce_down force_down 0 1k
rvt_preset vt_preset 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k

* Copy the detector output stage
* Drive and output inverters of the same size as in the pfd, with its weak ties, so the duty pumps see its edges.
.subckt detector_copy a a_n y y_n vdd gnd
XPa drive a vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNa drive a gnd gnd sg13_lv_nmos w=2.4u l=0.13u
XPy y drive vdd vdd sg13_lv_pmos w=3u l=0.13u
XNy y drive gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPb drive_n a_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u
XNb drive_n a_n gnd gnd sg13_lv_nmos w=2.4u l=0.13u
XPyn y_n drive_n vdd vdd sg13_lv_pmos w=3u l=0.13u
XNyn y_n drive_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XPt y_n y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNt y_n y gnd gnd sg13_lv_nmos w=0.15u l=0.13u
XPtn y y_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNtn y y_n gnd gnd sg13_lv_nmos w=0.15u l=0.13u
.ends detector_copy

* Copy the pump load
* The bench current takes the mean pump current expected from the static current, so vtune stays near 1.15 V.
* The first cycles, while the pump settles, leave it up to 0.2 V off at 90% duty.
.subckt pump_load in gnd params: drain=0
xfilter in tune gnd loop_filter
cwire_in in gnd 10f
cwire_tune tune gnd 15f
rvco tune vco 900
cvco vco gnd 0.3p
cwindow tune gnd 5f
idrain in gnd pwl(0 0 1n 0 1.05n {drain})
.ends pump_load

* Pump at a fixed up duty
vduty_up duty_up_a 0 pulse(0 {vdd} 1n 30p 30p {duty*2n-30p} 2n)
vduty_up_n duty_up_a_n 0 pulse({vdd} 0 1n 30p 30p {duty*2n-30p} 2n)
xdrive_up duty_up_a duty_up_a_n up_duty up_n_duty vdd 0 detector_copy
vdn_idle dn_idle 0 0
vdn_n_idle dn_n_idle 0 {vdd}
xpump_up_duty up_duty up_n_duty dn_idle dn_n_idle cp_en force_down vt_preset trim0 trim1
+ icp_up_duty vpreset up_duty_out vcca vdd 0 pump
vsense_up_duty up_duty_out up_duty_load 0
xload_up_duty up_duty_load 0 pump_load drain={sink_up}

* Pump at a fixed down duty
vduty_down duty_down_a 0 pulse(0 {vdd} 1n 30p 30p {duty*2n-30p} 2n)
vduty_down_n duty_down_a_n 0 pulse({vdd} 0 1n 30p 30p {duty*2n-30p} 2n)
xdrive_down duty_down_a duty_down_a_n dn_duty dn_n_duty vdd 0 detector_copy
vup_idle up_idle 0 0
vup_n_idle up_n_idle 0 {vdd}
xpump_down_duty up_idle up_n_idle dn_duty dn_n_duty cp_en force_down vt_preset trim0 trim1
+ icp_down_duty vpreset down_duty_out vcca vdd 0 pump
vsense_down_duty down_duty_out down_duty_load 0
xload_down_duty down_duty_load 0 pump_load drain={-sink_down}

* Pump with static inputs
* Its gate levels are set at DC, so the operating point is its settled state.
vup_static up_static 0 {up_static}
vup_n_static up_n_static 0 {vdd-up_static}
vdn_static dn_static 0 {down_static}
vdn_n_static dn_n_static 0 {vdd-down_static}
xpump_static up_static up_n_static dn_static dn_n_static cp_en force_down vt_preset trim0 trim1
+ icp_static vpreset static_out vcca vdd 0 pump
vhold static_out 0 {hold}

* Start the loads at 1.15 V
.ic v(up_duty_load)=1.15 v(xload_up_duty.tune)=1.15 v(xload_up_duty.xfilter.zero)=1.15 v(xload_up_duty.vco)=1.15
.ic v(down_duty_load)=1.15 v(xload_down_duty.tune)=1.15 v(xload_down_duty.xfilter.zero)=1.15 v(xload_down_duty.vco)=1.15

.control
set num_threads=1
let supply = @vsupply_vdd[dc]
let runs = 0

* Keep results in vectors made here
* Vectors made after an analysis belong to its plot, which is destroyed before the next one.
let tunes = vector(4)
let tunes[0] = 1.15
let tunes[1] = 0.555
let tunes[2] = 1.745
let tunes[3] = 2.0
let up_currents = 0*vector(4)
let down_currents = 0*vector(4)
let duties = vector(3)
let duties[0] = 0.1
let duties[1] = 0.5
let duties[2] = 0.9
let up_ratios = 0*vector(3)
let down_ratios = 0*vector(3)
let result = 0*vector(2)

* Read the static currents at each tuning voltage
* Each reading is the starting point of a 2 ps transient, because a plain operating point has no .ic and the loads float.
* Idn is Iup less the net current with both sources on, which leaves the idle buffer unloaded.
let point = 0
while point lt 4
  let tune = tunes[point]
  alter vhold dc = $&tune
  alter vup_static dc = $&supply
  alter vup_n_static dc = 0
  alter vdn_static dc = 0
  alter vdn_n_static dc = $&supply
  tran 1p 2p
  let held = i(vhold)
  let result[0] = held[0]
  destroy
  alter vdn_static dc = $&supply
  alter vdn_n_static dc = 0
  tran 1p 2p
  let held = i(vhold)
  let result[1] = held[0]
  destroy
  let up_currents[point] = result[0]
  let down_currents[point] = result[0] - result[1]
  if (up_currents[point] lt 100u) | (up_currents[point] gt 600u) | (down_currents[point] lt 100u) | (down_currents[point] gt 600u)
    echo "error: static pump currents out of range at $&tune V"
    quit 1
  end
  let point = point + 1
end
let iup_ua = 1e6*up_currents[0]
let idn_ua = 1e6*down_currents[0]
rusage totalcputime
echo "pump_duty: static currents at 1.15 V, up $&iup_ua uA, down $&idn_ua uA"

* Run the pumps at each duty
* Every duty reads the last three of 14 cycles, from 22.5 ns, long after the 5.6 ns gate dividers have settled.
* Against the last four of 15 cycles the ratios moved by 0.07% at most at slow and tt and 0.12% at fast.
* The step is capped at 10 ps. At 20 ps the ratios moved by up to 1.5% with the other devices in the deck. With
* 10 ps and the read from 22.5 ns they lay within 0.25% of those of a 5 ps cap and a read from 26.5 ns, at slow,
* tt and fast.
let last_cycle = 14
let read_cycles = 3
let stop = last_cycle*2n + 0.6n
let point = 0
while point lt 3
  let share = duties[point]
  let sink_up_now = share*up_currents[0]
  let sink_down_now = share*down_currents[0]
  alterparam duty = $&share
  alterparam sink_up = $&sink_up_now
  alterparam sink_down = $&sink_down_now
  reset
  tran 20p $&stop 0 10p
  if time[length(time) - 1] lt stop - 1p
    echo "error: transient at duty $&share stopped early"
    quit 1
  end

  * Read the net charge over the last cycles
  let window_start = (last_cycle - read_cycles)*2n + 0.5n
  let window_end = last_cycle*2n + 0.5n
  let duty_up_charge = 1
  let duty_down_charge = -1
  meas tran duty_up_charge integ i(vsense_up_duty) from=$&window_start to=$&window_end
  meas tran duty_down_charge integ i(vsense_down_duty) from=$&window_start to=$&window_end
  if (duty_up_charge le 0) | (duty_up_charge ge read_cycles*1p) | (duty_down_charge ge 0) | (duty_down_charge le -read_cycles*1p)
    echo "error: duty pump charge out of range at duty $&share"
    quit 1
  end

  * Check the loads stayed near 1.15 V
  let up_load = 0
  let down_load = 0
  meas tran up_load avg v(up_duty_load) from=$&window_start to=$&window_end
  meas tran down_load avg v(down_duty_load) from=$&window_start to=$&window_end
  if (abs(up_load - 1.15) gt 0.25) | (abs(down_load - 1.15) gt 0.25)
    echo "error: duty pump loads left 1.15 V by more than 0.25 V at duty $&share"
    quit 1
  end
  let up_ratios[point] = duty_up_charge/read_cycles/(up_currents[0]*share*2n)
  let down_ratios[point] = -duty_down_charge/read_cycles/(down_currents[0]*share*2n)

  destroy all
  let runs = runs + 1

  let up_ratio = up_ratios[point]
  let down_ratio = down_ratios[point]
  rusage totalcputime
  echo "pump_duty: duty $&share, up $&up_ratio down $&down_ratio of ideal"
  let point = point + 1
end

* Print the figures
let icp_up_ua = 1e6*up_currents[0]
let icp_down_ua = 1e6*down_currents[0]
let mismatches = 200*(up_currents - down_currents)/(up_currents + down_currents)
let mismatch_low_pct = mismatches[1]
let mismatch_mid_pct = mismatches[0]
let mismatch_high_pct = mismatches[2]
let mismatch_top_pct = mismatches[3]
let duty_up10_ratio = up_ratios[0]
let duty_up50_ratio = up_ratios[1]
let duty_up90_ratio = up_ratios[2]
let duty_down10_ratio = down_ratios[0]
let duty_down50_ratio = down_ratios[1]
let duty_down90_ratio = down_ratios[2]
echo "icp_up_ua = $&icp_up_ua"
echo "icp_down_ua = $&icp_down_ua"
echo "mismatch_low_pct = $&mismatch_low_pct"
echo "mismatch_mid_pct = $&mismatch_mid_pct"
echo "mismatch_high_pct = $&mismatch_high_pct"
echo "mismatch_top_pct = $&mismatch_top_pct"
echo "duty_up10_ratio = $&duty_up10_ratio"
echo "duty_up50_ratio = $&duty_up50_ratio"
echo "duty_up90_ratio = $&duty_up90_ratio"
echo "duty_down10_ratio = $&duty_down10_ratio"
echo "duty_down50_ratio = $&duty_down50_ratio"
echo "duty_down90_ratio = $&duty_down90_ratio"
echo "pump_duty: $&runs transient runs after 8 static operating points"
rusage totalcputime
.endc

.end

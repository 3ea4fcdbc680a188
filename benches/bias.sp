Bias block bench

.options num_threads=1 method=trap

* Ramp vcca from zero
vsupply vcca 0 pwl(0 0 1u {vcca})
vlogic vdd 0 {vdd}

* Drive pd_n through 1 kohm, low from 8.5 to 10.5 us
venable pd_source 0 pwl(0 {vdd} 8.5u {vdd} 8.501u 0 10.5u 0 10.501u {vdd})
renable pd_source pd_n 1k

xdut pd_n ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin vref_lo vref_hi vpreset vcca 0 bias

* Hold the current outputs at 1.0 V
vload_ivco ivco 0 1.0
vload_idiv16 idiv16 0 1.0
vload_idiv8 idiv8 0 1.0
vload_idiv32 idiv32 0 1.0
vload_ibuf ibuf 0 1.0
vload_ic2c ic2c 0 1.0
vload_iwin iwin 0 1.0
* Step the icp load to 0.5 V, then to vcca - 0.6 V
vload_icp icp 0 pwl(0 1.0 5.5u 1.0 5.501u 0.5 7u 0.5 7.001u {vcca-0.6} 8.5u {vcca-0.6} 8.501u 1.0)

* Load the voltage outputs
cload_lo vref_lo 0 1p
cload_hi vref_hi 0 1p
cload_preset vpreset 0 1p

.control
tran 5n 14u

* Read the voltages at 5 us
let vbg_v = -1e9
meas tran vbg_v find v(xdut.vbg) at=5u
meas tran vref_lo_v find v(vref_lo) at=5u
meas tran vref_hi_v find v(vref_hi) at=5u
meas tran vpreset_v find v(vpreset) at=5u

* Average each current over 200 ns, because trap integration makes the
* current of a voltage source alternate between time steps after a step.
let found = 0
let currents = vector(8)
foreach name ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin
  let {$name}_a = -1e9
  meas tran {$name}_a avg i(vload_$name) from=4.8u to=5u
  let current_ua = {$name}_a * 1e6
  if current_ua > -1e8
    echo "{$name}_ua = $&current_ua"
    let currents[found] = current_ua
    let found = found + 1
  end
end

* Report the spread and the supply current
let supply_a = -1e9
meas tran supply_a avg i(vsupply) from=4.8u to=5u
if found = 8 and supply_a > -1e8
  let iout_min_ua = vecmin(currents)
  let iout_max_ua = vecmax(currents)
  let isupply_ua = -supply_a * 1e6
  let core_ua = isupply_ua - 8 * mean(currents)
  echo "iout_min_ua = $&iout_min_ua"
  echo "iout_max_ua = $&iout_max_ua"
  echo "isupply_ua = $&isupply_ua"
  echo "core_ua = $&core_ua"
end

* Time the start-up from the start of the ramp
if vbg_v > 0.5 and icp_a > 0
  let vbg_threshold = 0.99 * vbg_v
  let icp_threshold = 0.99 * icp_a
  let vbg_rise_s = -1e9
  let icp_rise_s = -1e9
  meas tran vbg_rise_s when v(xdut.vbg)=$&vbg_threshold rise=1
  meas tran icp_rise_s when i(vload_icp)=$&icp_threshold rise=1
  meas tran vbg_peak_v max v(xdut.vbg) from=0 to=5u
  let startup_us = vbg_rise_s * 1e6
  let icp_startup_us = icp_rise_s * 1e6
  if startup_us > 0 and icp_startup_us > 0
    echo "startup_us = $&startup_us"
    echo "icp_startup_us = $&icp_startup_us"
  end
end

* Read icp at both compliance ends
let icp_low_a = -1e9
let icp_high_a = -1e9
meas tran icp_low_a avg i(vload_icp) from=6.8u to=7u
meas tran icp_high_a avg i(vload_icp) from=8.3u to=8.5u
if icp_low_a > -1e8 and icp_high_a > -1e8
  let icp_at_0v5_ua = icp_low_a * 1e6
  let icp_at_top_ua = icp_high_a * 1e6
  echo "icp_at_0v5_ua = $&icp_at_0v5_ua"
  echo "icp_at_top_ua = $&icp_at_top_ua"
end

* Read the powered-down state at 10.4 us
let off_found = 0
let off_currents = vector(8)
foreach name ivco idiv16 idiv8 idiv32 ibuf ic2c icp iwin
  let {$name}_off_a = -1e9
  meas tran {$name}_off_a avg i(vload_$name) from=10.2u to=10.4u
  let current_ua = {$name}_off_a * 1e6
  if current_ua > -1e8
    let off_currents[off_found] = abs(current_ua)
    let off_found = off_found + 1
  end
end
let supply_off_a = -1e9
meas tran supply_off_a avg i(vsupply) from=10.2u to=10.4u
if off_found = 8 and supply_off_a > -1e8
  let ioff_max_ua = vecmax(off_currents)
  let isupply_off_ua = -supply_off_a * 1e6
  echo "ioff_max_ua = $&ioff_max_ua"
  echo "isupply_off_ua = $&isupply_off_ua"
end

* Check the restart after power-down
let icp_restart_a = -1e9
meas tran vbg_restart_v find v(xdut.vbg) at=14u
meas tran icp_restart_a avg i(vload_icp) from=13.8u to=14u
if icp_restart_a > -1e8
  let icp_restart_ua = icp_restart_a * 1e6
  echo "icp_restart_ua = $&icp_restart_ua"
end

* Report the run time
rusage totalcputime
.endc

.end

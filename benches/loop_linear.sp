pll16g linear phase-domain loop with the filter netlist

* loop constants
.param icp_nominal=300u kvco_nominal=160e6 divide=32 pi=3.14159265358979

* reference phase in radians, a 200 ps step at 10 ns
Vref_phase ref_phase 0 dc 0 ac 1 pwl(0 0 10n 0 10.001n 0.6283185)

* detector and pump as a transconductance on the phase error
Gpump 0 filter_in ref_phase fb_phase {icp_nominal/(2*pi)}

* filter netlist as drawn in circuits
Xfilter filter_in vtune 0 loop_filter

* oscillator and divider as an integrator of vtune
Gvco 0 fb_phase vtune 0 {2*pi*kvco_nominal/divide}
Cintegrate fb_phase 0 1
Rleak fb_phase 0 1e12

.control
set num_threads=1

* closed-loop response
ac dec 200 10k 1g
let closed = db(v(fb_phase)/v(ref_phase))
meas ac peaking_db max closed
meas ac bandwidth_hz when closed=-3 fall=last
if (peaking_db < 0)
  let peaking_db = 0
end
print peaking_db
let bandwidth_mhz = bandwidth_hz/1e6
print bandwidth_mhz

* phase step response
tran 0.2n 3u 0 0.2n
let error_ps = (v(ref_phase) - v(fb_phase))/(2*3.14159265358979)*2000
meas tran peak_error_ps max error_ps from=10n to=3u
let error_magnitude_ps = abs(error_ps)
meas tran settle_ns when error_magnitude_ps=10 cross=last
let settle_after_step_ns = settle_ns/1e-9 - 10
print settle_after_step_ns
.endc
.end

pll16g settling run with the oscillator and dividers as a fitted model

* run setup from benches/loop.sh
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll16g.sp
.include settle_params.spice

* supplies
Vvcca vcca 0 {vcca}
Vvdd vdd 0 {vdd}

* reference, 500 MHz through 50 ohm with 30 ps edges
Vref ref_source 0 pulse(0 {vdd} {ref_delay} 30p 30p 970p 2n)
Rref ref_source ref 50

* static controls from the logic's flip-flops
Xbuf_pd pd_n pd_source vdd 0 sg13g2_buf_1
Vpd pd_source 0 {vdd}
Xbuf_win win_en win_source vdd 0 sg13g2_buf_1
Vwin win_source 0 {vdd}
Xbuf_preset vt_preset preset_source vdd 0 sg13g2_buf_1
Vpreset preset_source 0 0
Xbuf_down force_down down_source vdd 0 sg13g2_buf_1
Vdown down_source 0 0
Xbuf_trim0 trim0 trim_source vdd 0 sg13g2_buf_1
Xbuf_trim1 trim1 trim_source vdd 0 sg13g2_buf_1
Vtrim trim_source 0 0

* pump enabled from the start, as after preset in ACQUIRE
Xbuf_cp cp_en cp_source vdd 0 sg13g2_buf_1
Vcp cp_source 0 {vdd}

* bank code, one step at step_time
Xbuf_b0 b0 b0_source vdd 0 sg13g2_buf_2
Vb0 b0_source 0 pwl(0 {vdd*bit0} {step_time} {vdd*bit0} {step_time+100p} {vdd*step0})
Xbuf_b1 b1 b1_source vdd 0 sg13g2_buf_2
Vb1 b1_source 0 pwl(0 {vdd*bit1} {step_time} {vdd*bit1} {step_time+100p} {vdd*step1})
Xbuf_b2 b2 b2_source vdd 0 sg13g2_buf_2
Vb2 b2_source 0 pwl(0 {vdd*bit2} {step_time} {vdd*bit2} {step_time+100p} {vdd*step2})
Xbuf_b3 b3 b3_source vdd 0 sg13g2_buf_2
Vb3 b3_source 0 pwl(0 {vdd*bit3} {step_time} {vdd*bit3} {step_time+100p} {vdd*step3})
Xbuf_b4 b4 b4_source vdd 0 sg13g2_buf_2
Vb4 b4_source 0 pwl(0 {vdd*bit4} {step_time} {vdd*bit4} {step_time+100p} {vdd*step4})

* bias, converter, detector, pump, filter and window on transistors
Xloop ref fb div32_p div32_n vtune cp_en force_down vt_preset trim0 trim1
+ pd_n win_en vt_hi vt_lo ivco idiv16 idiv8 idiv32 ibuf vcca vdd 0 pll16g_loop

* oscillator and divider model
* The frequency is a quadratic in vtune fitted at this corner, less one band step for each code above
* the fitted one; the bank bits enter through their driven voltages. The phase is the fb phase, the
* oscillator's divided by 32. It starts at -pi, where the divider output is balanced, so the
* converter's coupling capacitors start charged, and fb first rises half a period later.
Bcode code 0 v = v(b0)/{vdd} + 2*v(b1)/{vdd} + 4*v(b2)/{vdd} + 8*v(b3)/{vdd} + 16*v(b4)/{vdd}
Bfreq freq 0 v = {f_centre} + {f_slope}*(v(vtune_model) - {v_centre}) + {f_curve}*(v(vtune_model) - {v_centre})^2 - {f_band}*(v(code) - {code_fitted})
Gphase 0 phase freq 0 {2*3.14159265358979*1e9/32}
Cphase phase 0 1
Bdiv_p div32_p_model 0 v = {div_centre} + {div_half_swing}*tanh(4*sin(v(phase)))
Bdiv_n div32_n_model 0 v = {div_centre} - {div_half_swing}*tanh(4*sin(v(phase)))
Rdiv_p div32_p_model div32_p 1k
Rdiv_n div32_n_model div32_n 1k

* the oscillator's tuning input and bias pins
Rtune_model vtune vtune_model 1k
Ctune_model vtune_model 0 0.3p
Rivco ivco 0 8k
Ridiv16 idiv16 0 8k
Ridiv8 idiv8 0 8k
Ridiv32 idiv32 0 8k
Ribuf ibuf 0 8k

* loads: the logic's clock pin and comparator inputs
Cfb_logic fb 0 5f
Cvt_hi vt_hi 0 3f
Cvt_lo vt_lo 0 3f

* The kit leaves KLU off as unsafe for some runs. Here it gave the default solver's settling time
* within 0.02 ns and its phase error within 0.04 ps in every cycle.
.options method=trap rshunt=1e10 klu
.tran 5p {stop_time} 0 20p
.csparam stop_time={stop_time}
.csparam check_from={check_from}
.csparam check_every={check_every}
.csparam hold_time={hold_time}
.csparam hold_band={hold_band}
.csparam threshold={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vtune) i(vvcca) i(vvdd)

* pause at check_from and every check_every after it, and end once the phase error has held
* A pause at a fixed time puts a time point there, so a run that ends at its first check has the
* same time points as one that stops there. ngspice reports each pause as a convergence failure
* and an interrupted run, so each pause is echoed for the bench to count.
let check_time = check_from
let held = 0
let pauses = 0
if check_time lt stop_time
  stop when time > $&check_time
end
run
let now = time[length(time) - 1]
dowhile now lt stop_time - 1p
  let pauses = pauses + 1
  echo settle: paused at $&now s
  if now lt check_time - 1p
    echo settle: paused before its check time, so the run failed
    quit 1
  end

* sample the phase error every 10 ns over the hold time, each fb edge against the ref edge before it
  let samples = floor(hold_time / 10n) + 1
  let errors = vector(samples)
  let index = 0
  dowhile index lt samples
    let sample_from = now - hold_time + index * 10n - 4n
    let ref_edge = -1
    let fb_edge = -1
    meas tran ref_edge when v(ref)=$&threshold rise=1 td=$&sample_from
    let fb_from = ref_edge - 1n
    meas tran fb_edge when v(fb)=$&threshold rise=1 td=$&fb_from
    if ref_edge lt sample_from or fb_edge lt fb_from
      echo settle: no ref and fb edge pair after $&sample_from s, so the run failed
      quit 1
    end
    let errors[index] = fb_edge - ref_edge
    let index = index + 1
  end

* hold check against the mean of the samples in the last 100 ns, 2 ps inside the lock figure's band
  let tail_samples = floor(100n / 10n)
  let final = mean(errors[samples - tail_samples, samples - 1])
  let spread = vecmax(abs(errors - final))
  echo settle: phase error $&final s, largest departure $&spread s over the hold time
  if spread lt hold_band
    let held = 1
    break
  end
  let check_time = check_time + check_every
  delete all
  if check_time lt stop_time
    stop when time > $&check_time
  end
  resume
  let now = time[length(time) - 1]
end
print pauses held now
wrdata loop.data v(ref) v(fb) v(vtune) i(vvcca) i(vvdd)
rusage tranpoints traniter
.endc
.end

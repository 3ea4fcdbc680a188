pll16g closed loop on transistors

* run setup from benches/loop.sh, which also places the reference and the start
.include header.spice
.include cells.spice
.include stdcells.spice
.include pll16g.sp
.include loop_params.spice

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

* bank code, each bit may change once at step_time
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

* synthesizer
Xpll ref fb out_p out_n vtune b0 b1 b2 b3 b4 cp_en force_down vt_preset trim0 trim1
+ pd_n win_en vt_hi vt_lo vcca vdd 0 pll16g

* loads: the buffer's 100 fF per side, the logic's clock pins and comparator inputs
Cout_p out_p 0 100f
Cout_n out_n 0 100f
Cfb_logic fb 0 5f
Cvt_hi vt_hi 0 3f
Cvt_lo vt_lo 0 3f

* a 10 Gohm shunt on every node lets the operating point converge; it leaks 0.25 nA at most
* The kit leaves KLU off as unsafe for some runs. Here it gave the default solver's fb edge, count,
* power, correction and cycle table to every printed digit.
.options method=trap rshunt=1e10 klu
* Skip the plain Newton solve of the operating point and go straight to gmin stepping. From the
* settled state the plain solve never converged and cost 100 iterations, 9 s a run at typical.
.options noopiter
.tran 1.25p {stop_time} 0 1.25p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* clocks, supplies, tank and divider
save v(ref) v(fb) v(vtune) i(vvcca) i(vvdd) v(xpll.xoscillator.tank_p) v(xpll.xoscillator.tank_n)
+ v(xpll.div32_p) v(xpll.div32_n)

* detector outputs, the pump's switch gates and the filter
save v(xpll.xloop.up) v(xpll.xloop.dn) v(xpll.xloop.xpump.gate_up_out) v(xpll.xloop.xpump.gate_up_idle)
+ v(xpll.xloop.xpump.gate_down_out) v(xpll.xloop.xpump.gate_down_idle) v(xpll.xloop.pump_out)
+ v(xpll.xloop.xfilter.zero)
run
wrdata loop.data v(ref) v(fb) v(vtune) i(vvcca) i(vvdd) v(xpll.xoscillator.tank_p) v(xpll.xoscillator.tank_n)
+ v(xpll.div32_p) v(xpll.div32_n) v(xpll.xloop.up) v(xpll.xloop.dn) v(xpll.xloop.xpump.gate_up_out)
+ v(xpll.xloop.xpump.gate_up_idle) v(xpll.xloop.xpump.gate_down_out) v(xpll.xloop.xpump.gate_down_idle)
+ v(xpll.xloop.pump_out) v(xpll.xloop.xfilter.zero)
rusage tranpoints traniter
.endc
.end

Design review
=============

The plan of pll16g was reviewed before any circuit was designed, by working concrete cases through it and by hand arithmetic from the kit's model cards and Liberty files. A second review of the plan and the specification followed, a third read the first loop on transistors with short runs of its own (rows 13 to 17), and a fourth read the loop with pll_ctrl and the loop model, with one-core pump runs on copies of the design (rows 18 to 22), and a fifth read the pump round, with one-core runs of the detector, converter, pump and filter through start-up and the entry to ACQUIRE (rows 23 to 26). Each finding below names the case that fails, how serious it is, what the design does about it, and the bench or run that covers it. A finding whose cover is still to be built says so, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A detector built from kit flip-flops overlaps up and down for 0.65 to 0.8 ns at slow, which with a few percent of pump mismatch gives about 110 ps of static phase error. Its blind time of about 1.4 ns is most of the 2 ns reference period, so frequency detection fails at slow.
     - serious
     - Hand-written true single-phase flip-flops with a short reset loop, at most 250 ps of overlap and 600 ps of blind time. The pump's up current is servoed to its down current by a replica branch and an amplifier.
     - PFD bench at every corner (rows pfd_overlap, pfd_blind_time, pfd_sign_ref_fast, pfd_sign_fb_fast); the specification's static_phase_error row at slow with 20 mismatch samples.
   * - 2
     - The plan's filter was sized for a 4.6 MHz crossover, but the rows measure the closed-loop -3 dB bandwidth, which came to 7.1 to 7.4 MHz and broke the 7 MHz limit at nominal gain.
     - serious
     - R1 = 13.5 kOhm, C1 = 21 pF and C2 = 0.45 pF, which place the closed-loop bandwidth near 4.5 MHz and keep it inside 3 to 7 MHz with under 2 dB of peaking for loop gains from 0.7 to 1.3 times nominal.
     - The bandwidth_low, bandwidth_high and peaking rows of the loop model at every corner, over every band that holds 16.0 GHz at -40 and 125 C; benches/loop_linear.sp on the filter netlist at typical.
   * - 3
     - A pump gain scaled by the band code compensates nothing, because at 16.0 GHz the tank capacitance and therefore Kvco are the same in every band. A corner that moves the lock code across a gain boundary changes the loop gain by 13 to 18 %.
     - serious
     - A fixed pump current with a 2-bit trim, and staggered-bias varactor slices that hold Kvco within 20 % over the middle 70 % of the tuning range.
     - Kvco bench at both temperature ends (rows vco_kvco_low and vco_kvco_high); the bandwidth rows of the loop model over every band.
   * - 4
     - Window thresholds taken from a vcca ladder move with the supply, and at vcca = 2.625 V the upper trip point lands 12.5 mV under the 1.745 V limit before offset and hysteresis.
     - moderate
     - The thresholds (0.70 V and 1.60 V) and the 1.15 V preset are the bandgap voltage times resistor ratios, so they do not follow vcca.
     - Window bench with the bias cell at every corner, fast included (rows window_low_threshold, window_high_threshold); bias bench (row bias_preset).
   * - 5
     - Calibration samples an asynchronous binary counter. Out of lock the sample can land on a carry and lose 8 counts, which is two or three bands, and a Verilated model always reads a clean value.
     - serious
     - A 4-bit Gray counter in the fb domain, two resynchronising flip-flops on the falling edge of ref, and differences taken modulo 16.
     - Logic bench case with a free-running fb whose samples land on counter edges.
   * - 6
     - A lock detector that counts off cycles in a window of 16 never flags an error under 260 MHz, and flags a single late sample.
     - serious
     - A running slip count since lock, with loss of lock when it is non-zero for two consecutive cycles.
     - Logic bench cases with a 4 MHz residual error (flagged) and one late sample (not flagged); ramp_no_loss_of_lock row of the model.
   * - 7
     - A calibration that cannot succeed is never flagged, and a count window other than 128 cycles is compared against a constant, so a healthy die fails.
     - serious
     - ACQUIRE times out after 1024 cycles, calibrates once more and then sets cal_fail. The expected count is 4W with W latched on entry to CALIBRATE.
     - Logic bench cases for a calibration that cannot succeed, an ACQUIRE timeout and count windows of 64 and 256; the bring-up run is still to be built.
   * - 8
     - With the pump off the filter holds vtune, so the oscillator stays locked and a forced loss of lock never shows.
     - moderate
     - force_down holds the down source on and pulls vtune to the bottom of its range.
     - Logic bench case with force_down, a loss of lock and its recovery; the bring-up run is still to be built.
   * - 9
     - A CML latch with emitter followers inside its loop needs 2.69 V at -40 C against 2.625 V available.
     - serious
     - No emitter follower inside a latch loop. The first divider's clock pair is AC coupled from the tank.
     - Divider bench at every corner, fast at -40 C included (row divider_range).
   * - 10
     - Three corners of a 30-minute loop run, and about 2000 oscillator transients, would use up the CI time.
     - moderate
     - The loop starts near lock from a preset, and oscillator points are batched in one ngspice process for each corner and temperature.
     - The CI log prints the time of each loop run.
   * - 11
     - The search takes 5 x (16 + 128) + 2 x (16 + 256) = 1264 cycles, 10.1 us, not 8 us.
     - moderate
     - The lock budget is restated as 13.6 us.
     - lock_time row of the model at every corner, from starts at -40 and 125 C.
   * - 12
     - After a loss of lock with auto_recal set, the state table goes from LOCKED straight to CALIBRATE with the pump still on and vt_preset off, because only POWER_UP sets them. The loop then pulls every trial code towards 16.0 GHz, the search keeps the highest code that the loop can pull in, and lock lands with vtune near 2.0 V, outside the middle 70 %. The retry from ACQUIRE has the same fault.
     - serious
     - CALIBRATE turns the pump off and vt_preset on at every entry, and waits for the preset to settle before the first count.
     - Logic bench cases entering CALIBRATE from LOCKED and from ACQUIRE, which check the preset and pump at entry, the final code and vtune in the middle 70 %.
   * - 13
     - Each pump switch gate was AC coupled into 200 kOhm to a bias, so its on level moved by about 1.05 V times the duty. At slow, with the gates settled, a fixed up duty of 60 % gave -9 fC a cycle against an ideal 294 fC, so above about 50 % duty the pump pushed the wrong way and pull-in after calibration could fail.
     - serious
     - Each gate hangs on a resistive divider from its 1.2 V driver to vcca, so its levels are set at DC, with a capacitive divider in the same ratio for the edge. The servo and the idle buffer see the pump output through a 20 ns low-pass. The capacitive edge left a short down pulse's gate about 0.1 V above the idle gate's on level, which charged the down source's node on every pulse (1.17 times ideal at 10 % duty at fast), so restore switches now hold whichever down gate is on at one rail that copies the DC on level.
     - Pump duty rows at every corner (pump_duty_up_10 to pump_duty_down_90): net charge per cycle at 10, 50 and 90 % duty, up and down, within 10 % of ideal after settling.
   * - 14
     - The converter's 2u/1u output inverter drove the detector, 8 fF of wire and the logic clock pin with a 107 ps fb edge at slow, against 41 ps from the pump bench's source. The detector's fb input switches above vdd/2, so the balance point at slow moved from -5.8 to -33.1 ps.
     - serious
     - A tapered four-inverter output (up to 14u/6u), 40 ps at slow. The pump bench drives fb through the real converter with its real load.
     - cml2cmos_fb_edge row at every corner; static_phase_error measured again with the real converter.
   * - 15
     - The pump bench read its figures within 9 ns of the operating point. At slow the charge moved per unit of phase fell from 2.27 to 1.22 times 300 uA as the pump settled, so a model fitted to the start state predicted 8.7 to 11.4 MHz of bandwidth.
     - moderate
     - Every pump figure, and every pump figure of the model bench, is read after the gates, the servo and the buffers have settled. The model bench's detector stage reads the settled net charge against phase at 18 points from about -300 to +300 ps, which the loop model takes as a curve. The model also lacked the pump's sense branch (then about 20 kOhm and 1 pF from the pump output, now 250 kOhm and 79 fF, see row 25), which the loop sees on the filter input. With both, the model came within 8.5 to 15.3 % of the recorded transistor steps, against 26.7 to 29.8 % before.
     - Bandwidth rows of the model; model_agreement row.
   * - 16
     - The ten-cycle transistor run corrected with the wrong sign at typical and fast. The detector's floating hold node started in its fired state, so up went high at once and put about 0.8 pC into the filter, the tank ran 90 MHz fast, and the loop's later pull-back read as a wrong sign.
     - serious
     - The loop decks start the detector as just after a reset. The sign comes from two runs from one start, fb at the settled phase plus and minus 50 ps, by the difference of the C1 node over cycles 2 to 9.
     - loop_transistor_correction row at every corner.
   * - 17
     - A clean-clone CI run had a VCO run at fast and -40 C pass signoff's 30-minute limit, and a loop corner took 35 to 40 minutes, 20 of them in a 1.3 us settling run that locks near 400 ns.
     - moderate
     - The VCO bench is split into a range bench and a Kvco bench. The pump bench's mismatch runs leave out the duty runs. A failed point stops a search at once. The loop bench runs its three fit points side by side from each corner's last band and finds the first fb edge beside the settling run, which checks its phase error from 800 ns on in 50 ns steps and ends once it has held, by 1000 ns at the latest. The model bench runs its three oscillator temperatures side by side, and its detector stage is one sweep.
     - The CI log prints each bench's time; the README records the whole run.
   * - 18
     - The static phase error's spread came from the up-gate dividers. The kit's rhigh has a sheet mismatch of 5 %·um against 1.5 for rppd, so the 0.5 um wide dividers that set each up switch gate's on level had 2.5 to 3.3 % sigma. An 8 % cut of the idle up-gate divider's upper resistor moved the slow offsets by -22.0, -19.2 and -15.5 ps, and a sample's common offset had a sigma of about 13 ps.
     - serious
     - Every gate, rail and replica divider of the pump keeps its resistance with about 20 times the area, and the gate pads were trimmed to centre the slow balance points. The pump bench's phase sweep lagged the pump's 20 ns sense filter and read the balance points up to 10 ps late, so the bench now holds fb at each phase and reads the balance point from a confirmed run on either side. The mean + 3 sigma of 20 samples at slow is 18.7 ps, against 25 ps.
     - static_phase_error row at slow with 20 mismatch samples.
   * - 19
     - The thin-oxide restore switches on the pump's down gates held 1.38 V from gate to source at fast (down_rail is 0.225 vcca + 0.625 vdd), all the time for two of them and for about 89 % of each cycle for a third.
     - serious
     - Every restore switch is thick oxide, the two that move 30u/0.45u with their gates driven from ground to vdd, and the down pads were trimmed for their charge. Each pump driver takes its detector pin through 1.5 kOhm, which keeps the pin's 90 mV, 15 ps overshoot at fast off the first stage's gate. The oscillator's bank switches and pulls are driven through two inverters per bit from a rail at about 1.2 V, made from a copy of the varactor ladder's current.
     - pump_oxide row on the pump bench and vco_bank_oxide on the range bench at every corner.
   * - 20
     - The bandwidth rows used the pump gain at vpreset for every band, while the pump bench's charge slope at slow is 0.835 and 0.766 times its 1.15 V value at 0.555 and 1.745 V. A linear loop with 0.78 times the gain gives 2.63 MHz at slow, under the 3 MHz row.
     - serious
     - The model bench measures the settled charge curve near the null at 0.555 V, vpreset and 1.745 V into the loop filter with its zero node held, the model blends the curves at the filter's voltage and gives each band's linear loop the gain at its own lock vtune. A held output through 10 ohm had hidden the loss at the low end, which comes from the pump's output conductance acting through R1 and from the down switch leaving saturation at fast. The down gates take their on level, off level and edge from a replica of the down switch, so the switch stays saturated at 0.555 V at every corner. With fb held 48 cycles at each phase, the pump bench's slopes at 0.555 and 1.745 V stay within 10 % of the one at 1.15 V at every corner.
     - bandwidth_low, bandwidth_high and peaking rows; model tests of the blended curves and gains; pump_slope_low and pump_slope_high rows.
   * - 21
     - The model comparison shared its oscillator with the run it checked, because loop mode replaced the model's oscillator rows by the settling run's own fit points. The fit points themselves were 27 MHz fast at slow, because the fit deck drove the bank bits from ideal sources, and the ten-cycle runs' count of 32.035 came from the kicked start of the divider and converter.
     - moderate
     - Loop mode runs the model bench's oscillator deck at -40 and 125 C and steps the model on those rows, started as far above their own 16.0 GHz point as the settling run starts above the fit's. The fit and oscillator decks drive the bits through the logic's buffers, a settled run corrects the fit points, and the ten-cycle runs start from its saved state.
     - model_agreement, loop_transistor_count and loop_transistor_correction rows at every corner.
   * - 22
     - The model's blind time was 101.6 ps at every corner, the floor of its 9-step bisection, because a ``>`` on an ngspice ``let`` line redirected the output and every trial counted as a catch. The model then lost no edge after a reset.
     - moderate
     - The search compares with ``gt``, and both the model bench and the detector bench keep a result only when one trial missed and one registered. The blind time now reads 383, 527 and 283 ps at typical, slow and fast.
     - The model bench stops on an unbracketed search; lock_time row; pfd_blind_time row.
   * - 23
     - Entering ACQUIRE pumped a large net charge into the filter. At slow, with fb at balance, 6.0 pC flowed in the first 200 ns after cp_en rose, C1 rose by 0.20 V and vtune peaked at 1.736 V, above the high threshold. While cp_en was low a disable device grounded the down source's gate and took 22 to 32 uA from icp, so every mirror ran low, and the up source's gate was pulled to vcca against its servo. The loop model switches the pump at once, so it could not see this.
     - serious
     - The pump is disabled by steering. The first stage of each switch driver is an and-or-invert gate that forces the four drivers into their idle states, so both currents flow into the idle branch with every source, mirror and servo biased, and nothing on icp depends on cp_en. The out switches stay off while the preset drives the filter, and force_down still pulls vtune down through its own switch.
     - pump_enable_charge row on bench pump_events at every corner: net charge in the first 1 us after cp_en rises with vt_preset falling, less the settled pump's charge over 1 us, at most 0.5 pC.
   * - 24
     - The pump's oxide row was read only over the settled part of the held phases, and the pump bench never moved cp_en, force_down or vt_preset. With the control bits driven through 1 kOhm with 30 ps edges, the stress reached 1.337 V at fast just after the cp_en edge, from force_down to a middle node of the down-disable gate.
     - moderate
     - Bench pump_events drives every control bit through an sg13g2_buf_1 at vdd, as pll_ctrl's outputs do, and reads all 77 thin-oxide devices of the pump over a supply ramp from zero and over every edge of cp_en, vt_preset, force_down and the trim bits. The steering disable took the down-disable gate's output off the sources.
     - pump_oxide_events row at every corner, beside pump_oxide on the held phases.
   * - 25
     - The pump's sense branch (20 kOhm into 1 pF) hung on the filter input beside C2 (0.45 pF). A linear loop at fast gave 60.2 degrees of phase margin with it and 65.9 without, and the pump's trim codes, which move its current by -7.7 to +20 %, were covered by no row.
     - moderate
     - The branch is 250 kOhm into 79 fF, the same 20 ns with under a fifth of C2. The model bench measures the current ratio of each trim code on the pump at the corner, and the model gives the bandwidth and peaking over every trim code and band and prints the phase margin of the lowest and highest band.
     - pump_trim_bandwidth_low, pump_trim_bandwidth_high and pump_trim_peaking rows at every corner; peaking row.
   * - 26
     - The model bench read its charge points near the null after 36 ns, while the pump's sense node and servos follow over about 100 ns, so its gain lay 4 to 9 % low and model_agreement read 17.57 % at slow against 20 %. A source that sped up the sense node pushed out's mean about twice as far from its voltage as the loop does.
     - moderate
     - The speed-up source is gone and the pump drives the filter directly. Each filter part settles 120 ns and then takes six 10 ps steps of 36 ns, of which the last four are read, which at slow lies within 1.8 to 2.7 % of copies that hold each point 150 ns.
     - model_agreement row; bandwidth_low, bandwidth_high and peaking rows.
   * - 27
     - Bandwidth rows pair the oscillator at -40 C with the pump at 125 C (slow); a -40 C pump's lower gain puts trim code 2 under 3 MHz.
     - minor
     - Documents name the pump's temperature.
     - README's Source cells.

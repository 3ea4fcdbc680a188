Design review
=============

The plan of pll16g was reviewed before any circuit was designed, by working concrete cases through it and by hand arithmetic from the kit's model cards and Liberty files. A second review of the plan and the specification followed. Each finding below names the case that fails, how serious it is, what the design does about it, and the bench or run that covers it. A finding whose cover is still to be built says so, and its row stands in ``signoff/pending``.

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
     - benches/loop_linear.sp on the filter netlist at typical. The bandwidth and peaking rows of the loop model are still to be built.
   * - 3
     - A pump gain scaled by the band code compensates nothing, because at 16.0 GHz the tank capacitance and therefore Kvco are the same in every band. A corner that moves the lock code across a gain boundary changes the loop gain by 13 to 18 %.
     - serious
     - A fixed pump current with a 2-bit trim, and staggered-bias varactor slices that hold Kvco within 20 % over the middle 70 % of the tuning range.
     - VCO bench at both temperature ends (rows vco_kvco_low and vco_kvco_high). The bandwidth rows over every band are still to be built.
   * - 4
     - Window thresholds taken from a vcca ladder move with the supply, and at vcca = 2.625 V the upper trip point lands 12.5 mV under the 1.745 V limit before offset and hysteresis.
     - moderate
     - The thresholds (0.70 V and 1.60 V) and the 1.15 V preset are the bandgap voltage times resistor ratios, so they do not follow vcca.
     - Window bench with the bias cell at every corner, fast included (rows window_low_threshold, window_high_threshold); bias bench (row bias_preset).
   * - 5
     - Calibration samples an asynchronous binary counter. Out of lock the sample can land on a carry and lose 8 counts, which is two or three bands, and a Verilated model always reads a clean value.
     - serious
     - A 4-bit Gray counter in the fb domain, two resynchronising flip-flops on the falling edge of ref, and differences taken modulo 16.
     - Logic bench, still to be built.
   * - 6
     - A lock detector that counts off cycles in a window of 16 never flags an error under 260 MHz, and flags a single late sample.
     - serious
     - A running slip count since lock, with loss of lock when it is non-zero for two consecutive cycles.
     - Logic bench and the ramp rows of the model, still to be built.
   * - 7
     - A calibration that cannot succeed is never flagged, and a count window other than 128 cycles is compared against a constant, so a healthy die fails.
     - serious
     - ACQUIRE times out after 1024 cycles, calibrates once more and then sets cal_fail. The expected count is 4W with W latched on entry to CALIBRATE.
     - Logic bench and bring-up run, still to be built.
   * - 8
     - With the pump off the filter holds vtune, so the oscillator stays locked and a forced loss of lock never shows.
     - moderate
     - force_down holds the down source on and pulls vtune to the bottom of its range.
     - Pump bench; the bring-up run is still to be built.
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
     - Lock-time row of the model, still to be built.
   * - 12
     - After a loss of lock with auto_recal set, the state table goes from LOCKED straight to CALIBRATE with the pump still on and vt_preset off, because only POWER_UP sets them. The loop then pulls every trial code towards 16.0 GHz, the search keeps the highest code that the loop can pull in, and lock lands with vtune near 2.0 V, outside the middle 70 %. The retry from ACQUIRE has the same fault.
     - serious
     - CALIBRATE turns the pump off and vt_preset on at every entry, and waits for the preset to settle before the first count.
     - Logic bench cases entering CALIBRATE from LOCKED and from ACQUIRE, checking the final code and vtune, still to be built (the logic is not written yet).

# pll16g

pll16g is a 16.0 GHz integer-N charge-pump synthesizer in IHP SG13G2 for the FMCW radar front end of an above-100 GHz imaging chip. It compares a 500 MHz reference with the oscillator divided by 32 and tunes an LC oscillator with cross-coupled npn13G2 HBTs, a 5-bit MIM capacitor bank and staggered-bias MOS varactor slices. The oscillator and CML run from vcca (2.5 V) and the logic-level parts from vdd (1.2 V). The loop controller pll_ctrl picks the band at start-up, detects lock and steps the band as the die warms, and an event-driven C++ model of the whole loop around the Verilated pll_ctrl carries the long runs.

```
 ref 500 MHz ─► pfd ─up/dn─► pump ─► loop_filter ─vtune─┬─► vco_core + coil ─► buffer ─► out_p/out_n
                 ▲             ▲ cp_en, force_down,     │        ▲ bank[4:0]
                 │ fb          │ vt_preset, cp_trim     └─► window ─► vt_hi, vt_lo ─┐
 cml2cmos ◄─ cml_div8 ◄─ cml_div2 (8 GHz) ◄─ cml_div2 (16 GHz) ◄─ tank            │
     │                                                                             ▼
     └── fb ──────────────────────────────────────────► pll_ctrl (SystemVerilog, clk125 = ref/4)
                                                          band search, lock detect, drift tracking, registers
 bias: bandgap currents into every block, and the 0.70 V, 1.60 V and 1.15 V references

 model/: the same loop as events (ref, fb, detector reset, clk125) around the Verilated pll_ctrl,
         with its parameters measured by bench model from the transistor blocks at each corner
```

The loop's distinguishing measures are in the first loop. The varactor is split into slices biased at staggered voltages to flatten Kvco at 16.0 GHz, the pump current is the bandgap voltage over an rppd resistor of the same type as the filter's R1, so the product of pump current and R1 does not follow the resistor corner, and the bank can be stepped by one code while the loop stays locked.

## Results

The figures below come from the schematic netlists, and for the model rows from the loop model on block figures measured at the same corner. No figure comes from an extracted layout. They are from the fresh-clone run of `.ci/run` on commit acdbcf5 described below, except the window rows, which come from `signoff sim signoff/pll16g.toml window --corner C` at every corner after the repair given there. The model, loop, pump and pump duty figures of that run are the same as those of single-bench runs made before it on commits 17b6524 and 0344a53, whose circuits are the same.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 15.65 GHz | 15.50 GHz | fast, -40 C | VCO range bench | met |
| vco_high_edge | at least 16.35 GHz | 16.55 GHz | slow, 125 C | VCO range bench | met |
| vco_band_overlap | at least 1 MHz | 137.6 MHz | slow, 125 C | VCO range bench | met |
| vco_kvco_low (own) | at least 128 MHz/V | 134.3 MHz/V | slow, 125 C | Kvco bench | met |
| vco_kvco_high (own) | at most 192 MHz/V | 192.8 MHz/V | fast, -40 C | Kvco bench | pending |
| static_phase_error | at most 25 ps | 44.4 ps (mean 18.4, sigma 8.65, 20 samples; nominal 9.3 ps) | slow | pump bench, fb through the real converter | pending |
| reference_spur | at most -45 dBc | -85.5 dBc | slow | pump bench | met |
| pump_duty_up_10 to _90 (own) | 0.9 to 1.1 | 0.935 (10% at slow) to 1.004 | every corner | pump duty bench | met |
| pump_duty_down_10 to _90 (own) | 0.9 to 1.1 | 0.966 to 1.050 (10% at tt) | every corner | pump duty bench | met |
| cml2cmos_fb_edge (own) | at most 50 ps | 40.3 ps | slow | converter bench, real detector load | met |
| cml2cmos_duty (own) | 45 to 55% | 50.5 to 51.2% | every corner | converter bench | met |
| divider_range | at least 20 GHz | 26 GHz, the top of the sweep | every corner | divider bench | met |
| buffer_swing | at least 300 mV | 356 mV | slow | buffer bench | met |
| window_low_threshold, window_high_threshold | 0.555 V, 1.745 V | 0.697 V, 1.610 V | fast, slow | window bench | met (see below) |
| pfd_overlap, pfd_blind_time (own) | 250 ps, 600 ps | 224 ps, 513 ps | slow | PFD bench | met |
| bandwidth_low | at least 3 MHz | 3.38 MHz (4.14 tt, 4.75 fast) | slow | loop model | met |
| bandwidth_high | at most 7 MHz | 5.14 MHz (4.31 tt, 3.69 slow) | fast | loop model | met |
| peaking | at most 2 dB | 1.53 dB (1.45 tt and slow) | fast | loop model | met |
| lock_time | at most 20 us | 12.71 us | tt | loop model with pll_ctrl | met |
| ramp_no_loss_of_lock | 0 | 0 | every corner | loop model with pll_ctrl | met |
| ramp_tuning_low, ramp_tuning_high | 15%, 85% | 23.8%, 77.1% | slow | loop model with pll_ctrl | met |
| jitter | at most 1.5 ps | not estimated | | loop model, noise estimate not built | pending |
| lock_typical | at most 1000 ns | 512.0 ns | tt | settling run, fitted oscillator and schematic blocks | met |
| lock_every_corner | at most 1000 ns | 532.9 ns (512.0 tt, 404.7 fast) | slow | settling run | met |
| power | at most 80 mW | 51.3 mW | tt | ten-cycle run, every block on transistors | met |
| loop_transistor_count (own) | 31.9 to 32.1 | 32.035 (32.016 tt, 32.013 fast) | slow | ten-cycle run | met |
| loop_transistor_correction (own) | 1 | +1 | every corner | two ten-cycle runs at the settled phase plus and minus 50 ps | met |
| model_agreement | at most 20% | 5.5% (4.91 tt, 4.95 slow) | fast | model against the settling run on the same step | met |
| logic_bench | 0 failures | 0 of 21 cases failed | | logic bench around the model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus reset test | met |
| bring-up, flow | | not measured | | not built yet | pending |

### The fresh-clone run

`.ci/run` was run once on a fresh clone of commit acdbcf5, with an empty HOME, on this machine's 8 cores, from 12:01 UTC. Its spec check ended after 4303 s with an error: 37 of 48 items passed, and every failing row was on the pending list except the four window rows, which gave no value at fast. There the window bench stopped with "timestep too small" at the edge where its enable input rises again (doc/failures/window-bench-timestep.md). The loop filter on vtune had changed the run's time steps; the bench now runs with gear and rshunt and met its rows at every corner in single runs, but no fresh-clone run of the repaired commit was made in this round, so `.ci/run` is not yet shown to pass. Its faults check passed, all 3 of 3 planted faults caught, in 2276 s: the logic bench failed 3 cases with the drift step direction swapped, the buffer gave 30 to 35 mV of swing with its tail resistor fault, and the model gave 4.91, 4.97 and 5.14 dB of peaking at tt, slow and fast with C1 at a quarter. The run ended SIGNOFF FAIL on the window rows alone, and `.ci/run` exited 2 after 110 min 52 s.

The run was far over the 45 minutes aimed at. signoff started the loop, model and block benches together, and the machine ran up to 23 simulations at once on its 8 cores, because the loop and model benches each run two or three ngspice processes of their own. The loop bench took 3019 to 3185 s a corner, the model bench 2259 to 2443 s, the divider bench 632 to 1417 s and the 20 pump samples 175 to 216 s each; `make check` lists every run's time after the sign-off. In single runs on a machine with a load of about 5 to 9, the model bench took 1156 s at tt and the loop bench 1255 s. The processor time of all runs together, rather than the longest bench, now sets the run time.


### What changed in this round

- The loop filter's R1 is now 10 kOhm and C1 four plates of 6.56 pF (26.3 pF). The first filter was sized on the pump's static current of 293 uA, but the detector and pump move about 1.4 to 1.6 times that charge per unit of phase near lock, and the model put the largest bandwidth at 7.2 MHz at tt and 8.8 MHz at fast against the 7 MHz limit.
- The pump's down gates have restore switches to a rail that copies their DC on level, so a short down pulse no longer charges the down source's node. pump_duty_down_10 went from 1.171 to 1.033 at fast and from 1.138 to 1.050 at tt. The up gate pads were retrimmed at the same time, which moved the nominal static phase error at slow from 18.6 to 10.1 ps; mismatch still sets the row.
- The loop model takes the detector and pump's settled net charge against phase as a curve of 18 points from about -300 to +300 ps, and it now holds the pump's sense branch (about 24 kOhm and 1 pF at tt, from the pump output), which the loop sees on the filter input. The branch was the difference that mattered: with it the model agrees with the transistors within 4.9 to 5.5 % on the same phase step, against 26.7 to 29.8 % before.
- The model bench derives codes below 16 from code 0 and codes from 16 up from code 16, with a term for the load that the bank's bias resistors put on the varactor ladder's foot, and now gives its rows at fast. It runs its three oscillator temperatures side by side, splits the window and pump runs, and takes about 19 minutes at tt on a loaded machine against 32 before.
- With auto_recal set, pll_ctrl now fails after three recalibrations whose lock was lost within 65.5 us, where it calibrated without end before.
- Every bench prints its time, and `make check` lists every run's time after the sign-off.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

The plots are drawn by doc/plots/plot_results.py from the VCO bench log at tt and -40 C and the loop's settling run at tt of the fresh-clone run of commit acdbcf5 (`python3 doc/plots/plot_results.py VCO_RUN_LOG SETTLE_DATA doc/plots`, which needs matplotlib).

## Setting up and running

The machine must provide ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Verilator 5, Icarus Verilog and `signoff`, the sign-off command that this project needs. Set up the rest and run everything with:

```
apt-get install -y g++ make mawk sed coreutils perl python3
make check
```

`make check` builds the measurement program, the loop model and the logic bench, runs their tests, runs `signoff run signoff/pll16g.toml`, prints `signoff/pending` and lists every bench run's time. `bash .ci/run` does the same after installing the packages. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Target | What it runs |
|---|---|
| `make` | builds `build/bin/pllmeas`, `build/bin/pllmodel` and `build/bin/logic_bench` |
| `make test` | the tests of the measurement program and of the loop model |
| `make loop` | the closed-loop bench at typical |
| `make model` | the model bench at typical |
| `make logic` | the logic bench |
| `make reset-test` | the Icarus reset test of pll_ctrl |
| `make bank-step` | a one-code bank step in lock at typical |
| `make loop-full` | the settling run with every block on transistors, at typical (hours) |
| `make loop-linear` | the linear loop on the filter netlist at typical |
| `make check` | tests, sign-off, the pending list and every run's time |
| `make times` | the time of every bench run of the last sign-off |

## The closed-loop bench

The all-transistor loop runs at about 40 time points a second on this machine, so a settling run of 1.3 us takes hours. The loop bench (benches/model.sh in its loop mode, which runs benches/loop.sh) therefore uses two runs at each corner, as the specification allows.

1. Fit runs put the real bias, oscillator, dividers and converter on transistors at the corner, with the tank loaded as in the synthesizer. Each corner starts at the band that its last fits found, and the middle point and both outer points run side by side; the bench falls back to a band search when the middle point does not confirm the band. The frequency is fitted as a quadratic in vtune through the three points.
2. The settling run (benches/loop_settle.sp) keeps bias, converter, detector, pump, filter and window on transistors and replaces the oscillator and dividers by a phase integrator of the fitted frequency. It starts at that code with vtune 40 mV above its locked value and fb about 200 ps behind the reference, with the loop closed. From 800 ns on it checks every 50 ns whether the phase error has held within 8 ps for 320 ns, and it ends there or at 1000 ns. It gives settle_ns, the final phase error, frequency and vtune, and fails if the phase error has not held for 300 ns by its end. settle_ns depends on where the run ends, because the phase error still creeps by about 1 ps in 50 ns near the end of its band, so a shorter run reads a shorter time.
3. Two transistor runs (benches/loop.sp) put every block on transistors for ten reference cycles from one start, fb 50 ps later and 50 ps earlier than its settled phase. They go beside the settling run, from the fitted locked vtune and the settled phase that the loop model predicts from the detector's charge curve, after a short run that finds the first fb edge. Once the settling run ends, its settled vtune and phase must lie within 10 mV and 10 ps of what the two runs assumed, or they run again at the settled values. The divide ratio (count) and power_mw come from the lagging run, and the sign of the correction from the difference of the C1 node's rise over cycles 2 to 9 between the two runs, which cancels any drift that both share.
4. Beside these runs the script measures the pump, the detector, the filter and the divider delay, runs the loop model on the same phase step from the measured starting phase, and compares the two step responses (step_error_pct).

## The loop model and the logic

pll_ctrl (rtl/pll_ctrl.sv, described in rtl/README.md) counts fb with a Gray counter resynchronised on the falling edge of ref, searches the band by successive approximation, detects a loss of lock from a running slip count, and steps the band when vt_hi or vt_lo holds for 64 cycles. Every entry to CALIBRATE turns the pump off and the preset on and waits 64 cycles before the first count. With auto_recal set, a fourth loss of lock in a row within 65.5 us of LOCKED ends in FAILED with cal_fail. The Icarus reset test (rtl/reset_test.sh) checks every output bit for X and Z after reset, and the logic bench (rtl/logic_bench.cpp) closes pll_ctrl around the loop model on the plan's nominal parameters and runs 21 cases, among them a calibration that cannot succeed, a 4 MHz residual error with and without auto_recal, one late sample, count windows of 64 and 256, the ACQUIRE timeout, force_down with recovery, recalibration from LOCKED and from ACQUIRE, and a bank step in lock.

The model (model/, described in model/README.md) advances the filter and the pump's sense branch exactly between events, finds each fb edge from the integral of the oscillator frequency, and takes its parameters from bench model, which measures the blocks at the corner: the oscillator at -40 and 125 C (code 0 and code 16 over vtune and each bank bit, every code derived from them and checked against direct runs), with a straight line in temperature between the two, which missed the rows measured at 27 C by 8.1 MHz at most, the pump's static currents, the detector and pump's settled net charge against phase with fb through the real converter, the detector's overlap and blind time, the divider delay, the window, and the filter and sense branch values read from the netlist. The bandwidth rows use the slope of the charge curve near its null. The model's noise and jitter estimate is not built yet.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and pll16g.sp that connects them |
| benches/ | ngspice decks of every block and of the loop, and the model bench script |
| rtl/ | pll_ctrl, its reset test and its logic bench |
| model/ | the event-driven loop model and pllmodel |
| meas/ | pllmeas, which turns ngspice waveforms into loop figures |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | the measurement and model tests, planted faults and test inputs |
| doc/ | the design review table, failure notes and plots |

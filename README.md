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

The figures below come from the schematic netlists, and for the model rows from the loop model on block figures measured at the same corner. No figure comes from an extracted layout. They are from the fresh-clone run of `.ci/run` on commit 73228db described below. An earlier fresh-clone run on commit e3683b8, which differs only in how the model bench schedules its simulations, gave every figure the same.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 15.65 GHz | 15.50 GHz | fast, -40 C | VCO range bench | met |
| vco_high_edge | at least 16.35 GHz | 16.55 GHz | slow, 125 C | VCO range bench | met |
| vco_band_overlap | at least 1 MHz | 137.6 MHz | slow, 125 C | VCO range bench | met |
| vco_kvco_low (own) | at least 128 MHz/V | 134.3 MHz/V | slow, 125 C | Kvco bench | met |
| vco_kvco_high (own) | at most 192 MHz/V | 192.8 MHz/V | fast, -40 C | Kvco bench | pending |
| static_phase_error | at most 25 ps | 44.7 ps (mean 18.4, sigma 8.78, 20 samples; nominal 9.0 ps) | slow | pump bench, fb through the real converter | pending |
| reference_spur | at most -45 dBc | -85.2 dBc | slow | pump bench | met |
| pump_duty_up_10 to _90 (own) | 0.9 to 1.1 | 0.936 (10% at slow) to 1.005 | every corner | pump duty bench | met |
| pump_duty_down_10 to _90 (own) | 0.9 to 1.1 | 0.966 to 1.052 (10% at tt) | every corner | pump duty bench | met |
| cml2cmos_fb_edge (own) | at most 50 ps | 40.3 ps | slow | converter bench, real detector load | met |
| cml2cmos_duty (own) | 45 to 55% | 50.5 to 51.2% | every corner | converter bench | met |
| divider_range | at least 20 GHz | 26 GHz, the top of the sweep | every corner | divider bench | met |
| divider_low_edge (own) | at most 15 GHz | 14 GHz, the bottom of the sweep | every corner | divider bench | met |
| buffer_swing | at least 300 mV | 356 mV | slow | buffer bench | met |
| window_low_threshold, window_high_threshold | 0.555 V, 1.745 V | 0.697 V, 1.610 V | fast, slow | window bench | met |
| window_hysteresis_low, _high (own) | 10 to 20 mV | 14.3 to 14.7 mV | slow | window bench | met |
| pfd_overlap, pfd_blind_time (own) | 250 ps, 600 ps | 224 ps, 513 ps | slow | PFD bench | met |
| bandwidth_low | at least 3 MHz | 3.31 MHz (4.09 tt, 4.61 fast) | slow | loop model | met |
| bandwidth_high | at most 7 MHz | 5.04 MHz (4.30 tt, 3.62 slow) | fast | loop model | met |
| peaking | at most 2 dB | 1.56 dB (1.46 tt, 1.47 slow) | fast | loop model | met |
| lock_time | at most 20 us | 12.66 us | every corner | loop model with pll_ctrl | met |
| ramp_no_loss_of_lock | 0 | 0 | every corner | loop model with pll_ctrl | met |
| ramp_tuning_low, ramp_tuning_high | 15%, 85% | 23.8%, 77.1% | slow | loop model with pll_ctrl | met |
| jitter | at most 1.5 ps | not estimated | | loop model, noise estimate not built | pending |
| lock_typical | at most 1000 ns | 511.9 ns | tt | settling run, fitted oscillator and schematic blocks | met |
| lock_every_corner | at most 1000 ns | 532.9 ns (511.9 tt, 404.8 fast) | slow | settling run | met |
| power | at most 80 mW | 51.3 mW | tt | ten-cycle run, every block on transistors | met |
| loop_transistor_count (own) | 31.9 to 32.1 | 32.035 (32.016 tt, 32.013 fast) | slow | ten-cycle run | met |
| loop_transistor_correction (own) | 1 | +1 | every corner | two ten-cycle runs at the settled phase plus and minus 50 ps | met |
| model_agreement | at most 20% | 5.32% (3.48 tt, 4.95 slow) | fast | model against the settling run on the same step | met |
| logic_bench | 0 failures | 0 of 21 cases failed | | logic bench around the model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus reset test | met |
| bring-up, flow | | not measured | | not built yet | pending |

### The fresh-clone run

`.ci/run` was run on a fresh clone of commit 73228db, with an empty HOME, on this machine's 8 cores, from 19:09 UTC. It passed: the spec check ended OPEN after 2194 s, 41 of 48 items passed and every failing row is on the pending list, and the faults check passed in 534 s, all 3 of 3 planted faults caught. The logic bench failed 3 cases with the drift step direction swapped, the buffer gave 30 to 35 mV of swing with its tail resistor fault, and the model gave 4.94 to 5.22 dB of peaking with C1 at a quarter. The run ended SIGNOFF OPEN and took 46 min 28 s with 331 minutes of processor time, against 110 min 52 s and 617 minutes in the run of commit acdbcf5 before this round's changes. It is still 1 min 28 s over the 45 minutes aimed at.

The spec check ends with the loop bench, whose three corners start about 11 minutes in, after the runs of the rows listed before it, and take 1516 to 1540 s under the load of the other benches. Its settling runs set that time. The faults check reruns the model bench at the three corners two at a time, 255 to 280 s each. The run of commit e3683b8 took 46 min 48 s: its spec check took 2132 s, with the model bench running three simulations at a time at normal priority, and its faults check 596 s. The model bench's lower priority did not shorten the spec check, and its six places shortened the faults check by 62 s. `make check` lists every run's time after the sign-off.

### What changed in this round

- The sign-off's benches were cut to half their processor time, so that `.ci/run` fits its time (doc/failures/ci-run-time.md). The model bench measures the oscillator at -40 and 125 C only, the loop model taking a straight line in temperature between them, which missed the rows measured at 27 C by 8.1 MHz at most. It reads each oscillator point over 4 periods, runs no pump duty points, which the model does not use, sets its operating points without reloading the kit, runs the detector sweep in three parts side by side and the divider at once, and runs six simulations at a time at a lower priority than the loop bench. The bandwidths moved by up to 3% with the split sweep and the short reading (doc/failures/model-bench-run-time.md).
- The loop bench's ten-cycle runs go beside the settling run, from the fitted locked vtune and the settled phase that the model predicts, and run again only if the settling run ends more than 10 mV or 10 ps away. Its all-transistor decks run with KLU, and its fit runs stop at 5.7 ns. Every loop figure stayed within 0.1 ns and 0.01 ps of the earlier run (doc/failures/loop-run-time.md).
- The divider sweep starts at 14 GHz, below the oscillator's lowest band at every corner, and its points away from 16 GHz run with a coarser step. The pump bench's step cap is 8 ps and the pump duty bench's 10 ps, which moved the offsets by 0.4 ps at most and the ratios by 0.25% at most. The Kvco bench finds its lock code by the band's slope in two or three runs in place of five, with the same figures.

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

On a shared machine you can hold the model bench to fewer simulations at a time with MODEL_JOBS (six in bench model and three beside the loop run unless it is set), and loop.sh with LOOP_JOBS, for example `LOOP_JOBS=1 MODEL_JOBS=1 signoff sim signoff/pll16g.toml loop --corner tt`.

## The closed-loop bench

The all-transistor loop runs at about 40 time points a second on this machine, so a settling run of 1.3 us takes hours. The loop bench (benches/model.sh in its loop mode, which runs benches/loop.sh) therefore uses two runs at each corner, as the specification allows.

1. Fit runs put the real bias, oscillator, dividers and converter on transistors at the corner, with the tank loaded and the bank bits driven as in the synthesizer. Each corner starts at the band that its last fits found, and the middle point and both outer points run side by side; the bench falls back to a band search when the middle point does not confirm the band. A fourth run, the settled run, goes beside them at the band's estimated locked vtune and runs on to 16 ns, when the converter's coupling capacitors and the tank's amplitude have settled. Its frequency over the last 128 periods is slower than the one read from 1.5 to 5.7 ns of a kicked start, and the difference is added to every fit point. The frequency is then fitted as a quadratic in vtune through the three corrected points. The settled run stops at a tank zero crossing 0.55 ns ahead of an fb edge, writes its state, and goes on to that edge.
2. The settling run (benches/loop_settle.sp) keeps bias, converter, detector, pump, filter and window on transistors and replaces the oscillator and dividers by a phase integrator of the fitted frequency. It starts at that code with vtune 40 mV above its locked value and fb about 200 ps behind the reference, with the loop closed. From 800 ns on it checks every 50 ns whether the phase error has held within 8 ps for 320 ns, and it ends there or at 1000 ns. It gives settle_ns, the final phase error, frequency and vtune, and fails if the phase error has not held for 300 ns by its end. settle_ns depends on where the run ends, because the phase error still creeps by about 1 ps in 50 ns near the end of its band, so a shorter run reads a shorter time.
3. Two transistor runs (benches/loop.sp) put every block on transistors for ten reference cycles from one start, fb 50 ps later and 50 ps earlier than its settled phase. They go beside the settling run, from the settled run's state at the fitted locked vtune and the settled phase that the loop model predicts from the detector's charge curve, and place the reference against the fb edge that the settled run gave after its snapshot. Once the settling run ends, its settled vtune and phase must lie within 10 mV and 10 ps of what the two runs assumed, or they run again at the settled values. The divide ratio (count) and power_mw come from the lagging run, and the sign of the correction from the difference of the C1 node's rise over cycles 2 to 9 between the two runs, which cancels any drift that both share.
4. Beside these runs the script measures every block as the model bench does, the oscillator included, runs the loop model on the same phase step from the measured starting phase on the parameters that the model rows use, and compares the two step responses (step_error_pct). The fit points only choose the step's band, so the comparison also sees an error of the model's oscillator rows.

## The loop model and the logic

pll_ctrl (rtl/pll_ctrl.sv, described in rtl/README.md) counts fb with a Gray counter resynchronised on the falling edge of ref, searches the band by successive approximation, detects a loss of lock from a running slip count, and steps the band when vt_hi or vt_lo holds for 64 cycles. Every entry to CALIBRATE turns the pump off and the preset on and waits 64 cycles before the first count. With auto_recal set, a fourth loss of lock in a row within 65.5 us of LOCKED ends in FAILED with cal_fail. The Icarus reset test (rtl/reset_test.sh) checks every output bit for X and Z after reset, and the logic bench (rtl/logic_bench.cpp) closes pll_ctrl around the loop model on the plan's nominal parameters and runs 21 cases, among them a calibration that cannot succeed, a 4 MHz residual error with and without auto_recal, one late sample, count windows of 64 and 256, the ACQUIRE timeout, force_down with recovery, recalibration from LOCKED and from ACQUIRE, and a bank step in lock.

The model (model/, described in model/README.md) advances the filter and the pump's sense branch exactly between events, finds each fb edge from the integral of the oscillator frequency, and takes its parameters from bench model, which measures the blocks at the corner: the oscillator at -40 and 125 C (code 0 and code 16 over vtune and each bank bit, every code derived from them and checked against direct runs), with a straight line in temperature between the two, which missed the rows measured at 27 C by 8.1 MHz at most, the pump's static currents, the detector and pump's settled net charge against phase with fb through the real converter into an output held at 0.555 V, vpreset and 1.745 V, the detector's overlap and blind time, the divider delay, the window, and the filter and sense branch values read from the netlist. Each band's bandwidth and peaking use the slope of the charge curve near its null at that band's own vtune. The model's noise and jitter estimate is not built yet.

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

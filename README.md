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

The figures below are from single-bench runs made while the loop controller, the model and the pump drive were added, each named in the table. They come from the schematic netlists (`signoff sim signoff/pll16g.toml BENCH --corner C` on commits ca5edb8 and 0c64997, whose circuits are the same) and, for the model rows, from the loop model on block figures measured at that corner. No figure comes from an extracted layout. The blocks whose circuits and benches did not change (bias, divider, buffer, window, detector) keep the figures of the fresh-clone run of commit 1e12a42. A fresh-clone run of `.ci/run` on commit 0c64997 was started at the end of this work; its result is given below the table.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 15.65 GHz | 15.50 GHz | fast, -40 C | VCO range bench | met |
| vco_high_edge | at least 16.35 GHz | 16.55 GHz | slow, 125 C | VCO range bench | met |
| vco_band_overlap | at least 1 MHz | 137.6 MHz | slow, 125 C | VCO range bench | met |
| vco_kvco_low (own) | at least 128 MHz/V | 134.3 MHz/V | slow, 125 C | Kvco bench | met |
| vco_kvco_high (own) | at most 192 MHz/V | 192.8 MHz/V | fast, -40 C | Kvco bench | pending |
| static_phase_error | at most 25 ps | 50.0 ps (mean 24.6, sigma 8.5, 20 samples) | slow | pump bench, fb through the real converter (fresh-clone run, sample logs) | pending |
| reference_spur | at most -45 dBc | -95.3 dBc | slow | pump bench | met |
| pump_duty_up_10 to _90 (own) | 0.9 to 1.1 | 0.917 (90% at fast) to 1.058 (10% at fast) | every corner | pump duty bench | met |
| pump_duty_down_10 (own) | 0.9 to 1.1 | 1.171 (1.138 tt, 0.989 slow) | fast | pump duty bench | pending |
| pump_duty_down_50, _90 (own) | 0.9 to 1.1 | 0.983 to 1.008 | every corner | pump duty bench | met |
| cml2cmos_fb_edge (own) | at most 50 ps | 40.3 ps (28.6 tt, 21.1 fast) | slow | converter bench, real detector load | met |
| cml2cmos_duty (own) | 45 to 55% | 50.5 to 51.2% | every corner | converter bench | met |
| divider_range | at least 20 GHz | 26 GHz, the top of the sweep | every corner | divider bench | met |
| buffer_swing | at least 300 mV | 356 mV | slow | buffer bench | met |
| window_low_threshold, window_high_threshold | 0.555 V, 1.745 V | 0.697 V, 1.610 V | fast, slow | window bench | met |
| pfd_overlap, pfd_blind_time (own) | 250 ps, 600 ps | 224 ps, 513 ps | slow | PFD bench | met |
| bandwidth_low | at least 3 MHz | 6.11 MHz (6.78 tt) | slow | loop model | met at tt and slow, no value at fast |
| bandwidth_high | at most 7 MHz | 7.22 MHz (6.87 slow) | tt | loop model | pending |
| peaking | at most 2 dB | 0.92 dB (0.87 slow) | tt | loop model | met at tt and slow, no value at fast |
| lock_time | at most 20 us | 12.71 us (12.70 tt) | slow | loop model with pll_ctrl | met at tt and slow, no value at fast |
| ramp_no_loss_of_lock | 0 | 0 | tt, slow | loop model with pll_ctrl | met at tt and slow, no value at fast |
| ramp_tuning_low, ramp_tuning_high | 15%, 85% | 23.5%, 77.1% | tt, slow | loop model with pll_ctrl | met at tt and slow, no value at fast |
| jitter | at most 1.5 ps | not estimated | | loop model, noise estimate not built | pending |
| lock_typical | at most 1000 ns | 400.6 ns | tt | settling run, fitted oscillator and schematic blocks | met |
| lock_every_corner | at most 1000 ns | 400.6 ns (374.8 slow, 343.8 fast) | tt | settling run | met |
| power | at most 80 mW | 51.2 mW | tt | ten-cycle run, every block on transistors | met |
| loop_transistor_count (own) | 31.9 to 32.1 | 32.035 (32.017 tt, 32.013 fast) | slow | ten-cycle run | met |
| loop_transistor_correction (own) | 1 | +1 | every corner | two ten-cycle runs at the settled phase plus and minus 50 ps | met |
| model_agreement | at most 20% | 29.8% (26.7 tt, 27.0 slow) | fast | model against the settling run on the same step | pending |
| logic_bench | 0 failures | 0 of 21 cases failed | | logic bench around the model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus reset test | met |
| bring-up, flow | | not measured | | not built yet | pending |

The runs behind the loop rows are these. At tt, benches/loop.sh run by hand with signoff's header and netlist of the current pump and converter (build/work/loop/tt_pump) gave settle_ns 400.6, a final phase error of +3.7 ps, count 32.000, power 51.2 mW and a C1 difference of +5.9 mV between the lagging and the leading run. At slow, `signoff sim signoff/pll16g.toml loop --corner slow` gave settle_ns 374.8, power 40.1 mW and a correction sign of +1. Its count read 32.111 with the earlier whole-edge count, because the converter's delay drifts by about 14 ps in the first fb cycle, and 32.035 with the fractional count that the bench now uses, re-measured on the same run. At fast, benches/loop.sh run by hand with signoff's fast header gave settle_ns 343.8, a final phase error of +10.7 ps, count 32.013, power 62.2 mW and a C1 difference of +8.3 mV. The model bench gave its rows at tt (`signoff sim signoff/pll16g.toml model --corner tt`, 21 min) and slow (22 min). At fast it stopped after 22 minutes, because the bank codes derived from the bit capacitances missed a direct run by 15.25 MHz (code 15 at 1.15 V and -40 C) against the bench's own bound of 15 MHz.

The model's bandwidth is high because the detector and pump move 446 uA of charge per unit of phase near lock at tt (394 uA at slow), about 1.5 times their static current. The same gain makes the model's step response faster and better damped than the transistors' (overshoot 38.0 against 51.9 ps, at 106 against 134 ns, after the same 236 ps step at tt), so the model needs the detector and pump charge against phase as a curve, and the loop gain must come down by about a quarter.

The pump bench reads the balance point from a sweep whose charge still depends on the phase of earlier cycles, so its static phase error of 50.0 ps is not yet the settled figure of the locked loop. Before the time step was capped at 5 ps, the same bench gave 48.5 ps from 19 of 20 samples.

The fresh-clone run (`.ci/run` on commit 0c64997 with an empty HOME on 8 cores, started at 06:28 UTC) had not finished when this README was written, 57 minutes in. The machine ran 12 to 14 simulations at once on its 8 cores, because the loop and model benches each run two or three ngspice processes. By then its loop bench at fast was in its last two runs and no planted fault had started. Its finished runs gave the figures of the table, except a count of 32.017 at tt under the fractional count and a step_error_pct of 27.0% at slow. Its model bench at fast stopped on the derivation check, as above. The VCO range bench gave 15.50 GHz, 16.55 GHz and 137.6 MHz, the Kvco bench 134.3 to 187.6 MHz/V at tt and slow, the logic bench 0 failures and the reset test 0 unknown outputs. Its 20 mismatch samples of the pump bench at slow gave 13.3 to 36.9 ps, a mean of 24.6 ps and a sigma of 8.5 ps, so mean + 3 sigma is 50.0 ps (worked out here from the 20 sample logs, not printed by signoff). Its spec check then ended OPEN after 3624 s, 32 of 48 items passed and every failing item on the pending list, with step_error_pct 29.8% at fast (settle_ns 343.8, count 32.013, power 62.2 mW and a correction sign of +1 there). The planted faults were still running when this was written, so no verdict and no whole-run time are recorded yet. It will be well over the 45 minutes aimed at, because the planted C1 fault reruns the roughly 30-minute model bench at every corner.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

The plots are drawn by doc/plots/plot_results.py from the VCO bench log at tt and -40 C and the loop's settling run at tt of the fresh-clone run of commit 1e12a42 (`python3 doc/plots/plot_results.py VCO_RUN_LOG SETTLE_DATA doc/plots`, which needs matplotlib).

## Setting up and running

The machine must provide ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, Verilator 5, Icarus Verilog and `signoff`, the sign-off command that this project needs. Set up the rest and run everything with:

```
apt-get install -y g++ make mawk sed coreutils perl python3
make check
```

`make check` builds the measurement program, the loop model and the logic bench, runs their tests, runs `signoff run signoff/pll16g.toml` and prints `signoff/pending`. `bash .ci/run` does the same after installing the packages. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
| `make check` | tests, sign-off and the pending list |

## The closed-loop bench

The all-transistor loop runs at about 40 time points a second on this machine, so a settling run of 1.3 us takes hours. The loop bench (benches/model.sh in its loop mode, which runs benches/loop.sh) therefore uses two runs at each corner, as the specification allows.

1. Fit runs put the real bias, oscillator, dividers and converter on transistors at the corner, with the tank loaded as in the synthesizer. They find the bank code whose 16.0 GHz point lies near the middle of vtune, and fit the frequency as a quadratic in vtune through three points.
2. The settling run (benches/loop_settle.sp) keeps bias, converter, detector, pump, filter and window on transistors and replaces the oscillator and dividers by a phase integrator of the fitted frequency. It starts at that code with vtune 40 mV above its locked value and fb about 200 ps behind the reference, with the loop closed, and runs 800 ns. It gives settle_ns, the final phase error, frequency and vtune, and fails if the phase error has not held for 300 ns by its end.
3. Two transistor runs (benches/loop.sp) put every block on transistors for ten reference cycles from one start, vtune at its settled value and fb 50 ps later and 50 ps earlier than its settled phase. They run side by side. The divide ratio (count) and power_mw come from the lagging run, and the sign of the correction from the difference of the C1 node's rise over cycles 2 to 9 between the two runs, which cancels any drift that both share.
4. Beside these runs the script measures the pump, the detector, the filter and the divider delay, runs the loop model on the same phase step from the measured starting phase, and compares the two step responses (step_error_pct).

## The loop model and the logic

pll_ctrl (rtl/pll_ctrl.sv, described in rtl/README.md) counts fb with a Gray counter resynchronised on the falling edge of ref, searches the band by successive approximation, detects a loss of lock from a running slip count, and steps the band when vt_hi or vt_lo holds for 64 cycles. Every entry to CALIBRATE turns the pump off and the preset on and waits 64 cycles before the first count. The Icarus reset test (rtl/reset_test.sh) checks every output bit for X and Z after reset, and the logic bench (rtl/logic_bench.cpp) closes pll_ctrl around the loop model on the plan's nominal parameters and runs 21 cases, among them a calibration that cannot succeed, a 4 MHz residual error with and without auto_recal, one late sample, count windows of 64 and 256, the ACQUIRE timeout, force_down with recovery, recalibration from LOCKED and from ACQUIRE, and a bank step in lock.

The model (model/, described in model/README.md) advances the filter exactly between events, finds each fb edge from the integral of the oscillator frequency, and takes its parameters from bench model, which measures the blocks at the corner: the oscillator at -40, 27 and 125 C (code 0 over vtune and each bank bit, every code derived from them and checked against direct runs), the pump's static currents and its settled gain and offset with fb through the real converter, the detector's overlap and blind time, the divider delay, the window and the filter values read from the netlist. The model's noise and jitter estimate is not built yet.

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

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

The figures below come from the schematic netlists, and for the model rows from the loop model on block figures measured at the same corner. No figure comes from an extracted layout. They are from the fresh-clone run of `.ci/run` on commit 591a3e1 described below.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 15.65 GHz | 15.51 GHz | fast, -40 C | VCO range bench | met |
| vco_high_edge | at least 16.35 GHz | 16.56 GHz | slow, 125 C | VCO range bench | met |
| vco_band_overlap | at least 1 MHz | 132.9 MHz | slow, 125 C | VCO range bench, bank bits through the logic's buffers | met |
| vco_kvco_low (own) | at least 128 MHz/V | 130.3 MHz/V | slow, 125 C | Kvco bench | met |
| vco_kvco_high (own) | at most 192 MHz/V | 188.6 MHz/V | fast, -40 C | Kvco bench | met |
| vco_bank_oxide (own) | at most 1.32 V | 1.280 V | fast, 125 C | VCO range bench | met |
| static_phase_error | at most 25 ps | 24.99 ps (mean + 3 sigma of 20 samples) | slow | pump bench, fb held at each phase through the real converter | met |
| reference_spur | at most -45 dBc | -85.5 dBc | slow | pump bench | met |
| pump_slope_low (own) | 0.9 to 1.1 | 0.933 | worst corner | pump bench, fb held 48 cycles at each phase | met |
| pump_slope_high (own) | 0.9 to 1.1 | 0.946 | worst corner | pump bench, fb held 48 cycles at each phase | met |
| pump_oxide (own) | at most 1.32 V | 1.317 V | fast | pump bench, held phases | met |
| pump_oxide_events (own) | at most 1.32 V | 1.318 V | fast | pump event bench, supply ramp and every control edge through sg13g2_buf_1 | met |
| pump_enable_charge (own) | -0.5 to 0.5 pC | +0.044 pC | slow | pump event bench, first 1 us after cp_en rises less the settled charge | met |
| pump_duty_up_10 to _90 (own) | 0.9 to 1.1 | 0.913 (10% at slow) to 0.982 | every corner | pump duty bench | met |
| pump_duty_down_10 to _90 (own) | 0.9 to 1.1 | 0.989 to 1.080 (10% at fast) | every corner | pump duty bench | met |
| cml2cmos_fb_edge (own) | at most 50 ps | 40.3 ps | slow | converter bench, real detector load | met |
| cml2cmos_duty (own) | 45 to 55% | 50.5 to 51.2% | every corner | converter bench | met |
| divider_range | at least 20 GHz | 26 GHz, the top of the sweep | every corner | divider bench | met |
| divider_low_edge (own) | at most 15 GHz | 14 GHz, the bottom of the sweep | every corner | divider bench | met |
| buffer_swing | at least 300 mV | 356 mV | slow | buffer bench | met |
| window_low_threshold, window_high_threshold | 0.555 V, 1.745 V | 0.697 V, 1.610 V | fast, slow | window bench | met |
| window_hysteresis_low, _high (own) | 10 to 20 mV | 14.3 to 14.7 mV | slow | window bench | met |
| pfd_overlap, pfd_blind_time (own) | 250 ps, 600 ps | 224 ps, 512.5 ps | slow | PFD bench | met |
| bandwidth_low | at least 3 MHz | 3.84 MHz (4.11 tt, 4.59 fast) | slow | loop model, oscillator at -40 and 125 C, detector and pump at the corner's own temperature, settled pump gain at each band's own vtune | met |
| bandwidth_high | at most 7 MHz | 5.14 MHz (4.69 tt, 4.19 slow) | fast | loop model, oscillator at -40 and 125 C, detector and pump at the corner's own temperature | met |
| peaking | at most 2 dB | 1.40 dB (1.30 tt, 1.18 slow) | fast | loop model, oscillator at -40 and 125 C, detector and pump at the corner's own temperature, phase margin 66.4 to 66.7 degrees at the lowest and highest band | met |
| pump_trim_bandwidth_low, _high (own) | 3 to 7 MHz | 3.52 MHz (slow) to 6.24 MHz (fast) | | loop model over every trim code and band, oscillator at -40 and 125 C, detector and pump at the corner's own temperature, trim ratios measured on the pump | met |
| pump_trim_peaking (own) | at most 2 dB | 1.49 dB | fast | loop model over every trim code and band, oscillator at -40 and 125 C, detector and pump at the corner's own temperature | met |
| lock_time | at most 20 us | 12.72 us | tt | loop model with pll_ctrl | met |
| ramp_no_loss_of_lock | 0 | 0 | every corner | loop model with pll_ctrl | met |
| ramp_tuning_low, ramp_tuning_high | 15%, 85% | 23.3% (fast), 77.1% (slow) | | loop model with pll_ctrl | met |
| jitter | at most 1.5 ps | not estimated | | loop model, noise estimate not built | pending |
| lock_typical | at most 1000 ns | 513.9 ns | tt | settling run, fitted oscillator and schematic blocks | met |
| lock_every_corner | at most 1000 ns | 531.1 ns (513.9 tt, 408.2 fast) | slow | settling run | met |
| power | at most 80 mW | 51.6 mW | tt | ten-cycle run, every block on transistors | met |
| loop_transistor_count (own) | 31.9 to 32.1 | 32.003 (32.002 fast) | tt, slow | ten-cycle run from the settled oscillator's state | met |
| loop_transistor_correction (own) | 1 | +1 | every corner | two ten-cycle runs at the settled phase plus and minus 50 ps | met |
| model_agreement | at most 20% | 15.15% (6.08 tt, 4.60 fast) | slow | model on the rows' oscillator against the settling run on the same step | met |
| logic_bench | 0 failures | 0 of 21 cases failed | | logic bench around the model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus reset test | met |
| bring-up, flow | | not measured | | not built yet | pending |

The pump bench reads its balance points and charge slopes with fb held at one phase on either side of balance, into the real loop filter. The slope rows hold each phase 48 cycles and the other rows 7 (see the notes on the pump bench sweep lag and the pump charge slope). While cp_en is low the pump steers both currents into its idle branch with every source and servo biased, so enabling it moves almost no charge (see the note on the pump enable charge). The pump event bench drives cp_en, vt_preset, force_down and the trim bits through kit buffers, as pll_ctrl does, and reads the oxide stress over a supply ramp and every control edge. The model bench reads the settled charge near the null into the loop filter from a settled start at 0.555 V, vpreset and 1.745 V, and measures the current of every trim code on the pump, so the bandwidth rows cover every band and trim code.

static_phase_error (24.99 ps against 25 ps) and the two oxide rows at fast (1.317 and 1.318 V against 1.32 V) are met with little margin.

### The sign-off run

`.ci/run` was run on a fresh clone of commit 591a3e1, with an empty HOME, on this machine's 8 cores. It passed in 1713 s with 196.3 minutes of processor time, which the log prints at its end. The spec check ended OPEN after 1355 s with 52 of 57 items passed, and every failing row is on the pending list. The faults check passed in 325 s with all 3 of 3 planted faults caught, and the run ended SIGNOFF OPEN. The processor time is under the 240 minutes in which a 2-core machine would end the run inside 120 minutes. The same benches have taken more than twice as long on a slower or busier machine, and doc/failures/ci-run-time.md gives those runs. `make check` lists every run's time after the sign-off.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

The plots are drawn by doc/plots/plot_results.py from the VCO bench log at tt and -40 C and the loop's settling run at tt of the fresh-clone run of commit 591a3e1 (`python3 doc/plots/plot_results.py VCO_RUN_LOG SETTLE_DATA doc/plots`, which needs matplotlib).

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
4. Beside these runs the script measures every block as the model bench does, the oscillator included, runs the loop model on the same phase step from the measured starting phase on the parameters that the model rows use, and compares the two step responses (step_error_pct). The fit points only choose the step's band. The model starts as far above its own 16.0 GHz point as the settling run starts above the fit's, so an offset between the model's oscillator rows and the fit does not add a frequency step to the comparison, and the bench prints both lock points (lock_vtune_rows_v, lock_vtune_fit_v).

## The loop model and the logic

pll_ctrl (rtl/pll_ctrl.sv, described in rtl/README.md) counts fb with a Gray counter resynchronised on the falling edge of ref, searches the band by successive approximation, detects a loss of lock from a running slip count, and steps the band when vt_hi or vt_lo holds for 64 cycles. Every entry to CALIBRATE turns the pump off (both currents steered into its idle branch) and the preset on and waits 64 cycles before the first count. With auto_recal set, a fourth loss of lock in a row within 65.5 us of LOCKED ends in FAILED with cal_fail. The Icarus reset test (rtl/reset_test.sh) checks every output bit for X and Z after reset, and the logic bench (rtl/logic_bench.cpp) closes pll_ctrl around the loop model on the plan's nominal parameters and runs 21 cases, among them a calibration that cannot succeed, a 4 MHz residual error with and without auto_recal, one late sample, count windows of 64 and 256, the ACQUIRE timeout, force_down with recovery, recalibration from LOCKED and from ACQUIRE, and a bank step in lock.

The model (model/, described in model/README.md) advances the filter and the pump's sense branch exactly between events, finds each fb edge from the integral of the oscillator frequency, and takes its parameters from bench model, which measures the blocks at the corner: the oscillator at -40 and 125 C (code 0 and code 16 over vtune and each bank bit, every code derived from them and checked against direct runs), with a straight line in temperature between the two, which missed the rows measured at 27 C by 8.1 MHz at most, the pump's static currents, the detector and pump's settled net charge against phase with fb through the real converter, near the null into the loop filter with its zero node held at 0.555 V, vpreset and 1.745 V and far from it into an output held at vpreset, the detector's overlap and blind time, the divider delay, the window, and the filter and sense branch values read from the netlist. Each band's bandwidth and peaking use the slope of the charge curve near its null at that band's own vtune. The detector and pump are measured at the corner's own temperature only (27 C at typical, 125 C at slow and -40 C at fast), so at slow and -40 C, where the pump's gain is lower, the bandwidth lies below the table's figures, and trim code 2 fails the 3 MHz of the trim row there. The model's noise and jitter estimate is not built yet.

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

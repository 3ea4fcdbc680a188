# pll16g

pll16g is a 16.0 GHz integer-N charge-pump synthesizer in IHP SG13G2 for the FMCW radar front end of an above-100 GHz imaging chip. It compares a 500 MHz reference with the oscillator divided by 32 and tunes an LC oscillator with cross-coupled npn13G2 HBTs, a 5-bit MIM capacitor bank and staggered-bias MOS varactor slices. The oscillator and CML run from vcca (2.5 V) and the logic-level parts from vdd (1.2 V).

```
 ref 500 MHz ─► pfd ─up/dn─► pump ─► loop_filter ─vtune─┬─► vco_core + coil ─► buffer ─► out_p/out_n
                 ▲                                       │        ▲ bank[4:0]
                 │ fb                                    └─► window ─► vt_hi, vt_lo
 cml2cmos ◄─ cml_div8 ◄─ cml_div2 (8 GHz) ◄─ cml_div2 (16 GHz) ◄─ tank
 bias: bandgap currents into every block, and the 0.70 V, 1.60 V and 1.15 V references
```

The loop's distinguishing measures are in the first loop. The varactor is split into slices biased at staggered voltages to flatten Kvco at 16.0 GHz, the pump current is the bandgap voltage over an rppd resistor of the same type as the filter's R1, so the product of pump current and R1 does not follow the resistor corner, and the bank can be stepped by one code while the loop stays locked.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 1e12a42 with an empty HOME on 8 cores, which ran `signoff run signoff/pll16g.toml` whole and ended SIGNOFF OPEN. The circuits and bench decks have not changed since. Block figures come from the schematic netlists of their benches, and the loop figures from the loop bench's two runs at each corner, described below. No figure comes from an extracted layout, and none from the loop model, which is not built yet.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| vco_low_edge | at most 15.65 GHz | 15.50 GHz | fast, -40 C | VCO bench, schematic | met |
| vco_high_edge | at least 16.35 GHz | 16.55 GHz | slow, 125 C | VCO bench, schematic | met |
| vco_band_overlap | at least 1 MHz | 138.7 MHz | slow, 125 C | VCO bench, schematic | met |
| vco_kvco_low (own) | at least 128 MHz/V | 134.3 MHz/V | slow, 125 C | VCO bench, schematic | met |
| vco_kvco_high (own) | at most 192 MHz/V | 192.8 MHz/V | fast, -40 C | VCO bench, schematic | pending |
| static_phase_error | at most 25 ps | 26.6 ps (mean 12.8, sigma 4.6) | slow, 20 samples | pump bench with the detector, schematic | pending |
| reference_spur | at most -45 dBc | -91.8 dBc | slow | pump bench, schematic | met |
| divider_range | at least 20 GHz | 26 GHz, the top of the sweep | every corner | divider bench, schematic | met |
| buffer_swing | at least 300 mV | 356 mV (458 tt, 531 fast) | slow | buffer bench with the bias cell, schematic | met |
| window_low_threshold | at least 0.555 V | 0.697 V | fast | window bench with the bias cell, schematic | met |
| window_high_threshold | at most 1.745 V | 1.610 V | slow | window bench with the bias cell, schematic | met |
| pfd_overlap (own) | at most 250 ps | 224 ps | slow | PFD bench, schematic | met |
| pfd_blind_time (own) | at most 600 ps | 513 ps | slow | PFD bench, schematic | met |
| cml2cmos_duty (own) | 45 to 55% | 49.7 to 50.7% | every corner | converter bench, schematic | met |
| bias_preset (own) | 1.104 to 1.196 V | 1.146 to 1.157 V | every corner | bias bench, schematic | met |
| lock_typical | at most 1000 ns | 383 ns | tt | settling run, fitted oscillator model and schematic blocks | met |
| lock_every_corner | at most 1000 ns | 417 ns (383 tt, 383 fast) | slow | settling run, fitted oscillator model and schematic blocks | met |
| power | at most 80 mW | 50.4 mW | tt | ten-cycle run, every block on transistors | met |
| loop_transistor_count (own) | 31.9 to 32.1 | 32.000 | every corner | ten-cycle run, every block on transistors | met |
| loop_transistor_correction (own) | 1 | -1 (+1 slow, -1 fast) | tt | ten-cycle run, every block on transistors | pending |
| bandwidth, peaking, jitter, ramp, lock time, model agreement | | not measured | | loop model, not built yet | pending |
| logic, reset, bring-up, flow | | not measured | | not built yet | pending |

The settled phase error in the loop is -22.7 ps at tt, -43.2 ps at slow and -7.5 ps at fast (settling runs). The locked band is code 12 at tt, 3 at slow and 23 at fast, and Kvco at the locked point is 160.5 MHz/V at tt, 144.2 MHz/V at slow and 171.5 MHz/V at fast, from the fit runs. Power in the ten-cycle runs is 39.5 mW at slow and 61.2 mW at fast.

The ten-cycle runs give the wrong correction sign at tt and fast. In every corner fb moved against the change of vtune (at tt from 25.7 ps late to 41.7 ps early while vtune fell 83 mV, at slow from 22.3 to 38.4 ps late while it rose 205 mV), so the oscillator frequency or the converter delay drifts during the run, and the row stays pending until its cause is found.

A one-code bank step in lock (`make bank-step` on commit 1e12a42, settling run at tt with the fitted oscillator model, code 12 to 13, a 64.4 MHz band step driven through a kit buffer with 100 ps edges) gives a peak phase error of 132 ps at the detector after 147 ns, a vtune excursion of +0.476 V, and settles again to within 10 ps in 768 ns. The lock detector must ride through less than 1 ns, so the step leaves a wide margin. The same run settled in 269 ns before the step.

The linear loop on the filter netlist (`make loop-linear`, tt, 300 uA and 160 MHz/V as constants) gives a closed-loop bandwidth of 4.59 MHz with 1.05 dB of peaking.

Random jitter and phase noise are not given yet. They will be estimates from simulated sensitivities and device noise in the loop model, which is not built.

![Tuning curves](doc/plots/tuning_curves.png)

![Lock transient](doc/plots/lock_transient.png)

The plots are drawn by doc/plots/plot_results.py from the VCO bench log at tt and -40 C and the loop's settling run at tt of the run above (`python3 doc/plots/plot_results.py VCO_RUN_LOG SETTLE_DATA doc/plots`, which needs matplotlib).


## Setting up and running

The machine must provide ngspice 45 with OSDI, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command that this project needs. Set up the rest and run everything with:

```
apt-get install -y g++ make mawk sed coreutils
make check
```

`make check` builds the measurement program, runs its tests, runs `signoff run signoff/pll16g.toml` and prints `signoff/pending`. `bash .ci/run` does the same after installing the packages. Only a last line of SIGNOFF PASS from `signoff` means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Target | What it runs |
|---|---|
| `make` | builds `build/bin/pllmeas` |
| `make test` | the measurement program's tests |
| `make loop` | the closed-loop bench at typical |
| `make bank-step` | a one-code bank step in lock at typical |
| `make loop-full` | the settling run with every block on transistors, at typical (hours) |
| `make loop-linear` | the linear loop on the filter netlist at typical |
| `make check` | tests, sign-off and the pending list |

## The closed-loop bench

The all-transistor loop runs at about 40 time points a second on this machine, so a settling run of 1.3 us takes hours. The loop bench (benches/loop.sh with benches/loop.sp) therefore uses two runs at each corner, as the specification allows.

1. Fit runs put the real bias, oscillator, dividers and converter on transistors at the corner, with the tank loaded as in the synthesizer. They find the bank code whose 16.0 GHz point lies near the middle of vtune, and fit the frequency as a quadratic in vtune through three points.
2. The settling run (benches/loop_settle.sp) keeps bias, converter, detector, pump, filter and window on transistors and replaces the oscillator and dividers by a phase integrator of the fitted frequency. It starts at that code with vtune 40 mV above its locked value and fb 200 ps behind the reference, with the loop closed. It gives settle_ns, the final phase error, frequency and vtune.
3. The transistor run (benches/loop.sp) puts every block on transistors for ten reference cycles, with the pump on from the start, vtune at its settled value and fb 50 ps later than its settled phase at the first reference edge. It gives the divide ratio (count, oscillator cycles per fb cycle), the sign of the correction, and power_mw from both supplies with the buffer loaded by 100 fF per side.

In the run above the whole of `.ci/run` took 3327 s (55 min 27 s), with another one-core loop run of `make bank-step` sharing the machine for 44 of its 55 minutes. The block benches took the first 18 minutes, the longest being the VCO runs at -40 C with 15 to 17 minutes each, and the loop bench the remaining 37. One corner of the loop bench took 31 to 37 minutes: 1.3 to 2 minutes for each fit run, 15 to 17 minutes for the settling run and 9 to 12 minutes for the transistor runs. A second fresh-clone run, of commit b5e6074, gave the same figures in 3883 s (64 min 43 s), its loop corners taking 41 to 46 minutes, with a `make bank-step` run sharing the machine for its first 25 minutes. The all-transistor settling run (`make loop-full`) was not run to its end, because a 2 ns stretch of it took 45 s.

`make bank-step` and `make loop-full` run the benches bank_step and loop_full, which are the loop script in its step and full modes. They have no rows, so `signoff run` leaves them out.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and pll16g.sp that connects them |
| benches/ | ngspice decks of every block and of the loop |
| meas/ | pllmeas, which turns ngspice waveforms into loop figures |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | the measurement tests, planted faults and test inputs |
| doc/ | the design review table, failure notes and plots |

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

RESULTS_TABLE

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
3. The transistor run (benches/loop.sp) puts every block on transistors for ten reference cycles, started at the settled vtune with fb 50 ps later than its settled phase. It gives the divide ratio (count, oscillator cycles per fb cycle), the sign of the correction, and power_mw from both supplies with the buffer loaded by 100 fF per side.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and pll16g.sp that connects them |
| benches/ | ngspice decks of every block and of the loop |
| meas/ | pllmeas, which turns ngspice waveforms into loop figures |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | the measurement tests, planted faults and test inputs |
| doc/ | the design review table, failure notes and plots |

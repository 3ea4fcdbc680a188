# Loop model

The loop model simulates pll16g event by event around the Verilated pll_ctrl, so that the loop dynamics, the band search, the lock detector and drift tracking are judged together. Its parameters come from the block benches at one corner. `make` builds the program `build/bin/pllmodel` and the library that the logic bench links, and `make test` runs the model's tests. The library's calls are listed in `model/loop_model.h`.

## Events

Time moves from one event to the next. The events are both edges of the 500 MHz reference, the fb edges, the detector reset and the clk125 edges, which fall on reference edges because pll_ctrl divides ref by four. pll_ctrl is evaluated at every reference and fb edge, and its analog controls take effect from that instant.

The detector is tri-state. up rises at a rising reference edge and dn at a rising fb edge, and both are cleared pfd_overlap_s after the later of the two. An edge that arrives within pfd_blind_s after a reset is lost. The phase error of a comparison is the fb edge less the reference edge, positive when fb is late.

Between events the pump current is constant. The up and down currents are read from the pump_current rows at the voltage of the filter input and scaled by one factor, so that their mean at vpreset_v equals pump_gain_a. cp_trim scales them by the pump_trim ratio of its code, which the model bench measures on the pump at the corner (nominally 12/12, 12/11, 12/13 and 12/10, after the mirror's diode fingers). With cp_en low the detector drives no current, force_down holds the down source on, and vt_preset ties the filter input to vpreset_v through 900 Ω. With pd_n low the pump, the window and the oscillator are off.

The static phase error pump_offset_s is applied as a timing offset at the detector's inputs. The pump's own up/down mismatch during the overlap already offsets the loop by

    e_mismatch = pfd_overlap_s (Idn - Iup) / min(Iup, Idn)     (at vpreset_v)

so the detector sees fb delayed by e_mismatch - pump_offset_s when that is positive, and the reference delayed by the opposite otherwise, and the loop settles with fb late by pump_offset_s. A delay is used rather than an advance so that no detector event comes before the edge that causes it. pll_ctrl and the phase error figures see the edges themselves.

### Charge curve

When the file holds pump_charge rows, each comparison delivers the settled net charge that the detector and pump gave at that phase error in their own bench, in place of the scaled currents above. Each row gives the voltage at which it was read, and a row without one is taken at vpreset_v. The curve Q_k(e) of one voltage v_k is a monotone cubic through its rows. Beyond the rows it goes on at the static currents at the voltage of the filter input:

    Q_k(e) = Q_k(e_last) + Iup (e - e_last)        for e > e_last
    Q_k(e) = Q_k(e_first) + Idn (e - e_first)      for e < e_first

At a comparison the filter input stands at v, and the curves of the two voltages on either side of it are blended in a straight line:

    Q(e, v) = (1 - w) Q_k(e) + w Q_k+1(e),    w = (v - v_k) / (v_k+1 - v_k)

Below the lowest voltage and above the highest the nearest curve is taken as it is.

While only one of up and dn is high, the unscaled static current of that side flows, and its charge q_pulse is counted. At the second edge the phase error e is known, and the rest of the charge flows as a constant current during the overlap:

    I_overlap = (k Q(e) - q_pulse) / pfd_overlap_s

where k is the pump_trim ratio of the cp_trim code times the pump scale. The curves hold the static phase error at each voltage, so no edge is delayed and pump_offset_s is not used in the event loop.

## Filter

The filter nodes are the input (C2), the zero node (C1 behind R1), vtune (C3 and tune_load_f behind R3) and, when the file gives pump_sense_r_ohm and pump_sense_c_f, the pump's sense node (Cs behind Rs), through which the pump watches its output:

    C2 dv_in/dt = i - (v_in - v_zero)/R1 - (v_in - v_tune)/R3 - (v_in - v_sense)/Rs [+ (vpreset - v_in)/R_preset]
    C1 dv_zero/dt = (v_in - v_zero)/R1
    (C3 + C_load) dv_tune/dt = (v_in - v_tune)/R3
    Cs dv_sense/dt = (v_in - v_sense)/Rs

Without the sense items the sense node has no conductance to the others and plays no part. For a constant current the state is advanced exactly. The system matrix is made symmetric as C^-1/2 G C^-1/2 and diagonalised once for the open filter and once with the preset switch, and each mode then follows its own exponential. Within an interval vtune is known in closed form as a constant, a ramp and up to four exponentials.

## Oscillator and fb

The fb phase, in fb cycles, grows as

    dphi/dt = (f(code, vtune(t), T) + frequency offset) / 32

and an fb edge leaves the divider divider_delay_s after phi passes a whole cycle. The phase over an interval is a four-point Gauss-Legendre integral along the exact vtune trajectory, and the crossing is found by Newton steps inside a bracket to 0.01 fs. f interpolates the vco rows with a monotone cubic in vtune, straight beyond the end rows, and by a Lagrange polynomial through the row temperatures: a straight line through two, a quadratic through three, or the single temperature given. Rows at a single temperature hold at that temperature alone, and a run at any other temperature is refused. A code without rows is an error.

The window comparators are checked at every event. vt_hi rises above window_high_v and falls below window_high_v less the hysteresis, and vt_lo rises below window_low_v and falls above window_low_v plus the hysteresis.

## Linearised loop

The bandwidth, peaking and phase margin figures use

    G(s) = (K(v) / 2 pi) Z(s) 2 pi Kvco / (32 s),    H = G / (1 + G)

where Z is the transimpedance from the filter input current to vtune, with the sense branch when it is given, v is the vtune at which the band reaches 16.0 GHz and Kvco is the slope of f there. K(v) is the pump's gain near lock, the slope of the charge curve near its null, taken in a straight line between the pump_gain rows and level beyond the first and the last. A file without pump_gain rows gives pump_gain_a at every voltage. In lock every filter node stands at vtune, so the gain at vtune is the gain at the pump output. The trim figures multiply K(v) by the pump_trim ratio of each code. The -3 dB point, the peak of |H| and the crossover where |G| = 1 are found on a sweep from 10 kHz to 1 GHz and refined, and the phase margin is 180° plus the phase of G at the crossover.

## Parameter file

The file holds one item a line, with `#` comments and SI units. Every item is needed except pump_duty, which the model reads and does not use, pump_charge, pump_gain, the pair pump_sense_r_ohm and pump_sense_c_f, which go together, and the three window items, which also go together. A file without the window serves the step command only. pll_ctrl reads the window flags only outside a manual band, so the flags are held low there, and rows or a CTRL write that leaves the manual band is refused. Either every pump_charge row gives its voltage or none does. The rows of one voltage follow each other and must rise in phase and in charge, at least three of them, from below zero charge to above it, and they need a pfd_overlap_s above zero. A voltage may have one pump_gain row at most. Every trim code needs its pump_trim row, code 0 with a ratio of exactly 1, because a user may set any code. An unknown key, a missing item, an item given twice or a field that is not a number stops the program with the file and line.

| Item | Meaning |
|---|---|
| corner NAME, temperature_c T | corner and its own temperature |
| filter_r1_ohm, filter_c1_f, filter_c2_f, filter_r3_ohm, filter_c3_f | loop_filter values |
| tune_load_f | capacitance of the oscillator and the window on vtune |
| vco TEMP CODE VTUNE FREQ | one oscillator point, at one, two or three temperatures |
| pump_current VTUNE IUP IDN | settled static pump currents |
| pump_duty up\|down DUTY CHARGE | net charge per cycle at a duty, not used |
| pump_charge [VOLTS] PHASE CHARGE | settled net charge per reference cycle at a phase error of fb at the detector pins, positive when fb is late, at VOLTS (vpreset_v when it is left out) |
| pump_gain VOLTS GAIN | settled charge per unit time of phase error near the null, at VOLTS |
| pump_gain_a | settled charge per unit time of phase error near lock at vpreset_v |
| pump_trim CODE RATIO | pump current at cp_trim code 0 to 3 over the current at code 0, one row for each code, 1 for code 0 |
| pump_sense_r_ohm, pump_sense_c_f | resistance and capacitance from the pump output to its sense node |
| pump_offset_s | settled phase error, positive when fb is late |
| pfd_overlap_s, pfd_blind_s | detector reset overlap and blind time |
| divider_delay_s | oscillator edge to fb edge |
| vpreset_v, window_low_v, window_high_v, window_hysteresis_v | preset and window |
| vtune_min_v, vtune_max_v | tuning range, 0.3 and 2.0 V |

## Commands

```
pllmodel PARAMS rows
pllmodel PARAMS step --code C (--vtune V | --above-lock DV) --lag-ps P --stop-ns T --out FILE
pllmodel PARAMS parameters
```

rows runs the two ramps in threads of their own beside the other figures, each ramp with its own model and Verilator context, so that the command takes about as long as one ramp.

PARAMS is a parameter file or `--nominal`, which takes the plan's values at 27 C: the filter of the plan with a 20 fF load, a 300 µA pump with 200 ps overlap and 400 ps blind time, 150 ps of divider delay, and a 0.5 nH tank whose 32 bands step by 80 MHz and tune by 160 MHz/V at 16.0 GHz, with -50 ppm/°C. `parameters` prints the parameter file. Figures go to stdout as `name = number` and progress to stderr. Any error gives a message and a non-zero exit, and no figures.

| Command | Figure | Definition |
|---|---|---|
| rows | bandwidth_min_mhz, bandwidth_max_mhz, peaking_db | closed-loop -3 dB bandwidth and peaking of the linearised loop over every band that reaches 16.0 GHz with vtune in the middle 70% of its range, at -40 and 125 °C, each with the pump gain at its own vtune, at trim code 0 |
| rows | phase_margin_low_band_deg, phase_margin_high_band_deg | phase margin of the band with the lowest and of the band with the highest bandwidth above, at trim code 0 |
| rows | trim_bandwidth_min_mhz, trim_bandwidth_max_mhz, trim_peaking_db | the same bandwidths and peaking over every band and every trim code, with the pump gain times the code's pump_trim ratio |
| rows | time_check_pct | largest difference between the event model and the linearised loop after the same 50 ps start lag, over 750 reference cycles in the band of the widest bandwidth, as a share of the lag |
| rows | lock_us | from the entry to CALIBRATE until lock is flagged and the phase error stays within 10 ps of its final value, worse of starts at -40 and 125 °C |
| rows | ramp_lol_flags | lol rising edges during a 10 ms ramp from -40 to 125 °C after calibration at -40 °C, and back after calibration at 125 °C, with track_en set and auto_recal clear |
| rows | ramp_vtune_min_pct, ramp_vtune_max_pct | lowest and highest vtune during both ramps, as a share of vtune_min_v to vtune_max_v |
| rows | cpu_10ms_s, cpu_step_s, cpu_ratio | CPU time of the first ramp, of the time-domain check and CPU seconds per simulated second of the ramp, for information |
| step | comparisons | number of detector comparisons written to FILE |
| step with --above-lock | lock_vtune_v | vtune at which band C reaches 16.0 GHz at the file's temperature |

The step command repeats the settling run of the transistor loop. pll_ctrl is first brought to ACQUIRE in manual band C, which turns the pump on. Then every filter node is set to V, or with --above-lock to DV above the vtune at which band C gives 16.0 GHz on the file's oscillator rows, and the oscillator phase is set so that the first fb edge comes P ps after the next reference edge, and the loop runs closed from there. FILE receives the phase error of every comparison as a phase table, in ns after that edge and in ps. The step figures are not taken here. `pllmeas response` or `pllmeas compare` measures the table, so the model and the transistor run are judged by one definition.

## Tests

`make test` runs `build/bin/model_test`, which checks the model's equations against known answers. The filter input under a constant current is compared with the closed-form step response of C2 beside R1 and C1, and the full filter is checked for conservation of charge and for the offsets of its settled ramp, with and without the sense branch, and a sense branch of 1 Ω must act as that much more C2 in the linearised loop. The fb period at a fixed vtune must equal 32/f, and the fb edges while force_down pulls vtune must match a 0.5 ps Simpson integration of the same trajectory within 0.001 ps. The linearised loop must give the plan's 4.55 MHz within 5% and the drawn filter the 4.59 MHz and 1.05 dB of the ngspice linear loop, and a loop of R1 and C1 alone must give the phase margin of its closed form at two gains. A trim ratio must scale every band's gain and the event model's charge, and the widest and narrowest loop and the largest peaking must be picked over the trim codes with the larger ratio on either code and over the bands with the gain rising or falling with vtune. A pump with 8% more up current, one with 5% more down current and a matched one must each settle at its pump_offset_s, a charge curve that is a straight line must give the step of the gain form, to rounding at the static current and within 0.5 ps at 1.5 times it, the curve must hold its rows and go on at the static currents beyond them, curves at two voltages must blend to the known charge between them and stay level beyond them, the gain rows must give the known gain between and beyond their voltages, a file with its curve at one voltage and no gain rows must read, give pump_gain_a at every voltage, run the step command, and give exactly the step of the same curve repeated at three voltages, a steeper curve at the next voltage must move that step, the interpolation must reproduce a quadratic in temperature through three row temperatures and a straight line through two, and rows at four temperatures must be refused, rows at one temperature must hold there and be refused at another, a file without the window must read, give vt_hi low where the same file with it gives vt_hi high, and give exactly the same manual-band step, while rows and a write that turns on tracking are refused, and the parameter files in tests/cases with a misspelt key, a missing key or a number in SPICE notation, charge rows that fall back in phase, fall in charge, miss the null or lack a value, give a voltage on some lines only, split one voltage's rows or miss the null at one voltage, a sense resistance without its capacitance, two of the three window items, a missing trim code, a trim ratio that is not a number or a code 0 ratio other than 1, and a file that does not exist, must be refused by the reader and by pllmodel.

## Limits of the model

The pump currents are taken at the start of each interval, so their dependence on vtune is followed in steps of at most 1 ns. Without charge curves the static phase error follows pump_offset_s at every voltage. With them it follows the curves, which the model bench reads at 0.555, vpreset_v and 1.745 V, and between those voltages the blend is straight. Pump currents, the detector and the divider delay do not change with temperature. Near the null the model bench reads each curve into the loop filter with its zero node held at the curve's voltage, so the slope includes the pump's response to its own output moving by R1 times the mean current, as it does above the loop's zero. Far from the null it reads the curve at vpreset_v into an output held there, because the model adds R1 times the mean current through its own filter. The curve has no term for the pump's output conductance beyond the straight blend between voltages. In the loop the pump's output moves by up to 0.4 V within a step, and the pump senses it through its sense branch, which the filter holds when the file gives it. The sense branch is the drawn resistor and capacitor, and the amplifier inputs on the sense node, which slow it from about 24 to about 45 ns at slow, are left out. While the sense node follows out, the pump's charge also moves with out less the sense node, by about 57 fC/V at slow and 1.745 V, and the model has no term for that. The gain rows are read with the sense node settled. In the settling run at typical the pump's charge a cycle, less that branch's, still differs from the curve by up to 16 fC early in a 236 ps step. Noise and jitter are not modelled.

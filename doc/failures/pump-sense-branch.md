# Pump sense branch on the filter input

## What was seen

The pump's servo and idle buffer watch out through a low-pass, XRsense and XCsense, which hangs on the filter input beside C2. Drawn as 20 kohm into 1 pF, it cost the loop phase margin (design review, row 25). A linear loop on the filter values at fast with the lowest band's gain gave 60.2° of phase margin and 1.70 dB of peaking with the branch and 65.9° without it, and 1.94 dB at 0.8 times the gain. The pump's trim codes move its current by -7.7% to +20% (codes 0 to 3 leave 12, 11, 13 and 10 diode fingers on icp), a user may set any of them, and no row covered them.

## Cause

Near the loop's bandwidth the 1 pF behind 20 kohm adds about as much admittance to the filter input as C2 itself, with a phase that lowers the margin. The lower the gain, the nearer the crossover comes to the branch's corner, so the trim code with the least current peaks most.

## Fix

Commit d41e513 cut the branch to 250 kohm into 79 fF, which keeps its 20 ns and loads the filter input with under a fifth of C2. The model bench now reads each trim code's current on the pump at the corner: a DC sweep of the trim bits with the output held at vpreset, once with up alone and once with both sources on. The ratio is the mean of the up current and the down current (the up current less the net with both on) over that of code 0. The model scales the pump by it, and the own rows pump_trim_bandwidth_low, pump_trim_bandwidth_high and pump_trim_peaking take the bandwidth and peaking over every trim code and every band that the bandwidth rows cover. The phase margins of the bands with the lowest and the highest bandwidth at code 0 are printed beside them.

## Figures

Each after figure is bench model on commit 861063d, `MODEL_JOBS=3 signoff sim signoff/pll16g.toml model --corner C -j 3`, schematic blocks and the loop model. The before columns are the loop model on the same parameter file with the old branch put back (20 kohm and 1 pF scaled by the corner's read of the new branch), so only the branch differs.

| Corner | Trim ratios, codes 1, 2, 3 | Peaking, before and after (dB) | Phase margin, lowest band, before and after | Phase margin, highest band, before and after |
|---|---|---|---|---|
| slow | 1.0973, 0.9172, 1.2131 | 1.458, 1.234 | 60.8°, 66.7° | 60.6°, 66.6° |
| tt | 1.0956, 0.9188, 1.2099 | 1.545, 1.327 | 61.2°, 66.7° | 61.1°, 66.7° |
| fast | 1.0950, 0.9195, 1.2086 | 1.637, 1.419 | 61.0°, 66.4° | 61.1°, 66.7° |

| Corner | pump_trim_bandwidth_low (MHz) | pump_trim_bandwidth_high (MHz) | pump_trim_peaking (dB) |
|---|---|---|---|
| slow | 3.289 | 4.848 | 1.310 |
| tt | 3.658 | 5.505 | 1.408 |
| fast | 4.161 | 6.084 | 1.504 |

Every trim row is met at every corner, the largest peaking being 1.504 dB at fast with code 2. The peaking row at code 0 reads 1.234, 1.327 and 1.419 dB at slow, tt and fast, against at most 1.69 dB in the fresh-clone run of commit 7fc2332, with the old branch and the bench before its settled reading. Without the branch at all the slow file gives 1.217 dB and 67.3°, so the new branch costs about 0.6° there.

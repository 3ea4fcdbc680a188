# pllmeas

pllmeas reads the waveforms of an ngspice transient and prints loop figures as lines of the form `name = number`. The file must be written by `wrdata` after `set wr_singlescale` and `set wr_vecnames`, so that it holds one header line of vector names, with time first, and one row of numbers for each time point. Build it with `make all` and test it with `make test`.

## Usage

```
pllmeas lock FILE --ref NAME --fb NAME --threshold V --start NS [--vtune NAME]
             [--supply NAME:VOLTS ...] [--tail NS]
pllmeas step FILE --ref NAME --fb NAME --threshold V --at NS [--vtune NAME] [--tail NS]
pllmeas inlock FILE --ref NAME --fb NAME --threshold V --start NS --tank NAME
               --tank-minus NAME [--vtune NAME] [--supply NAME:VOLTS ...]
pllmeas correction LAGGING LEADING --ref NAME --fb NAME --threshold V --start NS
                   --node NAME
pllmeas cycles FILE --ref NAME --fb NAME --threshold V --start NS --tank NAME
               --tank-minus NAME --divider NAME --divider-minus NAME [--up NAME]
               [--dn NAME] [--node NAME]
pllmeas phase FILE --ref NAME --fb NAME --threshold V --start NS
pllmeas response TABLE [--tail NS]
pllmeas compare TRANSISTOR MODEL [--tail NS]
pllmeas edge FILE --signal NAME --threshold V --after NS [--falling]
pllmeas freq FILE --signal NAME [--minus NAME] --from NS --to NS [--threshold V]
```

A NAME is a vector of the header, such as `v(fb)`. You can also give a bare node name (`fb` finds `v(fb)`), and a bare source name after `--supply` (`vdd` finds `i(vdd)` or `vdd#branch`). Times are given in ns and thresholds in volts. `--tail` defaults to 100 ns and the threshold of `freq` to 0 V.

TABLE, TRANSISTOR and MODEL are phase tables, one comparison a row. A table starts with the header `time_ns phase_error_ps` and may hold `#` comment lines. `pllmeas phase` writes one from a waveform file, and `pllmodel step` writes one from a model run, so that both sides of a comparison are measured by the same code.

## Figures

The phase error of a cycle is t_fb - t_ref, where each rising ref crossing of the threshold is paired with the nearest rising fb crossing. It is positive when fb lags. Crossing times are interpolated linearly between time points. A ref edge outside the span of the fb edges is not paired.

| Subcommand | Figure | Definition |
|---|---|---|
| lock | settle_ns | time from --start until the phase error stays within 10 ps of its final value |
| lock | peak_phase_ps | phase error of largest magnitude after --start, with its sign |
| lock | peak_time_ns | time from --start to that peak |
| lock | phase_error_ps | final value, the mean phase error over the last --tail ns |
| lock | freq_ghz | 32 times the mean fb frequency over the tail |
| lock | vtune_v | time average of --vtune over the tail |
| lock | power_mw | sum over supplies of VOLTS times the magnitude of the mean current, averaged over whole ref periods in the tail |
| step | peak_phase_ps | phase error of largest magnitude after --at, with its sign |
| step | peak_time_ns | time from --at to that peak |
| step | vtune_excursion_v | departure of --vtune of largest magnitude after --at, with its sign, from its time average over the 50 ns before --at |
| step | resettle_ns | time from --at until the phase error stays within 10 ps of its final value |
| inlock | count | tank cycles of --tank minus --tank-minus from the first fb edge after --start to the last, with the fraction of the cycle under way at each end interpolated between rising zero crossings, divided by the number of fb periods between them |
| inlock | initial_phase_ps | phase error of the first paired cycle after --start |
| inlock | final_phase_ps | phase error of the last paired cycle |
| inlock | vtune_change_v | time average of --vtune over the last two whole ref periods before the last ref edge, less its time average over the first whole ref period after --start |
| inlock | correction_sign | +1 when vtune_change_v has the sign of initial_phase_ps, -1 when it has the opposite sign |
| inlock | power_mw | as for lock, averaged over the whole ref periods after --start |
| correction | lagging_phase_ps, leading_phase_ps | phase error of the first paired cycle after --start in each run |
| correction | lagging_rise_v, leading_rise_v | time average of --node over cycle 9 less its time average over cycle 2, in each run |
| correction | correction_v | lagging_rise_v less leading_rise_v |
| correction | correction_sign | +1 when correction_v is positive, -1 when it is negative |
| response | initial_ps | phase error of the first row, at the first reference edge |
| response | final_ps | final value, the mean phase error over the last --tail ns of the table |
| response | peak_ps | overshoot, the largest excursion beyond final_ps on the side away from initial_ps, as a magnitude, before the tail, or 0 when there is none |
| response | peak_ns | time of that excursion after the first row, printed only when peak_ps is above 0 |
| response | settle_ns | time after the first row until the phase error stays within 10 ps of final_ps |
| compare | transistor_..., model_... | the response figures of each table |
| compare | peak_error_pct | difference of the two peak_ps, as a share of the transistor's, or of 10 ps if that is more |
| compare | peak_time_error_pct | difference of the two peak_ns, as a share of the transistor's, or of 2 ns if that is more, taken only when both overshoots reach 10 ps |
| compare | settle_error_pct | difference of the two settle_ns, as a share of the transistor's, or of 2 ns if that is more |
| compare | step_error_pct | the largest of the three |
| edge | edge_ns | first crossing after --after, rising unless --falling is given |
| freq | freq_ghz | (crossings - 1) / (t_last - t_first) over the rising crossings in the window, of the signal or of signal minus --minus |

vtune_change_v and the inlock correction_sign are printed only when --vtune is given.

The inlock subcommand judges a short run of the synthesizer on transistors, about ten ref cycles started near lock with a small phase error. A healthy divider gives a count of exactly 32. A lagging fb (positive phase error) must raise vtune, because a higher vtune gives a higher frequency, so a working loop gives a correction_sign of +1. The sign is only judged when the initial phase error is at least 5 ps and vtune moves by at least 0.1 mV, and a run that moves less fails.

The correction subcommand compares two such runs that start from the same state, the first (LAGGING) with fb later than the second (LEADING). Cycle k is the ref period from the k-th ref edge after --start to the next one. A working loop charges the filter more in the lagging run, so with --node on the filter's integrating capacitor it gives a correction_sign of +1. Anything that both runs share, such as a frequency error left from the start, cancels in the difference. The lagging run must start at least 5 ps later than the leading run, and the two rises must differ by at least 0.1 mV.

The cycles subcommand prints a table rather than figures, one row for each paired cycle after --start, numbered as above. It gives the ref edge, the phase error, the tank frequency over the fb period that ends at the cycle's fb edge, the converter delay from the last rising crossing of --divider minus --divider-minus to the fb edge, the widths of the --up and --dn pulses (their area over twice the threshold, from 0.5 ns before the earlier of the two edges to 2 ns later), and --node at the ref edge. A column not asked for shows a dash.

The phase subcommand prints a phase table of every paired cycle from the first ref edge after --start, with times counted from that edge, which a comment line gives. A closed-loop run starts with fb idle, so a first ref edge that comes before every fb edge is paired with the first fb edge when that follows within half a ref period. Pairing for the other subcommands leaves such an edge out.

The response subcommand reads a phase step the way a control engineer reads a step response. The overshoot is taken relative to the final value and in the direction opposite to the initial error, so the initial error itself is never the peak. The tail is left out of the search, because its scatter about its own mean would give every response a tiny late peak. A response without overshoot prints peak_ps = 0.000 and no peak_ns, and says so on stderr. The compare subcommand measures two tables, the transistor run first, and compares their figures. Peak times are compared only when both overshoots reach 10 ps, the settling band, since the time of a smaller excursion is set by scatter. A difference in peak_ps still counts.

The settling point is interpolated between the last cycle outside the 10 ps band and the next one. The run must go on for at least 300 ns after it, or lock and step fail. Averages of vtune and of supply currents are weighted by time, because ngspice time steps are uneven.

## Errors

Bad input makes pllmeas print a message on stderr, print no figures and exit with a non-zero status. The status is 2 when the command line is wrong and 1 for any of these:

- a missing, unreadable or empty file, or one without a header line
- a vector name that is not in the header
- a row with the wrong number of fields or a field that is not a number
- time that does not increase from row to row
- too few edges for the measurement
- a window outside the data
- a run that ends less than 300 ns after settling
- an inlock run with fewer than 3 fb edges or 4 ref edges after --start
- an inlock run whose initial phase error is under 5 ps or whose vtune change is under 0.1 mV, when --vtune is given
- a correction pair with fewer than 10 ref edges after --start in either run, a lagging run that starts less than 5 ps later than the leading run, or rises less than 0.1 mV apart
- a cycle with fewer than two tank crossings in its fb period or no divider crossing before its fb edge
- a phase run whose first ref edge after --start has no fb edge within half a ref period
- a phase table without its header, with a row that is not two numbers, or whose time does not increase
- a response whose first phase error lies within 10 ps of its final value, or whose table ends less than 300 ns after settling

# pll_ctrl

pll_ctrl is the loop controller of pll16g. It finds the band at start-up, waits for the loop to acquire, watches for a loss of lock and steps the band as the tuning voltage drifts. It is synthesisable SystemVerilog with asynchronous resets only, and it runs from the reference, so it needs no clock of its own.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 500 MHz reference |
| fb | in | 1 | 500 MHz feedback from the divider |
| rst_n | in | 1 | asynchronous reset, active low |
| vt_hi, vt_lo | in | 1 each | window comparators, asynchronous |
| clk125 | out | 1 | ref divided by four, the clock of the bus and of everything below |
| bus_addr, bus_wdata | in | 3, 8 | register address and write data |
| bus_write, bus_read | in | 1 each | strobes, sampled on the clk125 rising edge |
| bus_rdata | out | 8 | read data, valid after the edge that took bus_read |
| bus_error | out | 1 | high for one cycle after an access to an unknown address |
| bank | out | 5 | capacitor bank code, 0 is the least capacitance |
| pd_n, win_en | out | 1 each | bias and oscillator on, window on |
| cp_en, force_down, vt_preset | out | 1 each | pump on, down source held on, filter preset to 1.15 V |
| cp_trim | out | 2 | pump current trim |
| lock, lol | out | 1 each | in LOCKED, sticky loss of lock |

Every analog control comes straight from a flip-flop, so it does not glitch when the state changes.

## Counting fb

fb clocks a 4-bit binary counter and a Gray copy of it. Two flip-flops on the falling edge of ref resynchronise the Gray word, and the clk125 domain converts it to binary and takes the difference from the previous cycle modulo 16. In lock the difference is 4, and the fb edges sit on the rising edges of ref, half an fb period from the sample. Out of lock a sample that lands on a counter edge reads either the old or the new count, never a mix, so a late read costs one count that the next cycle gives back.

## States

| Code | State | Outputs | Leaves when |
|---|---|---|---|
| 0 | OFF | pd_n and win_en low, bank 16 | enable is set |
| 1 | POWER_UP | bias and oscillator on, pump off, vt_preset on | 512 cycles have passed |
| 2 | CALIBRATE | pump off, vt_preset on | the search ends: ACQUIRE, or FAILED with cal_fail |
| 3 | ACQUIRE | vt_preset off, pump on | the slip count stays at 0 for 256 cycles: LOCKED. After 1024 cycles it calibrates once more, and the second time it goes to FAILED with cal_fail |
| 4 | LOCKED | lock high, drift tracking on with track_en | a loss of lock: FAILED, or CALIBRATE with auto_recal. The fourth loss in a row that comes within 8191 cycles of LOCKED goes to FAILED with cal_fail, even with auto_recal |
| 5 | FAILED | pump off | enable is cleared |

Clearing enable returns to OFF from any state. The times are clk125 cycles of 8 ns.

### Band search

Every entry to CALIBRATE turns the pump off and the preset on, latches W and the settle wait from SEARCH, and waits 64 cycles before the first trial. The preset switch pulls the filter input at once, but C1 follows through R1 with a time constant of about 260 ns, and after a loss of lock it may start anywhere from 0 to 2.4 V. The wait brings vtune within about 15 mV of the preset.

The search then sets the bits from the MSB. Each trial code waits the settle time and counts fb over W cycles, and its bit is kept while the count is at least 4W, that is while the band is still at or above 16.0 GHz. The result and the next code are then counted over 2W, and the count nearer 8W wins. At the default W of 128 and settle of 16, the search takes 1328 cycles (10.6 µs).

If the search ends at code 0 and code 0 counts low, or at code 31 and code 31 counts high, 16.0 GHz lies outside the bank and the state goes to FAILED. An end code fails only when it misses 8W by more than W/32 counts, about 62 MHz. Within that margin the loop still locks inside the window, and a die whose end band sits at 16.0 GHz is not failed by one count of quantisation.

With manual_band set, the search is skipped. CALIBRATE still waits 64 cycles with the preset on, and the band written to BAND is used.

### Recalibration bound

With auto_recal set, a residual error that the pump cannot remove would pass ACQUIRE, lose lock in LOCKED and calibrate again without end. An error above about 15.6 MHz slips within the 256 quiet cycles of ACQUIRE, but one from about 0.5 to 15.6 MHz slips only after lock is flagged. So pll_ctrl counts the losses of lock that come within 8191 cycles (65.5 µs) of entering LOCKED. After three such recalibrations in a row, the fourth quick loss goes to FAILED with cal_fail. A lock that holds for 8191 cycles clears the count, and so does OFF.

### Lock detection

The running slip count is the sum of the difference minus 4 over the cycles since ACQUIRE or LOCKED began. A single late sample takes it to -1 for one cycle and back to 0 on the next. A real slip leaves it off zero, so a count that is off zero for two consecutive cycles is a loss of lock. In ACQUIRE such a slip restarts both the count and the 256-cycle wait.

### Drift tracking

In LOCKED with track_en set, the band steps by one code when vt_hi or vt_lo has been high for 64 consecutive cycles. vt_hi steps to a lower code, that is less capacitance and a higher frequency, and vt_lo to a higher code. After a step, tracking waits 512 cycles before it counts again. At code 0 or 31 the step is not taken, and at_limit is set instead. A one-code step moves the phase at the detector by far less than the 1 ns that would change a count, so the lock detector rides through it.

## Registers

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | CTRL | enable b0, auto_recal b1, track_en b2, manual_band b3, force_down b4 | read, write | 0x00 |
| 0x1 | STATUS | lock b0, lol b1, cal_done b2, cal_fail b3, at_limit b4, state b7:5 | read; writing 1 to b1 clears lol | 0x00 |
| 0x2 | BAND | band b4:0 | read gives the code in use, write sets the manual band | 0x10 |
| 0x3 | CP_TRIM | cp_trim b1:0 | read, write | 0x00 |
| 0x4 | SEARCH | window b1:0 (64, 128, 256, 32 cycles), settle b3:2 (8, 16, 32, 64 cycles) | read, write | 0x05 |

An access to 0x5, 0x6 or 0x7 raises bus_error for one cycle, changes nothing and reads 0x00. cal_done, cal_fail and at_limit are cleared when CALIBRATE is entered. lol is cleared only by writing 1 to it or by reset. force_down reaches the pump only in ACQUIRE and LOCKED, so that it cannot pull against the preset during a search.

## Tests

| Command | What it runs | Figure |
|---|---|---|
| `make reset-test` | rtl/reset_test.sh: Icarus, reset applied with both clocks running, every output bit checked on both ref edges through reset and 64 cycles after it, then every register read | reset.unknown_outputs |
| `make logic` | rtl/logic_bench.sh: build/bin/logic_bench, pll_ctrl Verilated inside the loop model on the plan's nominal parameters at 27 C | logic.failures |

The logic bench judges the logic, not the circuits. It runs these cases, each printing PASS or FAIL with its reason.

| Case | Checks |
|---|---|
| count_on_edges | free-running fb at 500 MHz with every edge on a sample point, and about a quarter of the sampled edges read late, never two in a row: the sum stays exact. Two late reads in a row are then flagged, which shows that the late edges reach the sample |
| registers | reset values, round trips, STATUS read-only apart from lol |
| start_up | default search: right code, 1328 cycles in CALIBRATE, vtune within 0.555 to 1.745 V |
| search_window_64, search_window_256 | the same with W of 64 and 256 |
| out_of_range_high, out_of_range_low | 16.0 GHz outside every band: FAILED with cal_fail, no ACQUIRE |
| residual_error | a 4 MHz error that the pump cannot remove in LOCKED: lol, then FAILED |
| residual_error_recalibrated | the same error 4 MHz above the band at the preset, with auto_recal: three recalibrations, then FAILED with cal_fail and lol |
| late_sample | one fb edge 1.3 ns late, past its sample, in lock: no lol |
| acquire_timeout | no pump current: two ACQUIRE periods of 1024 cycles with a search between, then FAILED with cal_fail |
| force_down_recovery | force_down in lock: lol, then recovery through CALIBRATE with auto_recal, right code, lol cleared by a write |
| recalibrate_from_locked | a 400 MHz shift in lock: CALIBRATE with the preset on and the pump off, right code for the shift |
| recalibrate_from_acquire | force_down in ACQUIRE: timeout, CALIBRATE with vtune near 0 V, right code |
| drift_down, drift_up | a slow drift of the oscillator: one step in the right direction, no lol, vtune back in the window |
| drift_hold | vt_hi held: one step after 64 cycles and none in the 512-cycle hold |
| limit_low, limit_high | tracking at code 0 and 31 sets at_limit and keeps the code |
| manual_band | the written band is used and the search skipped |
| unknown_address | accesses to 0x5 to 0x7 raise bus_error and change no register or control |

A right code is one whose frequency at the preset is within two final counts of the best band's, because the search cannot tell two bands apart more finely.

# Endless recalibration with auto_recal

With auto_recal set, a residual frequency error that the pump cannot remove made pll_ctrl calibrate without end and never set cal_fail. ACQUIRE asks for 256 quiet cycles, which only rules out errors above about 15.6 MHz. An error of 0.5 to 15.6 MHz passed ACQUIRE, reached LOCKED, slipped a cycle some microseconds later and went back to CALIBRATE, which found the same band again.

The first case written for it in the logic bench, a 4 MHz offset on top of the locked band with the pump off, did not show the loop. After each search vtune sat at the preset, up to 40 MHz from the target, so ACQUIRE timed out twice and ended in FAILED on its own. The case now places the band in use 4 MHz above the target at the preset, which each search finds again.

pll_ctrl now counts the losses of lock that come within 8191 cycles (65.5 µs) of entering LOCKED. After three such recalibrations in a row, the fourth quick loss goes to FAILED with cal_fail. A lock that holds for 8191 cycles clears the count. The logic bench's case residual_error_recalibrated passes with three recalibrations and FAILED after 49 µs, and on the earlier pll_ctrl it fails, still calibrating after its 20000-cycle limit with ten recalibrations.

# Bank codes derived from single bits ran 50 MHz low

The model bench measures code 0 over the tuning range and each bank bit alone at 1.15 V, and derives every other code from the change of 1/f^2 that each bit adds. In the first run at typical and 27 C, the derived frequencies came out below the direct runs by 48.6 MHz for code 31 at 0.3 V, 38.2 MHz for code 31 at 2.0 V, 24.3 MHz for code 15 at 1.15 V and 16.3 MHz for code 21 at 0.7 V. The oscillator's frequency drifts by only 1 to 4 MHz over 7 ns at code 0 and code 31, so the start-up of the short runs does not explain the gap. The bits add less capacitance together in the low bands than they do one at a time against code 0, by about 2% of the bank at code 31.

Scaling each bit's share as 1 + a f^2 with the frequency of the band it sits in, with a fitted to a direct run of code 31 at 1.15 V, brought 27 C within 10 MHz. At 125 C, though, code 31 then came out 6 MHz low at 0.3 V and 17 MHz high at 2.0 V, so the shortfall also moves with vtune. The bench now fits a to direct runs of code 31 at 0.3 and 2.0 V and takes it linear in vtune between them. On the typical corner's runs at -40, 27 and 125 C, the largest error of the remaining checks (code 31, 15, 21 and 10) is 9.7 MHz, at code 15 and 27 C, against the bench's limit of 15 MHz.

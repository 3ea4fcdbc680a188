# VCO code search repeated code 0

In a clean-clone run at one corner the VCO bench's bisection for the lock code simulated code 0 over and over until signoff stopped the run at its 30-minute limit. The fault was reproduced on the earlier bench with its fast -40 C deck run by hand at vcca 1.5 V, where every transient stops at its first time point with "Timestep too small" in the divider's tail HBT. The bisection went through codes 15, 7, 3 and 1 and then took code 0 for 21 transients until it was stopped.

The bisection kept a failed point as a frequency of 0 and also used 0 to mark a code it had not simulated yet. A failed point reads as below 16.0 GHz, so the upper bound fell to code 0, and the end test, which saw code 0 still marked as not simulated, sent the search back to code 0 each time. A band that never oscillates would do the same at any code.

Both VCO benches now stop at the first point that does not give the periods they time, with an error that names the code and the tuning voltage, and exit non-zero. The Kvco bench's bisection simulates codes 0 and 31 once at most, and when 16.0 GHz at 1.15 V lies outside the bank it stops with an error that gives the frequency of the end code. The range bench's walk only moves away from its start code, so it ends after at most 64 points. `signoff sim signoff/pll16g.toml vco_kvco --corner fast --at vcca=1.5` now ends each run after one transient with "no oscillation measured at code 15, 1.15 V".

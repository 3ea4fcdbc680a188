# Blind-time search that never missed

## What was seen

The model bench gave pfd_blind_s = 1.01563e-10 at typical, slow and fast. That is 100 + 800/2^9 ps, the floor of the bench's nine-step bisection from 100 to 900 ps, so every trial counted as a registered extra edge. The PFD bench gives 373 ps at typical and 513 ps at slow. With a blind time at the floor the model lost no edge after a reset, which flatters acquisition and the recovery after a cycle slip.

## Cause

The deck judged each trial with `let registered = up_late > half`. On a `let` line ngspice takes a bare `>` as a redirection, so the line set registered to up_late and wrote its output to a file named `half` in the run folder. The trial then tested the sampled level of up itself, which was 1.2 V for a registered edge and a few tens of nV for a missed one, and both are true. The sampled levels in the log were right: the trial at 500 ps read 1.2 V and the one at 300 ps read -4.7e-8 V, yet both moved the caught bound down. The bisection also accepted its result with a registered trial alone, so a search that never missed still printed a figure.

## Fix

The comparison uses `gt`, as the PFD bench does. A trial whose up level could not be read stops the search. The search prints pfd_blind_s only when at least one trial was seen to miss and one to register, and otherwise the deck says that the search was not bracketed and the bench stops with that message.

| Run (bench model, schematic, blind-time part) | pfd_blind_ps |
|---|---|
| typical, before the fix | 101.6 |
| typical, after the fix, test at 5 ns | 384.4 (trials at 300, 350, 375, 381.3 and 382.8 ps missed) |
| typical, after the fix, test at 3 ns | 382.8 |
| slow, test at 3 ns | 526.6 |
| fast, test at 3 ns | 282.8 |

The PFD bench gives 373 ps at typical and 513 ps at slow, with fb from an ideal source through 1 kΩ in place of the converter. The trials now start their extra edge at 3 ns in place of 5 ns, which moved the result at typical by one step of the search and took 17 s in place of 23 s.

The detector bench (benches/pfd.sp) bisects its blind time the same way and kept a result once a trial had registered, without asking for a miss. It now keeps the result only when the search saw both. At slow `signoff sim signoff/pll16g.toml pfd --corner slow` on the schematic saw a miss at 500 ps and gave 512.5 ps, the same figure as before.

# Settling run on a longer time step

At typical the 800 ns settling run took 45100 time points, 37072 of them at its 20 ps maximum step, with 3.5 Newton iterations a point and 84% of the time in device evaluation. A larger maximum step was tried on the recorded typical run, with everything else the same.

| Maximum step | Accepted points | Rejected points | Settling time | Final phase error | Largest phase error change against 20 ps |
|---|---|---|---|---|---|
| 20 ps | 45100 | 28 in the first 120 ns | 400.6 ns | 3.67 ps | none, a rerun of the first 120 ns repeats every digit |
| 50 ps | 26306 | 2853 | 300.7 ns | 2.03 ps | 10.5 ps at 114 ns |
| 100 ps | 22238 | 3203 | 443.4 ns | 0.46 ps | 18.1 ps at 110 ns |
| 250 ps | 5979 until it stopped at 215 ns | 1330 | | | |

At 50 and 100 ps the run was only about 1.5 times faster, and the phase error moved by up to 18 ps while the loop slewed. Even the phase error at the first reference edge, before the pump had acted, moved by 2.6 ps, so the truncation error control leaves steps at the edges that are too long for a picosecond figure. At 250 ps ngspice stopped with "timestep too small" in the bias cell's first HBT. The settling run keeps its 20 ps maximum step. If you change that step, compare the phase error cycle by cycle with a 20 ps run, not only the settling time.

# Pump servo upset by the ripple on out

Once the pump bench drove a fixed duty into the real filter instead of a voltage source, the up current stopped following the duty. In a run at slow with the filter held near 1.15 V by a bench current, the net charge per cycle came out at 1.25 times ideal at 50% up duty and 0.56 times ideal at 90%. The same pump into a voltage source gave 1.01 and 0.96. In the phase sweep of the pump bench, the charge moved 3.0 times faster than 300 uA with phase at 1.15 V, against 1.1 and 1.5 times at 0.555 and 1.745 V, where the sweep starts nearer balance.

A long pulse into the filter lifts out by about 0.5 V within the cycle, because C2 is only 0.45 pF. The servo amplifier and the idle buffer both read out directly, and the servo turned that swing into a shift of the up source's gate, so the up current depended on the recent pulse widths.

The servo and the idle buffer now read out through a 20 ns low-pass, which leaves a few mV of the swing. It was first 20 kohm into 1 pF, and with it the same runs gave 0.97 at 50% and 0.93 at 90% up duty (against 300 uA) and a charge slope of 0.98 times 300 uA at 1.15 V on the pump bench. That capacitor hung on the filter input beside C2 (0.45 pF) and cost the loop about 6 degrees of phase margin (design review, row 25), so the branch is now 250 kohm of rhigh into 79 fF, the same 20 ns with under a fifth of C2.

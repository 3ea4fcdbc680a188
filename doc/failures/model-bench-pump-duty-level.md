# First pump duty point of the model bench ran at 2.0 V

## What was seen

In the recorded model run at typical, the up charge at 10% duty was 41.6 fC a cycle, 208 uA over the 0.2 ns of net up time, while 50% and 90% gave 278 and 286 uA. A duty run alone, with no static sweep before it, gave 56.0 fC, or 280 uA.

## Cause

In ngspice an alterparam takes effect at the next reset. The duty loop reset the circuit and then set the output level to vpreset, so the first duty run kept the last level of the static sweep, 2.0 V, where the up source has less headroom. The later runs picked up vpreset at their own reset.

## Fix

The output level is now set before the reset. The model does not read the duty points, so no model row moved.

# Bank codes derived from single bits missed at the fast corner

## What was seen

At the fast corner the model bench stopped at its own check. Code 15 at 1.15 V and -40 C ran at 16615.9 MHz, and the derivation from code 0, the single bits and code 31 gave 16600.7 MHz, 15.25 MHz off against the bench's limit of 15 MHz. The rows for bandwidth, peaking, lock time and the ramps got no value at fast.

A denser set of direct runs at fast and -40 C (code 0 and code 16 over the tuning range, code 31 at seven voltages and 16 other codes) showed that scaling the single bits with the band's frequency does not fit. Code 16 alone came out from 9 MHz high at 0.3 V to 7 MHz low at 2.0 V, and 10 of the 16 points that the derivation did not use missed by more than 5 MHz, up to 15 MHz. Reading periods 14 to 30 instead of 4 to 14 moved no error by more than 0.5 MHz, so the start-up of the short runs is not the cause.

## Cause

Each bank bit that is on pulls its two bias resistors to ground, and they hang from the varactor ladder's foot. An operating point at fast and -40 C puts the foot at 0.693 V with no bit on, 0.660 V with one, 0.615 V with two, 0.526 V with three, 0.400 V with four and 0.320 V with all five. Every varactor slice is biased from that ladder, so a code moves the varactors as a shift of vtune would. The bits therefore do not add, their shortfall grows with the number of bits that are on, and it changes with vtune along the varactors' curve. At 1.15 V the shortfall is 2.4% of the bank at code 15, 2.2% at code 31 and 0.3% at code 24.

## Fix

The bench now measures code 16 at 0.3, 1.15 and 2.0 V as well as code 0 over the tuning range, and takes an operating point of the ladder foot at each of the 32 codes. Codes below 16 are built on code 0 and codes from 16 up on code 16. Bits 0 to 3 add their single-bit share at 1.15 V, scaled with vtune as bit 4's share scales. A last term goes with the part of the foot's fall that the single bits' falls do not add up to, which is 0.207 V at code 31 and 0.013 V at code 24. Its weight is fitted to code 15 at 1.15 V below 16 and to code 31 at 0.3, 1.15, 1.66 and 2.0 V above, linear in vtune between them.

On the dense runs at fast and -40 C, over 14 codes that the derivation did not use, the largest error was 5.5 MHz, at code 7 and 1.83 V. The same derivation with the number of bit pairs in place of the foot's fall missed code 30 at 1.83 V by 10.8 MHz.

| Term for the bits' shortfall | Direct points used | Largest error of 14 checks |
|---|---|---|
| none, bits scaled with the band's frequency (the old bench) | 18 | 16.9 MHz, code 28 at 0.81 V |
| number of bit pairs | 25 | 10.8 MHz, code 30 at 1.83 V |
| the ladder foot's fall beyond the single bits' | 23, and 32 operating points | 5.5 MHz, code 7 at 1.83 V |

The ladder's load is a property of the oscillator, not of the bench. It also shifts each band's tuning curve along vtune with the code.

# Bank codes derived from single bits missed at the fast corner

## What was seen

At the fast corner the model bench stopped at its own check. Code 15 at 1.15 V and -40 C ran at 16615.9 MHz, and the derivation from code 0, the single bits and code 31 gave 16600.7 MHz, 15.25 MHz off against the bench's limit of 15 MHz. The rows for bandwidth, peaking, lock time and the ramps got no value at fast.

A denser set of direct runs at fast and -40 C (code 0 and code 16 over the tuning range, code 31 at seven voltages and 16 other codes) showed that scaling the single bits with the band's frequency does not fit. Code 16 alone came out from 9 MHz high at 0.3 V to 7 MHz low at 2.0 V, and 10 of the 16 points that the derivation did not use missed by more than 5 MHz, up to 15 MHz. Reading periods 14 to 30 instead of 4 to 14 moved no error by more than 0.5 MHz, so the start-up of the short runs is not the cause.

## Cause

Each bank bit that is on pulls its two bias resistors to ground, and they hang from the varactor ladder's foot. An operating point at fast and -40 C puts the foot at 0.693 V with no bit on, 0.660 V with one, 0.615 V with two, 0.526 V with three, 0.400 V with four and 0.320 V with all five. Every varactor slice is biased from that ladder, so a code moves the varactors as a shift of vtune would. The bits therefore do not add, their shortfall grows with the number of bits that are on, and it changes with vtune along the varactors' curve. At 1.15 V the shortfall is 2.4% of the bank at code 15, 2.2% at code 31 and 0.3% at code 24.

## Fix

The bench now measures code 16 at 0.3, 0.64, 1.15 and 2.0 V as well as code 0 over the tuning range, and takes an operating point of the ladder foot at each of the 32 codes. Codes below 16 are built on code 0 and codes from 16 up on code 16. Bits 0 to 3 add their single-bit share at 1.15 V, scaled with vtune as bit 4's share scales. A last term stands for the shortfall. Its weight is fitted to code 31 at 0.3, 1.15, 1.66 and 2.0 V, linear in vtune between them, and below code 16 it is scaled to fit code 15 at 1.15 V.

Three measures of the shortfall were tried, each scaled to 1 at code 31. The number of bit pairs that are on understates it at code 30, which has four bits on. The part of the foot's fall that the single bits' falls do not add up to fits well at -40 C, but at 125 C the foot flattens near 0.2 V, the measure is larger at code 21 than at code 31, and code 21 came out 28 MHz high. The bench takes the mean of the two. The table gives the largest error over the checks (codes 21, 10, 7 and 30) of the fast corner's runs at -40, 27 and 125 C and of a run at typical and 27 C, which had code 16 at three voltages only.

| Measure of the shortfall | fast, -40 C | fast, 27 C | fast, 125 C | typical, 27 C |
|---|---|---|---|---|
| bit pairs | 10.0 MHz | 12.7 MHz | 11.4 MHz | 14.1 MHz |
| the foot's extra fall | 3.4 MHz | 7.6 MHz | 27.7 MHz | 6.6 MHz |
| mean of the two | 6.7 MHz | 8.2 MHz | 8.5 MHz | 9.7 MHz |

The old bench's scaling with the band's frequency, tried on a denser set of direct runs at fast and -40 C, missed 14 other codes by up to 16.9 MHz, at code 28 and 0.81 V.

The ladder's load is a property of the oscillator, not of the bench. It also shifts each band's tuning curve along vtune with the code, and it makes the tuning curves of neighbouring codes differ in shape.

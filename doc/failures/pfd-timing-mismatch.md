# PFD timing mismatch from slow internal edges

At slow with mismatch, the difference between the up and dn pulse widths spread by 8.3 ps rms over 40 detector copies, which set most of the static phase error. Switching mismatch on one device group at a time showed that the cross ties (0.3 ps rms) and the reset NOR (0.2 ps rms) hardly matter. The spread came from the devices that read the slow edges inside the reset loop: the sense inverters on the hold nodes (4.4 ps), the hold pull-ups and stacks (3.6 ps) and the arm pull-downs that turn on along the deliberately slow reset ramp (3.3 ps). A threshold offset on a slow ramp becomes a time offset, so these devices were widened (arm pull-down 0.7 to 2.8 um, hold pull-up 1.5 to 4 um, arm-gated stack device 1.6 to 3.2 um, sense inverter 2.4/1.2 to 6.4/3.2 um, drive inverter 2.4/1.2 to 4.8/2.4 um, pass gate doubled with it), and the NOR pull-up was widened from 1.6 to 2.4 um to bring the overlap back. Measured where the pump's gate drivers cross, the width difference now spreads by 6.3 ps rms over 24 copies against 10.4 ps before, and the arm and hold devices (5.2 ps) and the buffers (4.0 ps) still lead. The clock device of each evaluation stack stays at 1.6 um, because its gate is the fb load behind 1 kohm and a wider one delays the fb edge. The wider flops raised the blind time at slow to 627 ps, and a 1 um arm precharge device and 1 um reset pull-downs brought it back to 513 ps.

# Loop model settled off pump_offset_s with a mismatched pump

The model test of the static phase error, with the up current 8% above the down current and pump_offset_s at 12 ps, settled at 10.81 ps. The timing offset on the detector's fb input was computed from the mismatch offset overlap (Idn - Iup) / Iup, which holds only when fb settles late. With more up current fb settles early, and the balance of charge then gives overlap (Idn - Iup) / Idn. The offset now divides by the smaller of the two currents, and the test settles at 12.000 ps.

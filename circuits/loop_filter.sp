* Third-order loop filter

.subckt loop_filter in vtune gnd

* Zero branch
* R1 is rppd like the pump reference resistor, so pump current times R1 holds over the resistor corner.
* R1 is sized on the detector and pump charge per unit of phase near lock, about 1.5 times the static
* current, which puts the widest band at fast near 5.8 MHz.
XR1 in zero gnd rppd w=2u l=77.1u $ 10 kohm
XC1a zero gnd cap_cmim w=66.1u l=66.1u $ four plates of 6.56 pF, zero near 0.6 MHz for about 1.2 dB of peaking
XC1b zero gnd cap_cmim w=66.1u l=66.1u
XC1c zero gnd cap_cmim w=66.1u l=66.1u
XC1d zero gnd cap_cmim w=66.1u l=66.1u
Czero_wire zero gnd 10f

* Ripple capacitor
XC2 in gnd cap_cmim w=17.32u l=17.32u $ 0.45 pF

* Third pole near 90 MHz with the tuning load
* C3 stays under half of C2 to keep about 70 degrees of phase margin.
XR3 in vtune gnd rppd w=2u l=30.7u $ 4 kohm
XC3 vtune gnd cap_cmim w=11.5u l=11.5u $ 0.2 pF

.ends loop_filter

* Third-order loop filter

.subckt loop_filter in vtune gnd

* Zero branch
* R1 is rppd like the pump reference resistor, so pump current times R1 holds over the resistor corner.
XR1 in zero gnd rppd w=2u l=108.1u $ 14 kohm
XC1a zero gnd cap_cmim w=59.1u l=59.1u $ four plates of 5.25 pF
XC1b zero gnd cap_cmim w=59.1u l=59.1u
XC1c zero gnd cap_cmim w=59.1u l=59.1u
XC1d zero gnd cap_cmim w=59.1u l=59.1u
Czero_wire zero gnd 10f

* Ripple capacitor
XC2 in gnd cap_cmim w=17.32u l=17.32u $ 0.45 pF

* Third pole near 200 MHz
* C3 stays under half of C2 to keep about 70 degrees of phase margin.
XR3 in vtune gnd rppd w=2u l=30.7u $ 4 kohm
XC3 vtune gnd cap_cmim w=11.5u l=11.5u $ 0.2 pF

.ends loop_filter

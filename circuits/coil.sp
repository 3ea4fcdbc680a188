* Tank coil model

* Plain R, L and C because this is a model of the coil, not a circuit
.subckt coil p n ct

* Half windings, 0.25 nH each, Q from coil_q at 16 GHz
lhalf_p p mid_p 0.25n
rhalf_p mid_p ct {2*3.14159265*16e9*0.25e-9/coil_q}
lhalf_n n mid_n 0.25n
rhalf_n mid_n ct {2*3.14159265*16e9*0.25e-9/coil_q}

* Shunt capacitance of the winding to substrate
cshunt_p p 0 10f
cshunt_n n 0 10f
cshunt_ct ct 0 5f

.ends coil

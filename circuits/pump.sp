* Charge pump

* MOS junction areas are left to the kit (as=0), which computes them from w, l and ng.

* Invert at vdd
.subckt pump_inv a y vdd gnd
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends pump_inv

* Gate at vdd
.subckt pump_nand a b y vdd gnd
XPa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XPb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNa y a mid gnd sg13_lv_nmos w=1u l=0.13u
XNb mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends pump_nand

* Gate at vdd
.subckt pump_nor a b y vdd gnd
XPa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
XPb y b mid vdd sg13_lv_pmos w=2u l=0.13u
XNa y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XNb y b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
.ends pump_nor

* Drive a switch gate
* All four gates use this chain, each from one PFD pin, so the up and down pairs see the same edges.
.subckt pump_driver a y vdd gnd
XPa first a vdd vdd sg13_lv_pmos w=2u l=0.13u $ about 10 fF on the PFD pin
XNa first a gnd gnd sg13_lv_nmos w=1u l=0.13u
XPb second first vdd vdd sg13_lv_pmos w=8u l=0.13u
XNb second first gnd gnd sg13_lv_nmos w=4u l=0.13u
XPc y second vdd vdd sg13_lv_pmos w=32u l=0.13u $ about 0.15 pF through the coupling capacitor
XNc y second gnd gnd sg13_lv_nmos w=16u l=0.13u
.ends pump_driver

* Shift static bits to vcca
* Only static control bits go through it, because its rising edge takes about 0.5 ns at slow.
.subckt pump_shift in in_n high low vcca gnd
XNa a in gnd gnd sg13_hv_nmos w=6u l=0.45u $ overpowers the cross pair at a 1.14 V gate
XNb b in_n gnd gnd sg13_hv_nmos w=6u l=0.45u
XPa a b vcca vcca sg13_hv_pmos w=1u l=0.45u
XPb b a vcca vcca sg13_hv_pmos w=1u l=0.45u
XIan high a gnd gnd sg13_hv_nmos w=1u l=0.45u
XIap high a vcca vcca sg13_hv_pmos w=2u l=0.45u
XIbn low b gnd gnd sg13_hv_nmos w=1u l=0.45u
XIbp low b vcca vcca sg13_hv_pmos w=2u l=0.45u
.ends pump_shift

* Amplify rail to rail
* Two five-transistor stages share one output, so one input pair works wherever the other runs out of headroom.
.subckt pump_amp inp inn out nbias pbias vcca gnd units=3
XN1 nd inp ntail gnd sg13_hv_nmos w=10u l=1u
XN2 out inn ntail gnd sg13_hv_nmos w=10u l=1u
XP3 nd nd vcca vcca sg13_hv_pmos w={8u*units} l=1u ng={units} $ Vsg near 1 V, so the pair keeps its headroom up to 2.2 V
XP4 out nd vcca vcca sg13_hv_pmos w={8u*units} l=1u ng={units}
XNt ntail nbias gnd gnd sg13_hv_nmos w={12u*units} l=2u ng={units} $ 8.3 uA a finger

XP1 pd inp ptail vcca sg13_hv_pmos w=20u l=1u
XP2 out inn ptail vcca sg13_hv_pmos w=20u l=1u
XN3 pd pd gnd gnd sg13_hv_nmos w={3u*units} l=1u ng={units}
XN4 out pd gnd gnd sg13_hv_nmos w={3u*units} l=1u ng={units}
XPt ptail pbias vcca vcca sg13_hv_pmos w={4u*units} l=2u ng={units} $ 8.3 uA a finger
.ends pump_amp

.subckt pump up up_n dn dn_n cp_en force_down vt_preset trim0 trim1 icp vpreset out vcca vdd gnd

* Mirror the reference with trim
* Every NMOS mirror finger is 12u/2u at 8.3 uA. Twelve diode fingers take the 100 uA of icp at code 0,
* and trim codes 1, 2 and 3 leave 11, 13 and 10 fingers (+9.1%, -7.7% and +20%).
XDref icp icp gnd gnd sg13_hv_nmos w=120u l=2u ng=10
XDa icp icp sa gnd sg13_hv_nmos w=12u l=2u
XDb icp icp sb gnd sg13_hv_nmos w=12u l=2u
XDc icp icp sc gnd sg13_hv_nmos w=12u l=2u
XSa sa trim_a gnd gnd sg13_lv_nmos w=4u l=0.13u $ a few mV drop
XSb sb trim_b gnd gnd sg13_lv_nmos w=4u l=0.13u
XSc sc trim_c gnd gnd sg13_lv_nmos w=4u l=0.13u
Cicp_wire icp gnd 10f

* Decode trim
XItrim0 trim0 trim0_n vdd gnd pump_inv
XItrim1 trim1 trim1_n vdd gnd pump_inv
XGa trim0 trim1 trim_a vdd gnd pump_nand
XGb trim0 trim_b vdd gnd pump_inv
XGc trim0 trim1_n trim_c vdd gnd pump_nor

* Decode enables
XIfd force_down force_n vdd gnd pump_inv
XGup cp_en force_n up_enable_n vdd gnd pump_nand
XIup up_enable_n up_enable vdd gnd pump_inv
XGdn cp_en force_down down_disable vdd gnd pump_nor
XIpre vt_preset preset_n vdd gnd pump_inv
XLup up_enable up_enable_n up_enable_hv up_disable_hv vcca gnd pump_shift
XLpre vt_preset preset_n preset_hv preset_hv_n vcca gnd pump_shift

* Bias the PMOS tails
XBn pbias icp gnd gnd sg13_hv_nmos w=36u l=2u ng=3
XBp pbias pbias vcca vcca sg13_hv_pmos w=12u l=2u ng=3 $ 4u/2u fingers match the amplifier tails
Cpbias_wire pbias gnd 5f

* Sink the down current
* The RC isolates the 36-finger gate from switching kicks and lets down_disable pull it to ground.
XRdg icp ngate gnd rppd w=1u l=76u $ 20 kohm
XCdg ngate gnd cap_cmim w=25.8u l=25.8u $ 1 pF
XNdis ngate down_disable gnd gnd sg13_hv_nmos w=1u l=0.45u
XMdn ndown ngate gnd gnd sg13_hv_nmos w=432u l=2u ng=36 $ 300 uA
Cndown_wire ndown gnd 3f

* Steer the down current
* The down gates are coupled like the up gates, so both switches turn on at mid-swing and the pulse widths match.
* The out gate is driven from dn_n and the idle gate from dn, the mirror of the up pair, so each pair crosses where one rising and one falling chain meet.
XSdo out gate_down_out ndown gnd sg13_hv_nmos w=40u l=0.45u $ Vgs near 1 V at 300 uA
XSdi vbuf gate_down_idle ndown gnd sg13_hv_nmos w=40u l=0.45u
XIdo dn_n kick_down_out vdd gnd pump_driver
XIdi dn kick_down_idle vdd gnd pump_driver
XKdo kick_down_out gate_down_out cap_cmim w=20u l=20u $ 0.6 pF, the same as the up side
XKdi kick_down_idle gate_down_idle cap_cmim w=20u l=20u
XRgdo down_bias_low gate_down_out gnd rhigh w=0.5u l=73.5u $ 200 kohm
XRgdi down_bias_high gate_down_idle gnd rhigh w=0.5u l=73.5u
Cgdo_wire gate_down_out gnd 5f
Cgdi_wire gate_down_idle gnd 5f

* Bias the down gates at 0.57 and 0.18 of vcca
XRd1 vcca down_bias_high gnd rhigh w=0.5u l=79.1u
XRd2 down_bias_high down_bias_low gnd rhigh w=0.5u l=71.7u
XRd3 down_bias_low gnd gnd rhigh w=0.5u l=33.1u
XCdh down_bias_high gnd cap_cmim w=18u l=18u
XCdl down_bias_low gnd cap_cmim w=18u l=18u

* Hold the down source on
* The coupled gates cannot hold a level, so force_down has its own switch and clamps the idle gate.
XSdf out force_down ndown gnd sg13_hv_nmos w=40u l=0.45u $ passes 300 uA down to about 0.3 V
XNfi gate_down_idle force_down gnd gnd sg13_hv_nmos w=2u l=0.45u $ against 200 kohm

* Source the up current
XMup nup gate_up vcca vcca sg13_hv_pmos w=480u l=1u ng=30 $ 300 uA
XPen gate_up up_enable_hv vcca vcca sg13_hv_pmos w=2u l=0.45u $ outdrives the 25 uA servo output
Cnup_wire nup gnd 3f
Cgup_wire gate_up gnd 5f

* Steer the up current
* Thick-oxide logic takes about 0.3 ns a stage at slow, so the 1.2 V edges reach the gates through capacitors.
* Each gate swings about 0.95 V from its own bias, and the two biases sit 0.42 vcca apart, so the pair steers fully.
XSuo out gate_up_out nup nup sg13_hv_pmos w=40u l=0.45u $ Vsg near 1 V at 300 uA, own well
XSui vbuf gate_up_idle nup nup sg13_hv_pmos w=40u l=0.45u
XIuo up kick_out vdd gnd pump_driver
XIui up_n kick_idle vdd gnd pump_driver
XKo kick_out gate_up_out cap_cmim w=20u l=20u $ 0.6 pF against about 0.1 pF of gate
XKi kick_idle gate_up_idle cap_cmim w=20u l=20u
XRgo bias_high gate_up_out gnd rhigh w=0.5u l=73.5u $ 200 kohm, 0.14 us against duty changes
XRgi bias_low gate_up_idle gnd rhigh w=0.5u l=73.5u
Cguo_wire gate_up_out gnd 5f
Cgui_wire gate_up_idle gnd 5f

* Bias the up gates at 0.80 and 0.38 of vcca
XRb1 vcca bias_high gnd rhigh w=0.5u l=18.4u
XRb2 bias_high bias_low gnd rhigh w=0.5u l=38.6u
XRb3 bias_low gnd gnd rhigh w=0.5u l=34.9u
XCbh bias_high gnd cap_cmim w=18u l=18u
XCbl bias_low gnd cap_cmim w=18u l=18u

* Copy the branch at one third
XMdr rdown icp gnd gnd sg13_hv_nmos w=144u l=2u ng=12 $ 100 uA
XSdr vrep down_bias_high rdown gnd sg13_hv_nmos w=13.3u l=0.45u $ down_bias_high is the on level
XMur rup gate_up vcca vcca sg13_hv_pmos w=160u l=1u ng=10 $ one third of XMup
XSur vrep bias_low rup rup sg13_hv_pmos w=13.3u l=0.45u $ bias_low is close to the on level
Cvrep_wire vrep gnd 3f

* Servo up to down
* The Miller capacitor splits the poles of the amplifier and the replica PMOS, which gains about 40 dB on its own.
XAservo vrep out gate_up icp pbias vcca gnd pump_amp units=3
XCmiller gate_up vrep cap_cmim w=36.5u l=36.5u $ 2 pF

* Hold the idle branch at out
XAbuf out vbuf vbuf icp pbias vcca gnd pump_amp units=6
XCvb vbuf gnd cap_cmim w=25.8u l=25.8u $ 1 pF holds vbuf through a pulse
Cvbuf_wire vbuf gnd 5f

* Preset the filter
* The buffer stays on, because a buffer with its tails switched off leaves floating nodes that stall the operating point.
XApre vpreset preset_buffer preset_buffer icp pbias vcca gnd pump_amp units=12
XSp out preset_hv preset_buffer gnd sg13_hv_nmos w=10u l=0.45u $ about 0.9 kohm at 1.15 V

.ends pump

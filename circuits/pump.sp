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

* Gate at vdd, y = NOT((a AND enable) OR force)
* enable and force are static, so their series devices are 20 to 30 times wider than those of a. a keeps close to
* the gate and drain of the 3.6u/1.8u inverter this gate replaced, because the Miller kick at y sets the oxide
* figure at fast. The parallel devices only hold y while the pin moves.
.subckt pump_aoi a enable force y vdd gnd
XPf high force vdd vdd sg13_lv_pmos w=114u l=0.13u
XPa y a high vdd sg13_lv_pmos w=3.8u l=0.13u
XPe y enable high vdd sg13_lv_pmos w=2u l=0.13u
XNa y a low gnd sg13_lv_nmos w=1.8u l=0.13u
XNe low enable gnd gnd sg13_lv_nmos w=36u l=0.13u
XNf y force gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends pump_aoi

* Drive a switch gate
* All four gates use this chain, each from one PFD pin, so the up and down pairs see the same edges.
* The down gates take a smaller last stage, which leaves the second stage less load at slow.
* At fast the PFD pin overshoots vdd by about 90 mV for 15 ps at each falling edge. The first stage takes
* the pin through a resistor, which filters the overshoot at its gate and slows the edge that couples into its output.
* The pump disables a gate by its first stage, enable low for an output high and force high for an output low,
* so all four chains keep the same gate and load.
.subckt pump_driver a enable force y second vdd gnd output_width=22u
XRin a input gnd rppd w=0.5u l=2.5u $ 1.4 kohm into 5.6 um of gate
XAfirst input enable force first vdd gnd pump_aoi
XPb second first vdd vdd sg13_lv_pmos w=10u l=0.13u $ fan-out under 3, at 4 a 200 ps pulse is swallowed at slow
XNb second first gnd gnd sg13_lv_nmos w=5u l=0.13u
XPc y second vdd vdd sg13_lv_pmos w={output_width} l=0.13u $ about 0.15 pF through the level shift
XNc y second gnd gnd sg13_lv_nmos w={output_width/2} l=0.13u
.ends pump_driver

* Shift a pin onto an up gate
* The resistors hold the gate at 0.375 vcca plus five eighths of the driver output, so both levels are set at DC.
* The capacitors divide the edge in about the same ratio. The switch gate charge is far from linear, so the
* pad is trimmed for the charge of a short pulse, and the divider is kept low enough in resistance
* (5.6 ns with the gate) that what the nonlinear charge leaves on the gate has gone within three cycles.
.subckt pump_level_up a enable force gate vcca vdd gnd
XIdrive a enable force kick second vdd gnd pump_driver
XRs kick gate gnd rhigh w=2.25u l=28.86u $ 18 kohm, 11 kohm from the gate to either side, 65 um2 for 0.5% sigma on the on level
XRb vcca gate gnd rhigh w=2.25u l=47.88u $ 30 kohm
XCs kick gate cap_cmim w=15u l=15u $ 0.34 pF
XCp gate gnd cap_cmim w=8.6u l=8.6u $ 111 fF, holds the 10% up charge at slow above 0.9 of ideal
.ends pump_level_up

* Shift a pin onto a down gate
* The gate sits at 0.375 base plus five eighths of the driver output. The pump sets base so that the on level
* is the down rail, so the off level is the rail less 0.625 vdd and the edge, which swings the same 0.625 vdd,
* lands on the rail at every corner. The restore output follows the kick and drives the restore switch of the
* other gate.
.subckt pump_level_down a enable force gate restore base vdd gnd
XIdrive a enable force kick second vdd gnd pump_driver output_width=18u $ 22u swallows more of a 200 ps pulse at slow
XPr restore second vdd vdd sg13_lv_pmos w=3u l=0.13u $ turns the restore switch on within a 200 ps pulse at fast
XNr restore second gnd gnd sg13_lv_nmos w=1.5u l=0.13u
XRs kick gate gnd rhigh w=1u l=12.18u $ 18 kohm
XRb base gate gnd rhigh w=1u l=20.2u $ 30 kohm, 11 kohm from the gate as on the up side
XCs kick gate cap_cmim w=15u l=15u $ 0.34 pF
XCp gate gnd cap_cmim w=5.8u l=5.8u $ 50 fF, centres the 10% duty charge between slow and fast and the balance points at slow
.ends pump_level_down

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
XIdn down_disable down_enable vdd gnd pump_inv
XIpre vt_preset preset_n vdd gnd pump_inv
XLpre vt_preset preset_n preset_hv preset_hv_n vcca gnd pump_shift

* Bias the PMOS tails
XBn pbias icp gnd gnd sg13_hv_nmos w=36u l=2u ng=3
XBp pbias pbias vcca vcca sg13_hv_pmos w=12u l=2u ng=3 $ 4u/2u fingers match the amplifier tails
Cpbias_wire pbias gnd 5f

* Sink the down current
* The RC isolates the 36-finger gate from switching kicks.
XRdg icp ngate gnd rppd w=1u l=76u $ 20 kohm
XCdg ngate gnd cap_cmim w=25.8u l=25.8u $ 1 pF
XMdn ndown ngate gnd gnd sg13_hv_nmos w=432u l=2u ng=36 $ 300 uA
Cndown_wire ndown gnd 3f

* Steer the down current
* The out gate is driven from dn_n and the idle gate from dn, the mirror of the up pair, so each pair crosses where one rising and one falling chain meet.
XSdo out gate_down_out ndown gnd sg13_hv_nmos w=40u l=0.45u $ Vgs near 1 V at 300 uA, 0.27 V of saturation at slow
XSdi vbuf gate_down_idle ndown gnd sg13_hv_nmos w=40u l=0.45u
XLdo dn_n vdd down_disable gate_down_out restore_down_out down_base vdd gnd pump_level_down
XLdi dn down_enable gnd gate_down_idle restore_down_idle down_base vdd gnd pump_level_down
Cgdo_wire gate_down_out gnd 5f
Cgdi_wire gate_down_idle gnd 5f

* Restore the on level of the down gates
* The capacitive edge left a short pulse's gate up to 0.1 V above the DC on level, and ndown followed it, so the
* out branch charged the ndown node on every short pulse (17% extra charge at 10% duty at fast). Each gate is tied
* to one rail while the other gate's restore output is low, so both gates sit at the same on level for any pulse width.
* Every switch is thick oxide, because the rail reaches 1.15 V at slow. The two that move take part of their
* channel charge from the gate they restore, and the down pads are trimmed for it.
XRso gate_down_out restore_down_idle out_rail down_rail sg13_hv_pmos w=30u l=0.45u $ about 0.7 kohm at slow
XRsi gate_down_idle restore_down_out idle_rail down_rail sg13_hv_pmos w=30u l=0.45u
XRsf idle_rail force_down down_rail down_rail sg13_hv_pmos w=120u l=0.45u $ static, opens at force_down, so XNfi need not fight XRsi
XRsd out_rail gnd down_rail down_rail sg13_hv_pmos w=120u l=0.45u $ matches XRsf in the out path
XCrail down_rail gnd cap_cmim w=36.5u l=36.5u $ 2 pF, about 20 mV dip per edge at slow

* Set the down rail from a copy of the switch
* A third of a down switch carries a third of the current above a resistor, so ndown sits near the resistor's
* drop at every corner and the rail follows the switch's own Vgs.
XPrail down_rail pbias vcca vcca sg13_hv_pmos w=48u l=2u ng=12 $ 100 uA
XSrail down_rail down_rail rail_source gnd sg13_hv_nmos w=13.3u l=0.45u $ a third of XSdo
XRrail rail_source gnd gnd rppd w=2u l=13.62u $ 1.8 kohm, ndown 0.19 V at slow, leaves the switch 0.1 V above saturation at 0.555 V

* Servo the down gates' base onto the rail
* The copy is a gate divider with its kick held at vdd. The dividers draw up to 26 uA from base at slow and
* return up to 14 uA at fast, which the amplifier's own output cannot carry at useful gain, so a PMOS stage
* drives base.
XRcopy_kick vdd down_copy gnd rhigh w=2.25u l=28.86u $ 18 kohm
XRcopy_base down_base down_copy gnd rhigh w=2.25u l=47.88u $ 30 kohm
XAbase down_copy down_rail base_gate icp pbias vcca gnd pump_amp units=1
XPbase down_base base_gate vcca vcca sg13_hv_pmos w=10u l=1u $ 60 uA at slow with its gate 1.34 V below vcca, inside the amplifier's swing
XNbase down_base icp gnd gnd sg13_hv_nmos w=48u l=2u ng=4 $ 33 uA, twice what the dividers return at fast
XCbase_miller base_gate down_base cap_cmim w=25.8u l=25.8u $ 1 pF
XCbase down_base gnd cap_cmim w=25.8u l=25.8u $ 1 pF

* Hold the down source on
* force_down has its own switch and grounds the idle gate, so the detector pins need not move.
XSdf out force_down ndown gnd sg13_hv_nmos w=40u l=0.45u $ passes 300 uA down to about 0.3 V
XNfi gate_down_idle force_down gnd gnd sg13_hv_nmos w=8u l=0.45u $ against 9.4 kohm

* Source the up current
XMup nup gate_up vcca vcca sg13_hv_pmos w=480u l=1u ng=30 $ 300 uA
Cnup_wire nup gnd 3f
Cgup_wire gate_up gnd 5f

* Steer the up current
XSuo out gate_up_out nup nup sg13_hv_pmos w=40u l=0.45u $ Vsg near 1.1 V at 300 uA, leaves XMup 0.4 V at slow, own well
XSui vbuf gate_up_idle nup nup sg13_hv_pmos w=40u l=0.45u
XLuo up up_enable gnd gate_up_out vcca vdd gnd pump_level_up
XLui up_n vdd up_enable_n gate_up_idle vcca vdd gnd pump_level_up
Cguo_wire gate_up_out gnd 5f
Cgui_wire gate_up_idle gnd 5f

* Copy the up on level
* The divider is an up gate's own with its driver held at the on level, for the replica switch.
XRuh vcca up_on gnd rhigh w=2.25u l=47.88u
XRul up_on gnd gnd rhigh w=2.25u l=28.86u
XCuo up_on gnd cap_cmim w=18u l=18u

* Copy the branch at one third
XMdr rdown icp gnd gnd sg13_hv_nmos w=144u l=2u ng=12 $ 100 uA
XSdr vrep down_rail rdown gnd sg13_hv_nmos w=13.3u l=0.45u
XMur rup gate_up vcca vcca sg13_hv_pmos w=160u l=1u ng=10 $ one third of XMup
XSur vrep up_on rup rup sg13_hv_pmos w=13.3u l=0.45u
Cvrep_wire vrep gnd 3f

* Sense out through a low-pass
* A long pulse into the filter moves out by about 0.5 V within the cycle, and the servo fed from out directly
* turned that into a 25 to 45% error of the up current, so the servo and the idle buffer see out through 20 ns.
XRsense out out_sense gnd rhigh w=0.5u l=84.5u $ 250 kohm, 20 ns with the capacitor
XCsense out_sense gnd cap_cmim w=7.2u l=7.2u $ 79 fF, under a fifth of C2, so the branch costs the loop little phase

* Servo up to down
* The Miller capacitor splits the poles of the amplifier and the replica PMOS, which gains about 40 dB on its own.
XAservo vrep out_sense gate_up icp pbias vcca gnd pump_amp units=3
XCmiller gate_up vrep cap_cmim w=36.5u l=36.5u $ 2 pF

* Hold the idle branch at out
* At a long up or down duty it carries most of the idle current of the other side, so each tail takes 167 uA.
XAbuf out_sense vbuf vbuf icp pbias vcca gnd pump_amp units=20
XCvb vbuf gnd cap_cmim w=47u l=47u $ 3.3 pF keeps the bandwidth that units=6 had with 1 pF
Cvbuf_wire vbuf gnd 5f

* Preset the filter
* The buffer stays on, because a buffer with its tails switched off leaves floating nodes that stall the operating point.
XApre vpreset preset_buffer preset_buffer icp pbias vcca gnd pump_amp units=12
XSp out preset_hv preset_buffer gnd sg13_hv_nmos w=10u l=0.45u $ about 0.9 kohm at 1.15 V

.ends pump

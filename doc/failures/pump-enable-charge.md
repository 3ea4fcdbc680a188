# Pump enable charge

## What was seen

The review of the pump round (design review, row 23) ran the detector, converter, pump and filter with the pump held off and the preset on, as in POWER_UP and CALIBRATE, and raised cp_en with vt_preset falling on one edge, as pll_ctrl does when it enters ACQUIRE, with fb at the balance point. At slow 6.0 pC flowed into the filter in the first 200 ns, C1 rose from 1.104 to 1.306 V and vtune peaked at 1.736 V, above the slow high threshold of 1.610 V. At fast the charge was 2.56 pC. The loop model switches the pump at once, and the loop benches start with the pump on, so nothing had seen it.

## Cause

The pump disabled itself by starving its sources. While cp_en was low, XNdis grounded the down source's gate through its 20 kohm isolation resistor and took 22 to 32 uA from icp, so every mirror of the pump ran low, and XPen pulled gate_up to vcca against the up servo. After the edge the down source came back through 20 kohm into 1 pF and its 432u/2u gate over about 300 ns, while the up servo started from its rail.

## Fix

The pump is now disabled by steering. Every source, mirror and servo stays biased, and both currents flow into the idle branch, so the disabled pump is the enabled pump with up and dn low. The first stage of each switch driver is a gate y = NOT((pin AND enable) OR force), and the decode forces the four drivers into their idle states. XNdis, XPen and the up-enable level shifter are gone, and nothing on icp depends on cp_en.

| Driver | Pin | enable | force | Disabled state |
|---|---|---|---|---|
| up out (XLuo) | up | up_enable | ground | gate high, switch off |
| up idle (XLui) | up_n | vdd | up_enable_n | gate low, switch on |
| down out (XLdo) | dn_n | vdd | down_disable | gate low, switch off |
| down idle (XLdi) | dn | down_enable | ground | gate high, switch on |

While disabled, nup, ndown, the restore switches and down_rail sit in their idle state, and the preset drives the filter through XSp with both out switches off. force_down still disables the up side only, and its own switch XSdf with XNfi on the idle down gate pulls vtune down, with cp_en high or low. In force_down the up current flows into the idle buffer, which then rises towards nup (1.60 V at slow), since the down idle switch is off. A copy of the pump_events deck at slow with its controls edited (not a row) pulled out from 1.15 to 0.06 V in a 24 ns force_down pulse with cp_en high and again with cp_en low and the preset off.

The enable and force inputs are static, so their series devices are 20 to 30 times wider than the pin devices, and the pin devices keep the 3.6u/1.8u of the inverter they replace. An equal-drive gate with 5.2u/2.2u pin devices matched the chain's delays but raised the Miller kick at the first stage's output, which took the pump_oxide row to 1.328 V at fast.

## Figures

The row pump_enable_charge reads the net charge into the filter over the 500 cycles after cp_en rises, less 500 times the mean charge of the last 50 cycles, and holds it within 0.5 pC. The bench starts from the operating point with the pump off and the preset on, places fb at the balance point at 1.15 V from two probes, and checks that the last 50 cycles agree with the 50 before them within 0.5 fC a cycle. Each run is `signoff sim signoff/pll16g.toml pump_events --corner C` on the schematic, with the deck of commit f5399e2 on the design of commit aa742a0. The tt and fast runs used that deck with a 0.1 fC acceptance, which they also meet.

| Corner | fb held at, ps | Charge in 500 cycles, pC | Settled pump, pC | pump_enable_charge, pC | Last 50 cycles against the 50 before, fC |
|---|---|---|---|---|---|
| slow | -5.3 to -5.0 | 0.142 | 0.099 | 0.044 | -0.20 |
| tt | 4.8 to 5.0 | -0.600 | -0.622 | 0.021 | -0.08 |
| fast | 15.5 to 16.0 | -0.155 | -0.133 | -0.022 | 0.005 |

The review's 6.0 pC at slow came from the old disable in the first 200 ns. With a 20 ps step cap on the probes and the enable run, a copy of the deck at fast gave -0.013 pC against -0.022 pC without one, and took 765 s of processor time against 514 s. fb held within 0.5 ps over the window at every corner, so the converter's coupling had settled before the edge, and within 1 ps of the probes' balance point, because the probes and the enable run both run without a step cap.

The first stage with 3.8u/1.8u pin devices left 200 ps pulses at slow slightly short. The 10% up duty ratio at slow read 0.882, against 0.898 on commit d41e513, which itself had fallen from 0.914 when the sense branch went to 250 kohm into 79 fF. The up pads went from 121 to 111 fF, which gives 0.913 and moves the balance points at slow by about -4.5 ps.

The duty rows on the same design (`signoff sim signoff/pll16g.toml pump_duty --corner C -j 1`, schematic, commit aa742a0) are in the table.

| pump_duty | slow | tt | fast |
|---|---|---|---|
| up 10, 50, 90% | 0.913, 0.982, 0.946 | 0.973, 0.991, 0.927 | 0.966, 0.999, 0.920 |
| down 10, 50, 90% | 0.936, 0.995, 0.993 | 1.069, 0.999, 0.989 | 1.080, 1.000, 0.990 |

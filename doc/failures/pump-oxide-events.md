# Pump oxide over control events

## What was seen

The pump_oxide row reads the thin-oxide stress only over the settled part of the pump bench's held phases, and that bench never moves cp_en, force_down, vt_preset or the trim bits (design review, row 24). In the review's run of the enable edge at fast, with the control bits driven by 30 ps edges through 1 kohm, the largest stress was 1.337 V, from force_down to a node of the down-disable NOR, just after the cp_en edge. The supply ramp and the preset alone gave 1.263 V, and slow gave 1.246 V.

## Cause

The pump bench never moved the control bits and read only after its settling cycles, so no row saw the edges of cp_en, force_down, vt_preset or the trim bits, nor the supply ramp. The review's figure sat on a node of the down-disable NOR just after the cp_en edge, and that case was not run again on the old design.

## Fix

The bench pump_events drives every control bit as pll_ctrl does, through an sg13g2_buf_1 at vdd with 5 fF of wire, each edge 0.3 ns after a rising reference edge, since clk125 is the reference divided by four. It reads the gate-to-drain and gate-to-source voltage of all 77 thin-oxide devices of the pump over three runs: every supply and bias ramped from zero over 100 ns with every bit low; an edge run with a 10 ps step cap from the pump-off state with the preset on, through cp_en rising with vt_preset falling, the trim bits stepping through codes 1, 2, 3 and 0 one clk125 cycle apart, a 24 ns force_down pulse, and cp_en falling with vt_preset rising; and the 500 cycles of the enable run (see the note on the pump enable charge). The row pump_oxide_events holds the largest at 1.32 V. pump_oxide stays on the settled held phases at the three tuning voltages.

With the disable by steering, the down-disable NOR drives only the down out driver's static input, and the buffer's edge is slower than 30 ps through 1 kohm, so no control gate sets the figure. It is set at fast by the first stage of the idle down driver, whose output overshoots vdd as the PFD's dn pin rises, while the pump is off just after cp_en falls, 2 mV above the 1.3165 V that the pump bench reads in normal operation. In an earlier run with cp_en rising 0.5 ns before a reference edge, which pll_ctrl's timing never gives, the up out driver's first stage, half enabled as the PFD's up pin rose, reached 1.325 V.

## Figures

Each run is `signoff sim signoff/pll16g.toml pump_events --corner C` on the schematic, with the deck of commit f5399e2 on the design of commit aa742a0 (tt and fast with the same deck before its acceptance of the enable charge was widened, which does not touch the oxide read). The largest stress is in V, with the device where it occurs.

| Corner | Supply ramp | Edge run | Enable run, 500 cycles | pump_oxide_events, where |
|---|---|---|---|---|
| slow | 1.144 | 1.211 | 1.186 | 1.211, up idle driver's first stage in the force_down pulse |
| tt | 1.203 | 1.258 | 1.255 | 1.258, idle down driver's first stage as cp_en falls |
| fast | 1.263 | 1.318 | 1.317 | 1.318, idle down driver's first stage as cp_en falls |

The margin at fast is 2 mV, as for pump_oxide (3.5 mV). Both are set by the Miller kick of the drivers' first stage, which keeps the pin devices of the 3.6u/1.8u inverter it replaced.
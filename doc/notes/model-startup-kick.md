# Model start-up with the kick capacitor

**Seen.** With the kick capacitor from `vdd` to `st`, the start node no longer sits at 0 V while the stack charges
its channel. On the 20 ns ramp it reaches about 1.4 V within 50 ns at tt, and the injector fires at once. The
model's old start-up (a stack delay, then `st` charging from 0 V at I over C) was fitted from that ramp. Run on the
new start-up schematic at tt (the model and fit of the commit before, in a scratch copy), its fit stopped with
"the start node fired 1.32e-08 s before its own charge could take it there", so `model_startup` gave no figure.

**Cause.** The old model had no path from the supply edge into `st`. On a fast ramp the kick alone decides when
the injector fires, and the stack adds nothing for tens of microseconds (the 31-segment stack is an RC line that
settles in about 100 us).

**Fix.** The model now moves the start node by the kick's share of every supply step, C_KICK / (C_KICK + C_START),
and pulls it toward the supply through the stack with a first-order lag, TAU_STACK. The discharge holds it at vss
once the core is live, and below 0 V it is clamped, as the discharge's drain junction clamps it. The fit
(`model/decks/startup.spice`) runs three parts side by side:

| Part | Stimulus | Gives |
|---|---|---|
| Slow | supply ramp over 1 ms, core dead | V_INJECT (st where the injector sinks 1 uA) and TAU_STACK from the lag of st behind the supply there |
| Fast | supply ramp in 20 ns, core live from 20 us | the kick's share (st 50 ns after the ramp over the supply), the live pull-up at two supplies |
| Copy of `xc_kick` | 1 V/us ramp | C_KICK, and with the share, C_START |

On the slow ramp the kick carries a share of the rise as well, so the lag is (1 - share) times the slope times
TAU_STACK, and the fit divides by that. The core's own fit is started by a copy of the kick (C_KICK from an edge
onto C_START, with the discharge and injector copies), not by a current into the node.

**Result.** On the schematic start-up at tt (`signoff sim` of `model_startup` in a scratch copy, before the
start-up was redrawn): C_KICK 102 fF, C_START 26.6 fF, TAU_STACK 157 us, V_INJECT 0.619 V. The model's core
start is 3.04 us against 3.41 us for the transistors (-10.9%, within the 20% of `model_startup`).

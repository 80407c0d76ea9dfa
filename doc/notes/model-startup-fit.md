# Start-up fit of the model: the core block started by its own supply ramp

**Seen.** A first run of the core alone for the fit, with the trim array's gate load on vbp and vcp as capacitors
to ground (as `core_block` has it), started on the 20 ns supply ramp without any start-up: 11 uA at 0.5 us. In
the whole circuit the core stays dead until the injector fires at about 3.3 us at tt.

**Cause.** The trim array's gates are PMOS gates, whose capacitance returns to vdd through the channel and the
n-well. Capacitors to ground hold vbp and vcp low while vdd rises, which turns the core's PMOS mirror on. For the
DC and 2 ms runs that use those capacitors it makes no difference.

**Fix.** The model's core run returns the load to vdd. The core then stays dead after the ramp until the bench copy
of the start-up fires, as in the whole circuit.

**Also seen.** The start node does not rise at the pull-up current over its own capacitance from the supply ramp.
The 11-segment stack must first charge its own channel, a distributed RC line, which takes about 3 us at tt. The
model therefore has a stack delay (`T_STACK`) before the start node charges at I over C, with C taken from the
node's slope just below the injector threshold. With that, the model's start-up time was within 2.4% of the
transistors' at every corner.

# Start benches that started the core by themselves

**Seen.** `core_ramp` and `core_block` stood for the trim array's gate load with capacitors from `vbp` and `vcp`
to vss. With the start-up's injector removed, the core still started on the 2 ms ramp at tt, ss_cold and
ff_hot, so `core_start_slow_ramp` could not fail.

**Cause.** As the supply ramps, a capacitor to vss holds `vbp` near 0 V while vdd rises, which opens the core's
PMOS mirror exactly as the injector would. The array's gates really return to its PMOS sources at vdd, where
the same charge holds `vbp` near vdd and the core stays in its zero-current state.

**Fix.** The load capacitors of `core_ramp`, `core_block` and the model's core deck return to vdd. With the
injector removed in the schematic and the drawn block (the planted fault `startup_injector_missing`),
`core_ramp` gave 7.4e-5, 5.7e-6 and 1.5e-4 uA of core current at tt, ss_cold and ff_hot
(`signoff sim signoff/maiden_bias.toml core_ramp --corner tt,ss_cold,ff_hot` on a patched copy), against
7.15 to 13.93 uA with the injector. The core did not start without its injector at any of the three corners.

# Core resistor at a width the kit does not draw

**Seen.** mb_core used res_high_po at 1 um wide. The kit's Magic generators draw res_high_po only at 0.35, 0.69,
1.41, 2.85 and 5.73 um, the widths at which its models are characterised, so the core could not be drawn as it
was simulated.

**Fix.** The resistor is sky130_fd_pr__res_high_po_1p41. At 26 um it gave 10.36 uA at tt and at 27 um 9.87 uA,
because the 1p41 model has its own sheet and end resistance and temperature coefficients. At 26.7 um the core
gives 10.01 uA at tt (code 128), 7.15 uA at ss_cold (code 179) and 13.93 uA at ff_hot (code 95), from
`signoff sim signoff/maiden_bias.toml wake_fast core_ramp --corner tt,ss_cold,ff_hot --samples 0`.

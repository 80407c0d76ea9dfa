# Model mirror gain taken at the wrong current

**Seen.** The first model fit put the mirror's gain at the trim current of code 128. At tt the model calibrated to
the transistors' code, 128, but at ss_cold it ended on code 193 against the transistors' 179, and at ff_hot on
91 against 95 (`signoff sim` of `model_startup` at the three corners, a scratch configuration with the drawn
blocks' layout keys, 2026-12-25).

**Cause.** The output and sense copies of `mb_mirror` are not linear in their input. Over a 5% step about
2.5 uA, their current moves by 1.15 to 1.22 times the step (the exponent of a power law), because the cascode
bias branches do not scale with the input. At ss_cold the core is 7.15 uA, so code 128 feeds the mirror only
1.83 uA. There the gain is 3.62, while at the 2.56 uA of the calibrated code it is 3.89. A gain fitted at one
current and used at another is 8% off.

**Fix.** The mirror run now feeds 2.5 uA, the trim current of a calibrated 10 uA output, at every corner. The model
keeps the gain there and a power law about it, with the exponent from the 5% step. The model then calibrated to
the transistors' code and output at all three corners: 128, 179 and 95, and within 0.02 uA.

**Later.** The bend came from the mirror's diode, which was L = 2 against the copies' 6.66 and was not cascoded on
its NMOS side (design note "Bend of the trim transfer in the steered mirror"). With the steered mirror the fit at
tt gives one copy gain of 3.991 and an exponent of 1.0025 (`signoff sim signoff/maiden_bias.toml model_startup
--corner tt --schematic`), so the model's law is now a plain ratio.

# Flow of mb_sar: the SystemVerilog reader and the slack parser

**Seen.** The stock flow's synthesis stopped at the size casts of `mb_sar.sv` (`HOLD_WIDTH'(2)`). Separately, the
first parser of the timing log took `hold_ns = INF` as a number, which the test of a garbled log caught.

**Cause.** Yosys's own Verilog front end does not read SystemVerilog size casts. Python's `float` reads "inf".

**Fix.** The flow reads the RTL through the slang front end (`SYNTH_HDL_FRONTEND = slang`), with the RTL
unchanged. `flow/reports.py` rejects a slack that is not a finite number.

Maiden-bias comparator decision time at a quarter-step overdrive

* The sense source alternates between +1.2 and -1.2 mV about vref, 50 ns after each decision, so each of the
* decisions from 6.5 to 12.5 us turns the output over and the step has 950 ns to settle. The first decision, at
* 5.5 us, sets the set-reset latch from its power-up state and is not timed.
vsense nsense 0 PWL(0 0.6012 5.55u 0.6012 5.552u 0.5988 6.55u 0.5988 6.552u 0.6012 7.55u 0.6012 7.552u 0.5988
+ 8.55u 0.5988 8.552u 0.6012 9.55u 0.6012 9.552u 0.5988 10.55u 0.5988 10.552u 0.6012 11.55u 0.6012 11.552u 0.5988)
.include comparator_parts.spice

.control
save v(vdd) v(clk) v(cmp)
tran 1n 13u 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(vdd) v(clk) v(cmp)
.endc

.end

Maiden-bias wake on a 20 ns supply ramp
.param ramp=20n range_level=0
.include wake_run.spice
.end

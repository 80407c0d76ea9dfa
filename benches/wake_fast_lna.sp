Maiden-bias wake on a 20 ns supply ramp, 100 uA range
.param ramp=20n range_level=1
.include wake_run.spice
.end

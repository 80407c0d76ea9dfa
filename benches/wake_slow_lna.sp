Maiden-bias wake on a 20 us supply ramp, 100 uA range
.param ramp=20u range_level=1
.include wake_run.spice
.end

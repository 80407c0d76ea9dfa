Maiden-bias wake on a 20 us supply ramp
.param ramp=20u range_level=0
.include wake_run.spice
.end

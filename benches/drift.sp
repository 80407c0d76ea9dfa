Maiden-bias drift from -40 to 85 C with the code held from a calibration at 27 C
* code is the one that the search reaches at 27 C at the corner's process and supply. make datasheet reads it
* from a run of wake_fast --at temp=27 and passes it with --at code=N. 128 is the code at tt.
.param code=128
.include ../cells/maiden_bias.spice
.param vio={vdd} range_level=0
.include held_code_parts.spice

vsupply vdd 0 {vdd}
vout iout 0 0.6

.control
save i(vout)

* Calibration temperature
* 27 C is off the 5 C grid, so it gets a sweep of one point.
dc temp 27 27 1
let iout_ua_27 = i(vout)*1e6
set calibration = $curplot

* Sweep
* Each point starts from the one before, so the sweep stays in the live state that its first point finds.
set cold = -40
set hot = 85
set step = 5
dc temp $cold $hot $step
let iout_sweep_ua = i(vout)*1e6
let points = length(iout_sweep_ua)
let temperature = $cold + $step*vector(points)
let iout_ua_27 = {$calibration}.iout_ua_27
let iout_ua_cold = iout_sweep_ua[0]
let iout_ua_hot = iout_sweep_ua[points-1]
let drift_pct_per_c = 100*(iout_ua_hot - iout_ua_cold)/(($hot - $cold)*iout_ua_27)

* Span within 4% of the 27 C value
* The edges are interpolated between grid points, and a span that reaches the end of the sweep stops there.
let ratio = iout_sweep_ua/iout_ua_27 - 1
let band = 0.04
let band_low_c = temperature[0]
let band_high_c = temperature[points-1]
let high_found = 0
let index = 0
while index < points - 1
  let before = ratio[index]
  let after = ratio[index+1]
  let edge = 0
  if abs(before) > band & abs(after) <= band
    let edge = band*before/abs(before)
  end
  if abs(before) <= band & abs(after) > band
    let edge = band*after/abs(after)
  end
  if edge ne 0
    let crossing_c = temperature[index] + $step*(edge - before)/(after - before)
    if crossing_c < 27
      let band_low_c = crossing_c
    end
    if crossing_c > 27 & high_found = 0
      let band_high_c = crossing_c
      let high_found = 1
    end
  end
  let index = index + 1
end
let band_span_c = band_high_c - band_low_c

set wr_singlescale
set wr_vecnames
wrdata drift.txt iout_sweep_ua
print iout_ua_cold iout_ua_27 iout_ua_hot drift_pct_per_c band_low_c band_high_c band_span_c
.endc
.end

Maiden-bias output current noise at code 128, output held at 0.6 V
* An estimate from .noise about the operating point, because ngspice has no periodic noise analysis.
.include ../cells/maiden_bias.spice
.param vio={vdd} range_level=0
.include held_parts.spice

vsupply vdd 0 {vdd}

* The output current is read through its source by a noiseless 1 MOhm transresistance, so 1 V/rtHz is 1 uA/rtHz.
vout iout 0 dc 0.6 ac 1
hsense sense 0 vout 1meg

.control
* Held current, which shows that the operating point is the live state
op
let iout_ua = i(vout)*1e6
set held = $curplot

* Spectrum, 1 Hz to 10 MHz
noise v(sense) vout dec 20 1 10meg
setplot previous
let noise_pa_rthz = onoise_spectrum*1e6
set wr_singlescale
set wr_vecnames
wrdata noise.txt noise_pa_rthz

* Integrated, 10 Hz to 1 MHz
noise v(sense) vout dec 20 10 1meg
let noise_na_rms = onoise_total*1e3
set integrated = $curplot

* Spot densities
* A run at one frequency leaves its spectrum plot current and writes no integrated plot.
noise v(sense) vout lin 1 100k 100k
let noise_pa_rthz_100k = onoise_spectrum*1e6
set spot = $curplot
noise v(sense) vout lin 1 1k 1k
let noise_pa_rthz_1k = onoise_spectrum*1e6
let noise_pa_rthz_100k = {$spot}.noise_pa_rthz_100k
let noise_na_rms = {$integrated}.noise_na_rms
let iout_ua = {$held}.iout_ua
print iout_ua noise_pa_rthz_1k noise_pa_rthz_100k noise_na_rms
.endc
.end

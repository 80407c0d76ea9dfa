Maiden-bias trim steps at the sense node, written out for tools/figures.py
* The code steps 128, 64, 128, 192 on rising clock edges, driven into the trim logic's pins of the analog top
* level, with the precision resistor and its 3 pF on rsense.
.include ../cells/maiden_bias.spice

.param step1=20u step2=28u step3=36u stop=44u
.csparam step1={step1}
.csparam step2={step2}
.csparam step3={step3}
.csparam stop={stop}
.param vio={vdd}
.param clock_delay=0
.include bench_parts.spice

vsupply vdd 0 pwl(0 0 20n {vdd})

* Trim logic pins from bench sources with 150 ps edges, 1 ns after each rising clock edge
vbit7 code7_q 0 pwl(0 0 1u 0 {1u+150p} {vdd} {step1+1n} {vdd} {step1+1n+150p} 0 {step2+1n} 0 {step2+1n+150p} {vdd})
vbit6 code6_q 0 pwl(0 0 {step1+1n} 0 {step1+1n+150p} {vdd} {step2+1n} {vdd} {step2+1n+150p} 0 {step3+1n} 0 {step3+1n+150p} {vdd})
vlow low 0 0
venable enable 0 {vdd}
* Low range: range_q, lna_join_q and lna_on_q held low
xdut vdd 0 clk vref rsense iout enable cmp low done
+ low low low low low low code6_q code7_q code0 code1 code2 code3 code4 code5 code6 code7 low low low maiden_bias_analog

.control
save time v(rsense)
tran 10n $&stop
let step1_s = step1 + 0*time
let step2_s = step2 + 0*time
let step3_s = step3 + 0*time
set wr_singlescale
set wr_vecnames
wrdata step.txt step1_s step2_s step3_s v(rsense)
.endc
.end

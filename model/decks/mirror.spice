* Output and sense mirror alone, for the model fit
* The trim current i_trim comes from the trim run and steps up by 5% at 10 us. The sense node carries the 60 kOhm
* resistor and 3 pF, and the output is held at 0.6 V.
vsup vdd 0 {vdd}
iin vdd itrim pwl(0 {i_trim} 10u {i_trim} 10.01u {1.05*i_trim})
xmirror vdd 0 itrim rsense iout mb_mirror
rsense rsense 0 60k
csense rsense 0 3p
vout iout 0 0.6

.control
save v(rsense) i(vout)
tran 5n 20u
set wr_singlescale
set wr_vecnames
wrdata mirror.txt v(rsense) i(vout)
.endc

* fieref startup_dc's circuit settled from a VDDA ramp, VBG free, for the forced sweep's node sets
.include benches/inc/leaves.inc
vdda vdda_s 0 pwl(0 0 2u 0 12u {vdd})
rdda vdda_s vdda 0.5
vamp vbga vbg dc 0
xstart vbg kick inj vdda vdda 0 bgr_start
vinj inj inj_m dc 0
rinj inj_m va 1m
.option rshunt=1e15

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 150u 149u
wrdata settled.dat all
.endc
.end

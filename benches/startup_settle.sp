* fieref startup_dc's circuit settled from a VDDA ramp, VBG free, for the forced sweep's node sets
.include benches/inc/leaves.inc
* VDDA ramps in 50 us with steps of at most 50 ns: on a 10 us ramp, and on this one with
* longer steps, an HBT of the extracted core stalled the solver in the start-up at tt
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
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
tran 0.2u 200u 199u 0.05u
wrdata settled.dat all
.endc
.end

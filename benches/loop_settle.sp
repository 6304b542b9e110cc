* fieref loop settled from a VDDA ramp, for the loop bench's operating point
.include benches/inc/leaves.inc
vdda vdda_s 0 pwl(0 0 2u 0 12u {vdd})
rdda vdda_s vdda 0.5
xstart vbg kick va vdda vdda 0 bgr_start

* the loop probe at DC, as in the loop bench
vi vbg vbga dc 0
ii 0 vbg dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 150u 149u
wrdata settled.dat all
.endc
.end

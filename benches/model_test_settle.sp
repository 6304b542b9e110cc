* fieref model block: the test path's blocks settled from a VDDA ramp, for its node sets
vdda vdda_s 0 pwl(0 0 2u 0 12u {vdd})
rdda vdda_s vdda 0.5
.include benches/inc/model_test_blocks.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 150u 149u
wrdata settled.dat all
.endc
.end

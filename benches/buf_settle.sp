* fieref test buffer path settled from a VDDA ramp, for the buffer loop's operating point,
* and the buffer's settled error
.include benches/inc/buf_path.inc

* SUPPLIES
vdda vdda_s 0 pwl(0 0 2u 0 12u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 0.5

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 150u 140u
wrdata settled.dat all
* the buffer's settled error
let diff = v(test_out) - v(vbg)
meas tran m_diff_settled avg diff from=140u to=150u
let err_dc_mv = 1000 * abs(m_diff_settled)
print err_dc_mv
.endc
.end

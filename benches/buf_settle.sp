* fieref test buffer path settled from a VDDA ramp, for the buffer loop's operating point,
* and the buffer's settled error
.include benches/inc/buf_path.inc

* SUPPLIES
* VDDA ramps in 50 us with steps of at most 50 ns: on a 10 us ramp, and on this one with
* longer steps, an HBT of the extracted core stalled the solver in the start-up at tt
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 0.5

* the bench's own 1e12 Ohm shunt on every node, so that both simulate one circuit
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 200u 190u 0.05u
wrdata settled.dat all
* the buffer's settled error
* A failed measure keeps its preset, which no real difference reaches, and a record that
* stops short of the window prints nothing either.
let diff = v(test_out) - v(vbg)
let m_diff_settled = 1e9
meas tran m_diff_settled avg diff from=190u to=200u
let t_end = time[length(time)-1]
if t_end >= 200u & abs(m_diff_settled) < 1e6
  let err_dc_mv = 1000 * abs(m_diff_settled)
  print err_dc_mv
end
.endc
.end

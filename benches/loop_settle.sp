* fieref loop settled from a VDDA ramp, for the loop bench's operating point
.include benches/inc/leaves.inc
* VDDA ramps in 50 us with steps of at most 50 ns: on a 10 us ramp, and on this one with
* longer steps, an HBT of the extracted core stalled the solver in the start-up at tt
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
rdda vdda_s vdda 0.5
xstart vbg kick va vdda vdda 0 bgr_start

* the loop probe at DC, as in the loop bench
vi vbg vbga dc 0
ii 0 vbg dc 0

* the bench's own 1e12 Ohm shunt on every node, so that both simulate one circuit
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.2u 200u 199u 0.05u
wrdata settled.dat all
.endc
.end

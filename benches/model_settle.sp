* fieref model block: the bandgap blocks settled from a VDDA ramp, for the node sets of the
* supply-rejection and test-path blocks

* SUPPLIES AND CONTROLS, mission mode
* VDDA ramps in 50 us with steps of at most 50 ns: on a 10 us ramp, and on this one with
* longer steps, an HBT of the extracted core stalled the solver in the start-up at tt
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
rdda vdda_s vdda 0.5
vpdh pdh 0 0
vpdl pdl vdda 0
vtenh tenh 0 0

* THE BANDGAP BLOCKS
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbg vbg vdda pb pc nb pdh pdl vdda 0 bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl vdda 0 bgr_bias
xstart vbg kick va pdl vdda 0 bgr_start
cvbg vbg 0 2p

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

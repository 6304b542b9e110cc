* fieref model block: the test path in test mode, mux and buffer into the pad's load
* node sets from the same blocks settled at the corner (model_test_settle.sp)
.include model_test_points.inc

* SUPPLY, TEST MODE
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
.include benches/inc/model_test_blocks.inc

* KLU, as for the transients, from the settled node sets. Every node gets a 1e12 Ohm shunt
* (1 pA at 1 V): with the noise bench's 1e15 Ohm, Newton left the node sets of the psrr
* bench at ff_hot for VBG at 0.73 V, and with 1e13 Ohm for 1.05 V.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vin 0.5 1.3 0.01
wrdata model_test_vbg.dat v(test_out) v(vbg)
destroy all
alter vsela dc = 0
alter vselb dc = supply
dc vin 0.5 1.3 0.01
wrdata model_test_vbe.dat v(test_out) v(vbg)
.endc
.end

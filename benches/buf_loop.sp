* fieref test buffer loop: VBG selected, 30 pF and 100 kOhm at the pad
.include benches/inc/buf_path.inc
* KLU, as for the transients, from the settled node sets. Every node gets a 1e12 Ohm shunt
* (1 pA at 1 V): with the noise bench's 1e15 Ohm, Newton left the node sets of the psrr
* bench at ff_hot for VBG at 0.73 V, and with 1e13 Ohm for 1.05 V.
.option rshunt=1e12
* the AC analysis keeps its operating point as a plot of its own
.option keepopinfo

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

.control
* if Newton from the settled node sets fails, the operating point comes from a transient
* that ramps every source in 50 us and runs 200 us in steps of 20 ns, as the settling deck
* does; gmin and source stepping are skipped, since at ff_hot_lo they and the default 10 us
* transient found VBG at 0.58 V (with 50 ns steps an HBT stalled it at ff_hot)
optran 1 0 0 20n 200u 50u
* closed loop H = OUT / MUXO of the unity follower; the post takes T = H / (1 - H)
ac dec 40 10 100meg
let h = v(test_out) / v(muxo)
let hre = real(h)
let him = imag(h)
* operating point at VBG's node; a parked bandgap writes no loop record, so the phase
* margin then fails
let vbg_op_v = op1.v(vbg)
let gf_op_v = op1.v(xamp.gf)
let pb_op_v = op1.v(pb)
let d1_op_v = op1.v(d1)
print vbg_op_v gf_op_v pb_op_v d1_op_v
set wr_singlescale
set wr_vecnames
if vbg_op_v > 1.0
  wrdata buf_loop.dat hre him
end

.endc
.end

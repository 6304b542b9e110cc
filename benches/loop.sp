* fieref loop: bandgap loop gain by Tian's probe, cut at the amplifier output
* Tian's probe takes two AC analyses, and the co-simulated logic allows one per session,
* so the leaves are wired as in the top level with the logic's outputs low. The operating
* point starts from the node sets of loop_settle.sp, which has the same wiring.
.include benches/inc/leaves.inc
vdda vdda_s 0 dc {vdd}
rdda vdda_s vdda 0.5
* KLU, as for the transients, from the settled node sets. Every node gets a 1e12 Ohm shunt
* (1 pA at 1 V): with the noise bench's 1e15 Ohm, Newton left the node sets of the psrr
* bench at ff_hot for VBG at 0.73 V, and with 1e13 Ohm for 1.05 V.
.option rshunt=1e12
* each AC analysis keeps its operating point as a plot of its own
.option keepopinfo
xstart vbg kick va vdda vdda 0 bgr_start

* probe: Vi from vbg (+) to the amplifier output, Ii into vbg
vi vbg vbga dc 0 ac 1
ii 0 vbg dc 0 ac 0

.control
* if Newton from the settled node sets fails, the operating point comes from a transient
* that ramps every source in 50 us and runs 200 us in steps of 20 ns, as the settling deck
* does; gmin and source stepping are skipped, since at ff_hot_lo they and the default 10 us
* transient found VBG at 0.58 V (with 50 ns steps an HBT stalled it at ff_hot)
optran 1 0 0 20n 200u 50u
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 20 1 1g
let vbg_op_v = op1.v(vbg)
let gf_op_v = op1.v(xamp.gf)
let pb_op_v = op1.v(pb)
let d1_op_v = op1.v(d1)
print vbg_op_v gf_op_v pb_op_v d1_op_v
* offset gain 1/(beta_B - beta_A), from the core's divider at 1 Hz
let one_over_beta = 1/real(vb[0]/vbg[0] - va[0]/vbg[0])
print one_over_beta
wrdata tian1.dat vbg vi#branch
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 20 1 1g
wrdata tian2.dat vbg vi#branch
.endc
.end

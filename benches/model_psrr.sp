* fieref model block: VDDA ripple to VBG through the bandgap blocks, test path off
* node sets from the blocks settled at the corner (model_settle.sp)
.include model_psrr_points.inc

* SUPPLIES AND CONTROLS, mission mode
vdda vdda_s 0 dc {vdd} ac 1
rdda vdda_s vdda 0.5
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vtenh tenh 0 0

* THE BANDGAP BLOCKS
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbg vbg vdda pb pc nb pdh pdl vdda 0 bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl vdda 0 bgr_bias
xstart vbg kick va pdl vdda 0 bgr_start
cvbg vbg 0 2p

* KLU, as for the transients, from the settled node sets. Every node gets a 1e12 Ohm shunt
* (1 pA at 1 V): with the noise bench's 1e15 Ohm, Newton left the node sets of the psrr
* bench at ff_hot for VBG at 0.73 V, and with 1e13 Ohm for 1.05 V.
.option rshunt=1e12
* the AC analysis keeps its operating point as a plot of its own
.option keepopinfo

.control
* if Newton from the settled node sets fails, the operating point comes from a transient
* that ramps every source in 50 us and runs 200 us in steps of 20 ns, as the settling deck
* does; gmin and source stepping are skipped, since at ff_hot_lo they and the default 10 us
* transient found VBG at 0.58 V (with 50 ns steps an HBT stalled it at ff_hot)
optran 1 0 0 20n 200u 50u
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 10 100meg
let vbg_op_v = op1.v(vbg)
let gf_op_v = op1.v(xamp.gf)
let pb_op_v = op1.v(pb)
let d1_op_v = op1.v(d1)
print vbg_op_v gf_op_v pb_op_v d1_op_v
wrdata model_psrr.dat v(vbg)
.endc
.end

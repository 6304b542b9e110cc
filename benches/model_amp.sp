* fieref model block: the amplifier open loop with the core's input pair, at the model's VA
.include model_blocks.inc
* the model's VA, VBG and core load at each temperature, and the core's source resistances
.include model_amp_points.inc

* SUPPLIES AND CONTROLS, mission mode
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vtenh tenh 0 0

* INPUTS: VA, and VB = VA + vid, through the core's source resistances
vid vb_s va_s 0
rsa va_s ina {rsource_a}
rsb vb_s inb {rsource_b}

* THE BANDGAP BLOCKS, core's devices replaced by the sources above
xinput ina inb tail d1 d2 model_input
xamp d1 d2 tail vbg vbg vdda pb pc nb pdh pdl vdda 0 bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl vdda 0 bgr_bias
xstart vbg kick ina pdl vdda 0 bgr_start
cvbg vbg 0 2p

* the sparse solver, as in the small-signal decks
.option sparse

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 105
  option temp=$temperature
  dc vid -2m 2m 2u
  wrdata model_amp_{$temperature}.dat v(vbg)
  destroy all
end
.endc
.end

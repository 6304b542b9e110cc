* fieref model block: the test path in test mode, mux and buffer into the pad's load
* node sets from the model at the corner's temperature
.include model_psrr_points.inc

* SUPPLIES AND CONTROLS, test mode
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vtenh tenh 0 {vdd}
vtenl tenl 0 0
vsela sela 0 {vdd}
vselb selb 0 0
.csparam supply = {vdd}

* THE BANDGAP BLOCKS, for the buffer's bias
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbg vbg pb pc nb pdh pdl vdda 0 bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl vdda 0 bgr_bias
xstart vbg kick va pdl vdda 0 bgr_start
cvbg vbg 0 2p

* THE TEST PATH, from a swept source at both mux inputs
vin in_s 0 1.2
rin in_s in 1k
xmux in in muxo sela selb tenh vdda 0 tmux
xbuf muxo test_out pbt tenh tenl vdda 0 tbuf
cout test_out 0 30p
rout test_out 0 100k

* the sparse solver with the settings of the noise bench
.option sparse pivrel=1e-5 rshunt=1e15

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

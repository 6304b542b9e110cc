* the test path in test mode, mux and buffer into the pad's load, biased by the bandgap
* blocks; the controls at the corner's supply, VDDA from the deck
vpdh pdh 0 0
vpdl pdl 0 {vdd}
vtenh tenh 0 {vdd}
vtenl tenl 0 0
vsela sela 0 {vdd}
vselb selb 0 0
.csparam supply = {vdd}

* THE BANDGAP BLOCKS, for the buffer's bias
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbg vbg vdda pb pc nb pdh pdl vdda 0 bgr_amp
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

* the bandgap and test path wired as in the top level, test mode off and PD low;
* the bench joins vbga (amplifier output) to vbg (core, start-up, mux and load) and
* drives VDDA
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbga vbga vdda pb pc nb 0 vdda vdda 0 bgr_amp
xbias pb pc nb pbt kick 0 0 vdda vdda 0 bgr_bias
xmux vbg va muxo 0 0 0 vdda 0 tmux
xbuf muxo test_out pbt 0 vdda vdda 0 tbuf
cvbg vbg 0 2p
cout test_out 0 30p
rout test_out 0 100k
cw_vbg vbg 0 60f
cw_va va 0 30f
cw_tail tail 0 20f
cw_d1 d1 0 15f
cw_d2 d2 0 15f
cw_pb pb 0 40f
cw_pc pc 0 40f
cw_nb nb 0 30f

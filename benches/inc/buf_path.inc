* the bandgap and test path wired as in the top level, VBG selected on the test path
* LOGIC OUTPUTS, VBG SELECTED, 1 kOhm
* An AC analysis cannot clock the key into the co-simulated logic, so the leaves are
* wired as in the top level and the logic's outputs are driven as after a VBG frame.
vpd pd_s 0 0
rpd pd_s pd_d 1k
vten ten_s 0 {vddd}
rten ten_s ten_d 1k
vsela sela_s 0 {vddd}
rsela sela_s sela_d 1k
vselb selb_s 0 0
rselb selb_s selb_d 1k

* LEVEL SHIFTERS
xls_pd pd_d pdh pdl vddd vdda 0 ls_up
xls_ten ten_d tenh tenl vddd vdda 0 ls_up
xls_sela sela_d sela sela_b vddd vdda 0 ls_up
xls_selb selb_d selb selb_b vddd vdda 0 ls_up

* BANDGAP, AS IN THE TOP
xcore vbg va vb tail d1 d2 0 bgr_core
xamp d1 d2 tail vbg vbg vdda pb pc nb pdh pdl vdda 0 bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl vdda 0 bgr_bias
xstart vbg kick va pdl vdda 0 bgr_start

* TEST PATH
xmux vbg va muxo sela selb tenh vdda 0 tmux
xbuf muxo test_out pbt tenh tenl vdda 0 tbuf

* WIRE LOADS, AS IN THE TOP
cw_vbg vbg 0 60f
cw_va va 0 30f
cw_tail tail 0 20f
cw_d1 d1 0 15f
cw_d2 d2 0 15f
cw_pb pb 0 40f
cw_pc pc 0 40f
cw_nb nb 0 30f
cw_pbt pbt 0 30f
cw_kick kick 0 20f
cw_pdh pdh 0 30f
cw_pdl pdl 0 30f
cw_tenh tenh 0 30f
cw_tenl tenl 0 20f
cw_sela sela 0 20f
cw_selb selb 0 20f
cw_muxo muxo 0 10f
cw_out test_out 0 50f
cw_ten_d ten_d 0 10f
cw_sela_d sela_d 0 10f
cw_selb_d selb_d 0 10f
cw_pd_d pd_d 0 10f

* LOADS AND PROBE
cvbg vbg 0 2p
cpad test_out 0 30p
rpad test_out 0 100k
iprobe 0 vbg dc 0 ac 1

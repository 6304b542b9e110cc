* fieref: 1.2 V bandgap reference macro, top level
* Wire loads are estimates for the nets between blocks (metal over field, about 0.1 fF/um).

.subckt fieref VDDA VSSA VDDD PD TCK TDI TRST_N VBG TEST_OUT

* TEST LOGIC AND ITS OUTPUT BUFFERS (VDDD)
xlogic TCK TDI TRST_N PD VDDD VSSA ten_d sela_d selb_d pd_d fieref_logic

* LEVEL SHIFTERS TO VDDA
xls_pd pd_d pdh pdl VDDD VDDA VSSA ls_up
xls_ten ten_d tenh tenl VDDD VDDA VSSA ls_up
xls_sela sela_d sela sela_b VDDD VDDA VSSA ls_up
xls_selb selb_d selb selb_b VDDD VDDA VSSA ls_up

* BANDGAP
xcore VBG va vb tail d1 d2 VSSA bgr_core
xamp d1 d2 tail vbg_stage vbg_source clamp pb pc nb pdh pdl VDDA VSSA bgr_amp
xbias pb pc nb pbt kick tenh pdh pdl VDDA VSSA bgr_bias
xstart VBG kick va pdl VDDA VSSA bgr_start

* CURRENT PROBES
* The output source's drain and the second stage reach VBG, and the gate clamp's drain
* VDDA, through 0 V sources, so that benches read these currents at the top level
* whether bgr_amp is a schematic or drawn.
vsource vbg_source VBG 0
vstage VBG vbg_stage 0
vclamp VDDA clamp 0

* TEST PATH
xmux VBG va muxo sela selb tenh VDDA VSSA tmux
xbuf muxo TEST_OUT pbt tenh tenl VDDA VSSA tbuf

* WIRE LOADS
cw_vbg VBG VSSA 60f
cw_va va VSSA 30f
cw_tail tail VSSA 20f
cw_d1 d1 VSSA 15f
cw_d2 d2 VSSA 15f
cw_pb pb VSSA 40f
cw_pc pc VSSA 40f
cw_nb nb VSSA 30f
cw_pbt pbt VSSA 30f
cw_kick kick VSSA 20f
cw_pdh pdh VSSA 30f
cw_pdl pdl VSSA 30f
cw_tenh tenh VSSA 30f
cw_tenl tenl VSSA 20f
cw_sela sela VSSA 20f
cw_selb selb VSSA 20f
cw_muxo muxo VSSA 10f
cw_out TEST_OUT VSSA 50f
cw_ten_d ten_d VSSA 10f
cw_sela_d sela_d VSSA 10f
cw_selb_d selb_d VSSA 10f
cw_pd_d pd_d VSSA 10f
.ends fieref

* TEST LOGIC, CO-SIMULATED
* The RTL runs in Icarus through d_cosim. Its outputs are held low without VDDD, as
* the logic's own output cells would be; Icarus itself keeps its state.
.subckt fieref_logic TCK TDI TRST_N PD VDDD VSSA TEN SELA SELB PDO

* One threshold, so no edge passes through x (a 0-x-1 edge would clock the logic twice)
ain [%vd(TCK VSSA) %vd(TDI VSSA) %vd(TRST_N VSSA) %vd(PD VSSA) %vd(VDDD VSSA)]
+ [tck_d tdi_d trst_n_d pd_d vddd_up] fieref_logic_in
.model fieref_logic_in adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

alogic [tck_d tdi_d trst_n_d pd_d] [ten_d sela_d selb_d] fieref_test_vvp

aten [ten_d vddd_up] ten_g fieref_logic_and
asela [sela_d vddd_up] sela_g fieref_logic_and
aselb [selb_d vddd_up] selb_g fieref_logic_and
apdo [pd_d vddd_up] pdo_g fieref_logic_and
.model fieref_logic_and d_and (rise_delay=10p fall_delay=10p)

aout [ten_g sela_g selb_g pdo_g] [ten_a sela_a selb_a pdo_a] fieref_logic_out
.model fieref_logic_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xten TEN ten_a VDDD VSSA sg13g2_buf_1
xsela SELA sela_a VDDD VSSA sg13g2_buf_1
xselb SELB selb_a VDDD VSSA sg13g2_buf_1
xpdo PDO pdo_a VDDD VSSA sg13g2_buf_1
.ends fieref_logic
.model fieref_test_vvp d_cosim (simulation="ivlng" sim_args=["$ROOT/build/logic/fieref_test.vvp"] delay=100p)

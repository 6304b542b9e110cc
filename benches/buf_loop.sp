* fieref test buffer loop: VBG selected, 30 pF and 100 kOhm at the pad
.include benches/inc/buf_path.inc
* the sparse solver with the settings of the noise bench: KLU lost these operating points
.option sparse pivrel=1e-5 rshunt=1e15

* SUPPLIES
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5
vddd vddd_s 0 {vddd}
rddd vddd_s vddd 0.5

.control
* closed loop H = OUT / MUXO of the unity follower; the post takes T = H / (1 - H)
ac dec 40 10 100meg
let h = v(test_out) / v(muxo)
let hre = real(h)
let him = imag(h)
* operating point from the second stage, whose drain is VBG; a parked bandgap writes no
* loop record, so the phase margin then fails
let vbg_op_v = @n.xamp.xmn6.nsg13_hv_nmos[vds]
print vbg_op_v
set wr_singlescale
set wr_vecnames
if vbg_op_v > 1.0
  wrdata buf_loop.dat hre him
end

* settled error, transient from the operating point
tran 10n 40u
let diff = v(test_out) - v(vbg)
meas tran m_diff_settled avg diff from=30u to=40u
let err_dc_mv = 1000 * abs(m_diff_settled)
print err_dc_mv
.endc
.end

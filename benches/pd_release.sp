* fieref pd_release: all-off state under PD, then settling after its release
.include spice/fieref.spice
.include benches/inc/supplies.inc
.include benches/inc/dut.inc
.save v(vbg) v(pd) i(vdda)

* PD high from the start, released at 100 us with a 1 ns edge
vpd pd_s 0 pwl(0 0 1u {vddd} 100u {vddd} 100.001u 0)
rpd pd_s pd 1k
vtck tck_s 0 0
rtck tck_s tck 1k
vtdi tdi_s 0 0
rtdi tdi_s tdi 1k
vtrst trst_s 0 0
rtrst trst_s trst_n 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.1u 250u
let idda = -i(vdda)
wrdata settle.dat vbg pd idda
.endc
.end

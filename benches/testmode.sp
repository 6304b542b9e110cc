* fieref test mode: key, VBG and Vbe1 selections, exits
.include spice/fieref.spice

* FRAME TIMES
* TCK at 10 MHz; TDI changes on falling TCK, sampled on rising TCK. The key comes 140 us
* after the VDDA ramp: the source gate filter settles VBG's last millivolt in about 100 us
* at ss_cold, and the test-off reference (160 to 170 us) must be a settled VBG.
.param trst=150u fvbg=170u foff1=211u fvbe=215u foff2=256u
.param edge=2n

* SUPPLIES
vdda vdda_s 0 pwl(0 0 10u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 10u {vddd})
rddd vddd_s vddd 0.5

* DIGITAL PINS, 1 kOhm source impedance
vpd pd_s 0 0
rpd pd_s pd 1k
vtrst trst_s 0 pwl(0 0 {trst} 0 {trst+edge} {vddd})
rtrst trst_s trst_n 1k

* ten clocks per frame
vck1 ck1 0 pulse(0 {vddd} {fvbg+50n} {edge} {edge} {50n-edge} 100n 10)
vck2 ck2 ck1 pulse(0 {vddd} {foff1+50n} {edge} {edge} {50n-edge} 100n 10)
vck3 ck3 ck2 pulse(0 {vddd} {fvbe+50n} {edge} {edge} {50n-edge} 100n 10)
vck4 ck4 ck3 pulse(0 {vddd} {foff2+50n} {edge} {edge} {50n-edge} 100n 10)
rtck ck4 tck 1k

* frames, MSB first: key 1011 0101, then the select
vd1 d1 0 pwl(0 0 {edge} {vddd} 100n {vddd} {100n+edge} 0 200n 0 {200n+edge} {vddd}
+ 400n {vddd} {400n+edge} 0 500n 0 {500n+edge} {vddd} 600n {vddd} {600n+edge} 0
+ 700n 0 {700n+edge} {vddd} 800n {vddd} {800n+edge} 0 900n 0 {900n+edge} {vddd}
+ 1u {vddd} {1u+edge} 0) td={fvbg}
vd2 d2 d1 pwl(0 0 {edge} {vddd} 100n {vddd} {100n+edge} 0 200n 0 {200n+edge} {vddd}
+ 400n {vddd} {400n+edge} 0 500n 0 {500n+edge} {vddd} 600n {vddd} {600n+edge} 0
+ 700n 0 {700n+edge} {vddd} 800n {vddd} {800n+edge} 0) td={foff1}
vd3 d3 d2 pwl(0 0 {edge} {vddd} 100n {vddd} {100n+edge} 0 200n 0 {200n+edge} {vddd}
+ 400n {vddd} {400n+edge} 0 500n 0 {500n+edge} {vddd} 600n {vddd} {600n+edge} 0
+ 700n 0 {700n+edge} {vddd} 900n {vddd} {900n+edge} 0) td={fvbe}
vd4 d4 d3 pwl(0 0 {edge} {vddd} 100n {vddd} {100n+edge} 0 200n 0 {200n+edge} {vddd}
+ 400n {vddd} {400n+edge} 0 500n 0 {500n+edge} {vddd} 600n {vddd} {600n+edge} 0
+ 700n 0 {700n+edge} {vddd} 800n {vddd} {800n+edge} 0) td={foff2}
rtdi d4 tdi 1k

* MACRO AND LOADS
xdut vdda 0 vddd pd tck tdi trst_n vbg test_out fieref
cvbg vbg 0 2p
cpad test_out 0 30p
rpad test_out 0 100k

.save v(vbg) v(test_out) v(xdut.va) v(xdut.tenh) v(xdut.sela) v(xdut.selb) v(tck)
.control
tran 10n 280u
let tdiff = v(test_out) - v(vbg)
let tdiffa = v(test_out) - v(xdut.va)
meas tran m_vbg_off avg v(vbg) from=160u to=170u
meas tran m_vbg_sel1 avg v(vbg) from=200u to=210u
meas tran m_diff_sel1 avg tdiff from=200u to=210u
meas tran m_vbg_sel2 avg v(vbg) from=245u to=255u
meas tran m_diff_sel2 avg tdiffa from=245u to=255u
meas tran m_vbg_after avg v(vbg) from=270u to=280u
meas tran m_ten_sel1 min v(xdut.tenh) from=200u to=210u
meas tran m_sela_sel1 min v(xdut.sela) from=200u to=210u
meas tran m_selb_sel2 min v(xdut.selb) from=245u to=255u
meas tran m_ten_off max v(xdut.tenh) from=270u to=280u
let err_vbg_mv = 1000 * abs(m_diff_sel1)
let err_vbe_mv = 1000 * abs(m_diff_sel2)
let vbg_shift_mv = 1000 * max(max(abs(m_vbg_sel1 - m_vbg_off), abs(m_vbg_sel2 - m_vbg_off)), abs(m_vbg_after - m_vbg_off))
* the selections were really made: test enable and selects at VDDA level, off after the exit
let ten_on_v = m_ten_sel1
let sela_on_v = m_sela_sel1
let selb_on_v = m_selb_sel2
let ten_exit_v = m_ten_off
print err_vbg_mv err_vbe_mv vbg_shift_mv ten_on_v sela_on_v selb_on_v ten_exit_v
set wr_singlescale
set wr_vecnames
let vbg = v(vbg)
let test_out = v(test_out)
let tck = v(tck)
wrdata glitch.dat vbg test_out tck
.endc
.end

* fieref isolation: test mode off, TEST_OUT forced from VSSA to VDDA
.include spice/fieref.spice

* SUPPLIES
vdda vdda_s 0 pwl(0 0 10u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 10u {vddd})
rddd vddd_s vddd 0.5

* DIGITAL PINS, 1 kOhm; TRST_N low keeps test mode off
vpd pd_s 0 0
rpd pd_s pd 1k
vtrst trst_s 0 0
rtrst trst_s trst_n 1k
vtck tck_s 0 0
rtck tck_s tck 1k
vtdi tdi_s 0 0
rtdi tdi_s tdi 1k

* MACRO AND LOADS
xdut vdda 0 vddd pd tck tdi trst_n vbg pin fieref
cvbg vbg 0 2p
vpin pad pin 0
cpad pad 0 30p
rpad pad 0 100k

* pad forced from VSSA to VDDA through 10 Ohm, in steps of 0.6 V held 25 us each, from
* 150 us: the source gate filter settles VBG's last millivolt in about 100 us at ss_cold,
* and the first window (140 to 150 us) is the settled reference.
* Currents are read at the end of each step, so the pin capacitance (the Miller
* capacitor of the buffer) adds no displacement current.
.param t1=150u step=25u rise=2u
vforce force 0 pwl(0 0 {t1} 0 {t1+rise} 0.6 {t1+step} 0.6 {t1+step+rise} 1.2
+ {t1+2*step} 1.2 {t1+2*step+rise} 1.8 {t1+3*step} 1.8 {t1+3*step+rise} 2.4
+ {t1+4*step} 2.4 {t1+4*step+rise} 3.0 {t1+5*step} 3.0 {t1+5*step+rise} {vdd})
rforce force pad 10

* LONE BUFFER: a copy of tbuf on its own VDDA ammeter, driven by the macro's own
* input, bias and enables (test mode off), its output forced alike
vlone vdda vdda_lone 0
rlone force lone_out 10
xlone xdut.muxo lone_out xdut.pbt xdut.tenh xdut.tenl vdda_lone 0 tbuf

.save v(vbg) i(vpin) i(vlone)
.control
tran 50n 300u
meas tran m_vbg0 avg v(vbg) from=140u to=150u
meas tran m_vbg1 avg v(vbg) from=165u to=175u
meas tran m_vbg2 avg v(vbg) from=190u to=200u
meas tran m_vbg3 avg v(vbg) from=215u to=225u
meas tran m_vbg4 avg v(vbg) from=240u to=250u
meas tran m_vbg5 avg v(vbg) from=265u to=275u
meas tran m_vbg6 avg v(vbg) from=290u to=300u
meas tran m_pin0 avg i(vpin) from=140u to=150u
meas tran m_pin1 avg i(vpin) from=165u to=175u
meas tran m_pin2 avg i(vpin) from=190u to=200u
meas tran m_pin3 avg i(vpin) from=215u to=225u
meas tran m_pin4 avg i(vpin) from=240u to=250u
meas tran m_pin5 avg i(vpin) from=265u to=275u
meas tran m_pin6 avg i(vpin) from=290u to=300u
meas tran m_lone0 avg i(vlone) from=140u to=150u
meas tran m_lone1 avg i(vlone) from=165u to=175u
meas tran m_lone2 avg i(vlone) from=190u to=200u
meas tran m_lone3 avg i(vlone) from=215u to=225u
meas tran m_lone4 avg i(vlone) from=240u to=250u
meas tran m_lone5 avg i(vlone) from=265u to=275u
meas tran m_lone6 avg i(vlone) from=290u to=300u
let shift_a = max(abs(m_vbg1 - m_vbg0), abs(m_vbg2 - m_vbg0))
let shift_b = max(abs(m_vbg3 - m_vbg0), abs(m_vbg4 - m_vbg0))
let shift_c = max(abs(m_vbg5 - m_vbg0), abs(m_vbg6 - m_vbg0))
let vbg_shift_mv = 1000 * max(max(shift_a, shift_b), shift_c)
let leak_a = max(max(abs(m_pin0), abs(m_pin1)), max(abs(m_pin2), abs(m_pin3)))
let leak_b = max(max(abs(m_pin4), abs(m_pin5)), abs(m_pin6))
let lone_a = max(max(abs(m_lone0), abs(m_lone1)), max(abs(m_lone2), abs(m_lone3)))
let lone_b = max(max(abs(m_lone4), abs(m_lone5)), abs(m_lone6))
let pad_leak_ua = 1e6 * max(leak_a, leak_b)
let tbuf_off_ua = 1e6 * max(lone_a, lone_b)
print vbg_shift_mv pad_leak_ua tbuf_off_ua
.endc
.end

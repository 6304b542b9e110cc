* fieref top: settled VBG and VDDA current, test mode off
.include spice/fieref.spice
* VDDA ramps in 50 us, as in the settling decks, VDDD present: with a 10 us ramp an HBT of
* the core stalled the transient near 5 us in 6 of 200 mismatch samples (make mismatch)
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 1
.include benches/inc/mission_pins.inc
.include benches/inc/dut.inc

.control
tran 0.2u 200u
meas tran m_vbg avg v(vbg) from=160u to=200u
meas tran m_idda avg i(vdda) from=160u to=200u
* amplifier offset as VA - VB and the pair's dVbe as VA - VC, for the mismatch split
meas tran m_va avg v(xdut.va) from=160u to=200u
meas tran m_vb avg v(xdut.vb) from=160u to=200u
meas tran m_vc avg v(xdut.xcore.vc) from=160u to=200u
let vbg_v = m_vbg
let idda_ua = -1e6*m_idda
let vos_mv = 1e3*(m_va - m_vb)
let dvbe_mv = 1e3*(m_va - m_vc)
print vbg_v idda_ua vos_mv dvbe_mv
.endc
.end

* fieref load: VBG's shift under a DC load, 2 uA sourced, then 1 uA sunk, test mode off
.include spice/fieref.spice
.include benches/inc/supplies.inc
.include benches/inc/mission_pins.inc
.include benches/inc/dut.inc
.save v(vbg) i(vdda)

* LOAD: a current sink with 100 MOhm of output impedance, 2 us edges; none until 200 us,
* 2 uA out of VBG from 202 us, 1 uA into VBG from 402 us
iload vbg 0 pwl(0 0 200u 0 202u 2u 400u 2u 402u -1u)
rload vbg 0 100meg

.control
tran 0.2u 600u
* settled windows: the last 30 us of each phase
let m_vbg0 = -1
let m_vbg_src = -1
let m_vbg_sink = -1
let m_idda = 1
meas tran m_vbg0 avg v(vbg) from=170u to=200u
meas tran m_vbg_src avg v(vbg) from=370u to=400u
meas tran m_vbg_sink avg v(vbg) from=570u to=600u
meas tran m_idda avg i(vdda) from=170u to=200u
* a failed measure keeps its preset, and a window past the record reads zero: print
* nothing unless every window lies in the record and every measure was taken
let t_end = time[length(time)-1]
if t_end >= 600u & m_vbg0 > 0 & m_vbg_src > 0 & m_vbg_sink > 0 & m_idda < 0
  let vbg_v = m_vbg0
  let load_src_mv = 1e3*abs(m_vbg_src - m_vbg0)
  let load_sink_mv = 1e3*abs(m_vbg_sink - m_vbg0)
  let idda_ua = -1e6*m_idda
  print vbg_v load_src_mv load_sink_mv idda_ua
end
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata load.dat vbg
.endc
.end

* fieref tc: settled VBG, output source against core load, second-stage current, the amplifier's inputs and outputs and the gate clamp's current at each temperature
.include spice/fieref.spice
* VDDA ramps in 50 us: on the 10 us ramp an HBT of the extracted core could stall the
* solver at -40 C and 105 C; the settled VBG is the same
vdda vdda_s 0 pwl(0 0 2u 0 52u {vdd})
rdda vdda_s vdda 0.5
vddd vddd_s 0 pwl(0 0 1u {vddd})
rddd vddd_s vddd 1
.include benches/inc/mission_pins.inc
.include benches/inc/dut.inc
.include benches/inc/logic_held.inc
.save v(vbg) v(xdut.va) v(xdut.vb) v(xdut.d1) v(xdut.d2) v.xdut.vsource#branch v.xdut.vstage#branch
+ v.xdut.vclamp#branch

.control
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 105
  option temp=$temperature
  tran 0.2u 150u
  * if the solver stalls all the same: again with steps of at most 50 ns, then 20 ns, then
  * with reltol 1e-3, then without the operating point at zero (every source starts at
  * zero). With the source's gate filter an HBT of the drawn core stalled at 27 C, ss_cold
  * in the first two and the last, and ran with 20 ns steps or reltol 1e-3.
  let stop = time[length(time) - 1]
  if stop < 149.9u
    destroy all
    tran 0.2u 150u 0 0.05u
    let stop = time[length(time) - 1]
  end
  if stop < 149.9u
    destroy all
    tran 0.2u 150u 0 0.02u
    let stop = time[length(time) - 1]
  end
  if stop < 149.9u
    destroy all
    option reltol=1e-3
    tran 0.2u 150u
    option reltol=1e-4
    let stop = time[length(time) - 1]
  end
  if stop < 149.9u
    destroy all
    tran 0.2u 150u 0 0.05u uic
    let stop = time[length(time) - 1]
  end
  * a record that still stops short gives no figures, so the point fails in tc_bench.tcl
  if stop < 149.9u
    echo "point $temperature"
    destroy all
    continue
  end
  meas tran m_vbg avg v(vbg) from=120u to=150u
  meas tran m_vbe avg v(xdut.va) from=120u to=150u
  meas tran m_src avg v.xdut.vsource#branch from=120u to=150u
  meas tran m_i2 avg v.xdut.vstage#branch from=120u to=150u
  let vab = v(xdut.va) - v(xdut.vb)
  let d12 = v(xdut.d1) - v(xdut.d2)
  meas tran m_vab avg vab from=120u to=150u
  meas tran m_d12 avg d12 from=120u to=150u
  meas tran m_clamp avg v.xdut.vclamp#branch from=120u to=150u
  let src_load = m_src/(m_src - m_i2)
  let i2_ua = 1e6*m_i2
  let va_vb_uv = 1e6*m_vab
  let d1_d2_mv = 1e3*m_d12
  let clamp_na = 1e9*m_clamp
  echo "point $temperature"
  print m_vbg m_vbe src_load i2_ua va_vb_uv d1_d2_mv clamp_na
  destroy all
end
.endc
.end

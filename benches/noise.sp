* fieref noise: output noise density at VBG, test mode off
.include spice/fieref.spice
.include benches/inc/supplies_dc.inc
.include benches/inc/mission_pins.inc
.include benches/inc/dut.inc
.include benches/inc/logic_held.inc
* The sparse solver, since KLU gives no .noise results. With its default pivot threshold it
* found no operating point of the unit-by-unit resistor string within minutes; the rppd
* units' thermal nodes, which carry nothing with self-heating off, get a shunt so that the
* matrix is not singular: 1e12 Ohm (1 pA at 1 V), as in the settling deck and the AC benches.
.option sparse pivrel=1e-5 rshunt=1e12
* the noise analysis keeps its operating point as a plot of its own
.option keepopinfo

.control
* if Newton from the settled node sets fails, the operating point comes from a transient
* that ramps every source in 50 us and runs 200 us in steps of 20 ns, as the settling deck
* does; gmin and source stepping are skipped, since at ff_hot_lo they and the default 10 us
* transient found VBG at 0.58 V (with 50 ns steps an HBT stalled it at ff_hot)
optran 1 0 0 20n 200u 50u
* a summary at every point gives each device's share, for the largest contributors
noise v(vbg) vdda dec 20 10 10meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_summary.txt all
* operating point at VBG's node
let vbg_op_v = op1.v(vbg)
let gf_op_v = op1.v(xdut.xamp.gf)
let pb_op_v = op1.v(xdut.pb)
let d1_op_v = op1.v(xdut.d1)
print vbg_op_v gf_op_v pb_op_v d1_op_v
* 20 points a decade from 10 Hz: 1 kHz and 10 kHz are points 40 and 60
let f_1k = real(frequency[40])
let f_10k = real(frequency[60])
let m_1k = onoise_spectrum[40]
let m_10k = onoise_spectrum[60]
* a macro parked at zero would be quiet: print nothing then
if vbg_op_v > 1.0 & abs(f_10k/10k - 1) < 1e-6 & abs(f_1k/1k - 1) < 1e-6
  let vn_10k_nv = 1e9*m_10k
  let vn_1k_nv = 1e9*m_1k
  print vn_10k_nv vn_1k_nv
  wrdata noise.dat onoise_spectrum
end
.endc
.end

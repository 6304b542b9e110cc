* fieref psrr: VDDA ripple to VBG, test mode off
.include spice/fieref.spice
.include benches/inc/supplies_dc.inc
.include benches/inc/mission_pins.inc
.include benches/inc/dut.inc
.include benches/inc/logic_held.inc
* KLU, as for the transients, from the settled node sets. Every node gets a 1e12 Ohm shunt
* (1 pA at 1 V): with the noise bench's 1e15 Ohm, Newton left the node sets of the psrr
* bench at ff_hot for VBG at 0.73 V, and with 1e13 Ohm for 1.05 V.
.option rshunt=1e12
* the AC analysis keeps its operating point as a plot of its own
.option keepopinfo

.control
* if Newton from the settled node sets fails, the operating point comes from a transient
* that ramps every source in 50 us and runs 200 us in steps of 20 ns, as the settling deck
* does; gmin and source stepping are skipped, since at ff_hot_lo they and the default 10 us
* transient found VBG at 0.58 V (with 50 ns steps an HBT stalled it at ff_hot)
optran 1 0 0 20n 200u 50u
ac dec 20 10 100meg
* operating point at VBG's node
let vbg_op_v = op1.v(vbg)
let gf_op_v = op1.v(xdut.xamp.gf)
let pb_op_v = op1.v(xdut.pb)
let d1_op_v = op1.v(xdut.d1)
print vbg_op_v gf_op_v pb_op_v d1_op_v
meas ac m_10k find vdb(vbg) at=10k
meas ac m_1m find vdb(vbg) at=1meg
* a macro parked at zero would show no ripple: print nothing then
if vbg_op_v > 1.0
  let psrr_10k_db = -m_10k
  let psrr_1m_db = -m_1m
  print psrr_10k_db psrr_1m_db
  * the trough: lowest rejection from 10 Hz to 10 MHz over the 20 points a decade
  let psrr_all = -vdb(vbg)
  let psrr_min_db = 1e9
  let psrr_min_hz = 0
  let k = 0
  while k < length(psrr_all)
    let f_k = real(frequency[k])
    if f_k > 9.99 & f_k < 10.01meg & psrr_all[k] < psrr_min_db
      let psrr_min_db = psrr_all[k]
      let psrr_min_hz = f_k
    end
    let k = k + 1
  end
  if psrr_min_hz > 0
    print psrr_min_db psrr_min_hz
  end
  set wr_singlescale
  set wr_vecnames
  let psrr_db = -vdb(vbg)
  wrdata psrr.dat psrr_db
end
.endc
.end

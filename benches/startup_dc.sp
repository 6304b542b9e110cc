* fieref startup_dc: VBG forced from 1.3 V down to 0; injector current and the net drive into VBG
* node sets from the same circuit settled (startup_settle.sp), given by scripts/startup_dc_bench.tcl
.include benches/inc/leaves.inc
vdda vdda_s 0 dc {vdd}
rdda vdda_s vdda 0.5
vamp vbga vbg dc 0
xstart vbg kick inj vdda vdda 0 bgr_start
vinj inj inj_m dc 0
rinj inj_m va 1m
vforce vbg_f 0 dc 0
rforce vbg_f vbg 1
* the rppd units' thermal nodes get the noise bench's 1e15 Ohm shunt: without it KLU lost
* the sweep's second point at ss_cold on the extracted core
.option rshunt=1e15

.control
* The sweep runs downwards from the operating region, where the first point converges at
* every corner; from 0 V upwards the self-heating HBTs stalled at ff, 105 C.
* drive: what the amplifier and start-up push into VBG, the output source less the core
dc vforce 1.3 0 -0.005
let inj_ua = 1e6*i(vinj)
let drive_ua = 1e6*i(vforce)
meas dc release_v when inj_ua=1 rise=1
meas dc m_inj_max max inj_ua
let inj_max_ua = m_inj_max
print inj_max_ua
meas dc equilibrium_v when drive_ua=0 rise=1

* the crossing again, in 20 uV steps over 12 mV around it, for its agreement with the
* settled VBG: the drive turns over within a few mV, so the 5 mV sweep's interpolated
* crossing can lie 2.5 mV off
let fine_hi = equilibrium_v + 6m
let fine_lo = equilibrium_v - 6m
set fine_hi = "$&fine_hi"
set fine_lo = "$&fine_lo"
* every later sweep starts from the node sets again (reset): started where the last sweep
* ended, at 0 V with the kick on, Newton took a second, false solution of the extracted
* core at ss_cold (VB 6 mV off at the same forced VBG, its crossing 60 mV low)
reset
dc vforce $fine_hi $fine_lo -20u
let drive_fine = 1e6*i(vforce)
meas dc vbg_op_v when drive_fine=0 rise=1
setplot dc1

* stable operating points: the drive turns from sinking to sourcing as VBG falls
let crossings = 0
let drive_min_ua = 1e9
let k = 1
while k < length(drive_ua)
  if drive_ua[k-1] <= 0 & drive_ua[k] > 0
    let crossings = crossings + 1
  end
  if v(vbg)[k] <= 1.0 & drive_ua[k] < drive_min_ua
    let drive_min_ua = drive_ua[k]
  end
  let k = k + 1
end
print crossings drive_min_ua

* without injection: the highest VBG below the operating point that holds itself
set release = "$&release_v"
set equilibrium = "$&equilibrium_v"
reset
alter rinj 1e12
dc vforce 1.3 0 -0.005
let drive_off = 1e6*i(vforce)
let false_state_v = 0
let k = 0
while k < length(drive_off)
  if drive_off[k] <= 0 & v(vbg)[k] < $equilibrium - 0.05 & v(vbg)[k] > false_state_v
    let false_state_v = v(vbg)[k]
  end
  let k = k + 1
end
let margin_low_v = $release - false_state_v
let margin_high_v = $equilibrium - $release
* a failed second sweep would leave the first one's vectors in place: print the margins
* only when this record really has the injector off
let inj_off_ua = vecmax(abs(1e6*i(vinj)))
print inj_off_ua
if inj_off_ua < 0.01
  print false_state_v margin_low_v margin_high_v
end
.endc
.end

# Crossing runs

The rows of the specification are judged in CI at tt, ss_cold and ff_hot. The
specification's ranges also allow corners that none of those three holds: slow and cold at
high supply, fast and hot at low supply, and passives against transistors. Before the
corners count as closed, each block's shortest bench is run once at those crossings.

`make crossings` runs them outside CI; it is not part of `make test`. The configuration
crossings/fieref.toml includes signoff/fieref.toml and adds only the crossing corners, so
the benches, cells and limits are those of the CI rows, and CI's loop over signoff/*.toml
does not see it. scripts/crossings.tcl calls `signoff sim` once for each crossing with two
benches at a time, writes build/crossings/table.md from signoff's verdicts, and fails unless
every row is met at every crossing. A bench that does not run fails the target as well.

## Crossing corners

| crossing | MOS | temperature | VDDA | VDDD | rppd, MIM, HBT | looks for |
|---|---|---|---|---|---|---|
| ss_cold_hi | ss | -40 C | 3.6 V | 1.08 V | wcs | ls_up contention, tmux dead time, start-up release window |
| ff_hot_lo | ff | 105 C | 3.0 V | 1.32 V | bcs | headroom, leakage into VBG and MUXO |
| ss_bcs_cold | ss | -40 C | 3.0 V | 1.08 V | bcs | passives against slow MOS, cold |
| ss_bcs_hot | ss | 105 C | 3.0 V | 1.08 V | bcs | passives against slow MOS, hot |
| ff_wcs_cold | ff | -40 C | 3.6 V | 1.32 V | wcs | passives against fast MOS, cold |
| ff_wcs_hot | ff | 105 C | 3.6 V | 1.32 V | wcs | passives against fast MOS, hot |

The passive crossings keep the supplies of their MOS corner, so only the passives move
against the CI corners.

## Benches

| block | benches |
|---|---|
| ls_up, tmux | testmode (test errors, vbg_glitch_pct), vddd_loss |
| bgr_start | startup_dc (release margins), ramp_fast, pd_release |
| bgr_core, bgr_amp | top, loop; tc at ss_bcs_cold and ff_wcs_hot |
| tbuf | buf_loop |
| isolation | isolation |

tc sweeps -40 to 105 C and both supplies on its own, so it runs once for each pairing of
MOS and passive corners. The rows that the specification gives at the typical corner only
(vbg_typ, idda) are printed at each crossing but not counted, and neither are stretch
rows. The mismatch row is left out (`--samples 0`).

## First run

Commit 5b8ee38, 2026-12-25, `make crossings` on the schematic: 103 minutes with two ngspice
at once. Of the rows, 117 were met, 13 missed and 26 not measured, because 9 bench runs did
not complete. The full table is at the end of this note.

### What works

Every bench that ran meets every row except the VBG peak rows.

- ls_up and tmux at ss, -40 C, 1.08 V against 3.6 V (ss_cold_hi): the selections reach
  3.6 V, TEST_OUT is within 0.25 mV of VBG and 0.21 mV of Vbe1, VBG moves 0.146 % at most
  through test entry, selection and exit, and losing VDDD drops the test enable to 5 pV.
- Start-up release window at ss_cold_hi: 0.917 V above the highest false state and 0.304 V
  below the operating point, the narrowest upper margin of the run (limit 0.1 V).
- Headroom and leakage at ff_hot_lo: VBG 1.2114 V, test path error 0.42 mV, TEST_OUT
  leakage 0.36 nA, tbuf off current 0.41 nA, VBG under PD 0.68 uV.
- Passives against transistors: box TC 11.6 ppm/C with ss MOS and bcs passives and
  21.2 ppm/C with ff MOS and wcs passives (limit 75, stretch 35). The output source stays
  1.375 times the core load at ff_wcs_hot (limit 1.3), the tightest of the run.
- Loop phase margin 70.5 to 72.6 deg and buffer phase margin 63.8 to 68.4 deg wherever
  they ran (limit 45 deg). Settling after every event is 6.1 us at most (limit 50 us).
- VDDA current under PD is 0.42 uA at most (ss_cold_hi, limit 1 uA).

### Missed: VBG overshoot

VBG overshoots above 1.32 V, the top of the 1.2 V domain of the column ADCs, at every
crossing. The highest VBG of each record, in volts:

| crossing | ramp_fast | pd_release | vddd_loss |
|---|---|---|---|
| ss_cold_hi | 1.427 | 1.712 | 1.712 |
| ff_hot_lo | 1.274 (met) | 1.361 | 1.361 |
| ss_bcs_cold | 1.422 | 1.670 | 1.670 |
| ss_bcs_hot | 1.302 (met) | 1.400 | 1.400 |
| ff_wcs_cold | not run | not run | 1.689 |
| ff_wcs_hot | 1.297 (met) | 1.382 | 1.382 |

The release of PD gives the largest overshoot, and the VDDD loss with PD = 1 is the same
event. The highest is 1.712 V at ss_cold_hi, against 1.621 V at the CI corner ss_cold.
The rows vbg_peak_ramp_fast, vbg_peak_pd_release and vbg_peak_vddd_loss are in
signoff/pending until the circuit is mended.

### Benches that did not complete

None of these shows a block that stops working. Each is a simulator failure, and the
crossing stays open until the bench runs there.

- ss_bcs_cold, loop and startup_dc: the DC operating point was not found (gmin and source
  stepping failed, then the transient operating point). The transient benches at the same
  corner settle VBG at 1.2128 V. psrr, noise and buf_loop met the same failure at ss_cold
  and ff_hot and now take node sets from a settled transient (scripts/op_bench.tcl).
  loop and startup_dc do not.
- ss_bcs_hot, buf_loop: the command ended on signal 15 after 3 minutes while its
  operating point was still in source stepping. A second run of this bench alone at the
  same corner had not finished at signoff's 30-minute limit.
- ff_wcs_cold, ramp_fast, pd_release and testmode: "timestep too small" at a Q2 HBT or at
  VDDA, at 9.7 us, 0.46 us (VDDA still at 0 V) and 81 us. With `option klu` added to a
  copy of the ramp_fast deck, the same run completes: settling 2.79 us, peak 1.405 V.
  vddd_absent in vddd_loss, with the same 10 us VDDA ramp, gave 2.79 us and 1.405 V in
  this run. As in the tc note of doc/failures.md, the sparse solver fails with the HBT's
  worst-case card.
- ff_wcs_cold and ff_wcs_hot, startup_dc: the downward DC sweep had not finished after
  signoff's 30-minute limit.
- ff_wcs_hot, buf_loop: the AC session did not find its operating point from the node
  sets of the settled transient.

So the start-up margins are not measured at three of the four passive crossings, and
neither are the loop phase margin at ss_bcs_cold or the buffer phase margin at ss_bcs_hot
and ff_wcs_hot. At ff_wcs_cold, the release of PD and test mode are not measured by their
own benches. vddd_loss at the same corner does show both working: the macro settles 5.1 us
after VDDD is lost under PD, and the selection reaches 3.6 V.

## Table of the first run

Written by scripts/crossings.tcl (build/crossings/table.md of the run above).

| crossing | bench | row | figure | value | limit | result |
|---|---|---|---|---|---|---|
| ss_cold_hi | top | vbg_typ | vbg_v | 1.220696 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | top | vbg | vbg_v | 1.220696 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | ramp_fast | startup_ramp_10us | settle_us | 3.08865 us | at most 50 | met on the schematic |
| ss_cold_hi | pd_release | startup_pd | settle_us | 5.41989 us | at most 50 | met on the schematic |
| ss_cold_hi | vddd_loss | startup_vddd | settle_us | 5.21595 us | at most 50 | met on the schematic |
| ss_cold_hi | top | idda | idda_ua | 21.35779 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | testmode | test_vbg | err_vbg_mv | 0.2450767 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbe | err_vbe_mv | 0.2057298 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_glitch | vbg_glitch_pct | 0.146183 % | at most 1 | met on the schematic |
| ss_cold_hi | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | loop | loop_pm | pm_deg | 70.985 deg | at least 45 | met on the schematic |
| ss_cold_hi | buf_loop | buffer_pm | pm_deg | 65.7088 deg | at least 45 | met on the schematic |
| ss_cold_hi | pd_release | pd_off_vbg | pd_vbg_mv | 2.47549e-08 mV | at most 10 | met on the schematic |
| ss_cold_hi | pd_release | pd_final_vbg | final_vbg_v | 1.2207 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_drive | drive_min_ua | 7.858488 uA | at least 1 | met on the schematic |
| ss_cold_hi | startup_dc | release_above_false | margin_low_v | 0.916594 V | at least 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | release_below_final | margin_high_v | 0.303656 V | at least 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_off | lost_tenh_v | 5.15837e-12 V | at most 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ss_cold_hi | isolation | isolation_pad_leak | pad_leak_ua | 6.213604e-05 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | isolation | isolation_tbuf_off | tbuf_off_ua | 1.608001e-06 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.42685 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.71203 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.71209 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | pd_release | pd_idda | pd_idda_ua | 0.423799 uA | at most 1 | met on the schematic |
| ff_hot_lo | top | vbg_typ | vbg_v | 1.211397 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | top | vbg | vbg_v | 1.211397 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | ramp_fast | startup_ramp_10us | settle_us | 0 us | at most 50 | met on the schematic |
| ff_hot_lo | pd_release | startup_pd | settle_us | 4.69944 us | at most 50 | met on the schematic |
| ff_hot_lo | vddd_loss | startup_vddd | settle_us | 4.62832 us | at most 50 | met on the schematic |
| ff_hot_lo | top | idda | idda_ua | 37.53671 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | testmode | test_vbg | err_vbg_mv | 0.4131424 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbe | err_vbe_mv | 0.4161237 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_glitch | vbg_glitch_pct | 0.129401 % | at most 1 | met on the schematic |
| ff_hot_lo | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | loop | loop_pm | pm_deg | 72.1242 deg | at least 45 | met on the schematic |
| ff_hot_lo | buf_loop | buffer_pm | pm_deg | 68.3974 deg | at least 45 | met on the schematic |
| ff_hot_lo | pd_release | pd_off_vbg | pd_vbg_mv | 0.000680667 mV | at most 10 | met on the schematic |
| ff_hot_lo | pd_release | pd_final_vbg | final_vbg_v | 1.2114 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_drive | drive_min_ua | 12.72157 uA | at least 1 | met on the schematic |
| ff_hot_lo | startup_dc | release_above_false | margin_low_v | 0.638852 V | at least 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | release_below_final | margin_high_v | 0.572658 V | at least 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.76608e-07 V | at most 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ff_hot_lo | isolation | isolation_pad_leak | pad_leak_ua | 0.0003605604 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0004118776 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.27397 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.36149 V | at most 1.32 | missed on the schematic |
| ff_hot_lo | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.36142 V | at most 1.32 | missed on the schematic |
| ff_hot_lo | pd_release | pd_idda | pd_idda_ua | 0.207105 uA | at most 1 | met on the schematic |
| ss_bcs_cold | top | vbg_typ | vbg_v | 1.212808 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | top | vbg | vbg_v | 1.212808 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | tc | tc_ppm | 11.6338 ppm/C (vdd=3.0; 2 values from 11.383 to 11.634) | at most 75 | met on the schematic |
| ss_bcs_cold | tc | tc_stretch | tc_ppm | 11.6338 ppm/C (vdd=3.0; 2 values from 11.383 to 11.634) | at most 35 | met on the schematic (stretch) |
| ss_bcs_cold | ramp_fast | startup_ramp_10us | settle_us | 0.290478 us | at most 50 | met on the schematic |
| ss_bcs_cold | pd_release | startup_pd | settle_us | 4.26348 us | at most 50 | met on the schematic |
| ss_bcs_cold | vddd_loss | startup_vddd | settle_us | 4.07038 us | at most 50 | met on the schematic |
| ss_bcs_cold | top | idda | idda_ua | 26.4465 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | testmode | test_vbg | err_vbg_mv | 0.2483424 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbe | err_vbe_mv | 0.2205262 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.127864 % | at most 1 | met on the schematic |
| ss_bcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | loop | loop_pm | pm_deg |  |  | not measured: the bench did not run (below) |
| ss_bcs_cold | buf_loop | buffer_pm | pm_deg | 63.7757 deg | at least 45 | met on the schematic |
| ss_bcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 6.61774e-09 mV | at most 10 | met on the schematic |
| ss_bcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.21281 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | src_load | src_load_min | 1.47489 (vdd=3.0; 2 values from 1.4749 to 1.5131) | at least 1.3 | met on the schematic |
| ss_bcs_cold | tc | ptat_reading | ptat_error_c | 2.08328 C (vdd=3.6; 2 values from 2.0707 to 2.0833) | at most 8 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_states | crossings |  |  | not measured: the bench did not run (below) |
| ss_bcs_cold | startup_dc | startup_drive | drive_min_ua |  |  | not measured: the bench did not run (below) |
| ss_bcs_cold | startup_dc | release_above_false | margin_low_v |  |  | not measured: the bench did not run (below) |
| ss_bcs_cold | startup_dc | release_below_final | margin_high_v |  |  | not measured: the bench did not run (below) |
| ss_bcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.94152e-12 V | at most 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99997 V | at least 2.5 | met on the schematic |
| ss_bcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 6.110898e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 1.656839e-06 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.42234 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.67034 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.67036 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | pd_release | pd_idda | pd_idda_ua | 0.279797 uA | at most 1 | met on the schematic |
| ss_bcs_hot | top | vbg_typ | vbg_v | 1.211467 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | top | vbg | vbg_v | 1.211467 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | ramp_fast | startup_ramp_10us | settle_us | 0 us | at most 50 | met on the schematic |
| ss_bcs_hot | pd_release | startup_pd | settle_us | 4.93428 us | at most 50 | met on the schematic |
| ss_bcs_hot | vddd_loss | startup_vddd | settle_us | 4.81881 us | at most 50 | met on the schematic |
| ss_bcs_hot | top | idda | idda_ua | 37.93873 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | testmode | test_vbg | err_vbg_mv | 0.3926272 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbe | err_vbe_mv | 0.4068555 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.001 mV | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.124907 % | at most 1 | met on the schematic |
| ss_bcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | loop | loop_pm | pm_deg | 72.6287 deg | at least 45 | met on the schematic |
| ss_bcs_hot | buf_loop | buffer_pm | pm_deg |  |  | not measured: the bench did not run (below) |
| ss_bcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.00015563 mV | at most 10 | met on the schematic |
| ss_bcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.21147 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_drive | drive_min_ua | 13.03156 uA | at least 1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_above_false | margin_low_v | 0.718698 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_below_final | margin_high_v | 0.493022 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 2.25243e-08 V | at most 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ss_bcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0001379701 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 7.271926e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.30227 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.40018 V | at most 1.32 | missed on the schematic |
| ss_bcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.40018 V | at most 1.32 | missed on the schematic |
| ss_bcs_hot | pd_release | pd_idda | pd_idda_ua | 0.175493 uA | at most 1 | met on the schematic |
| ff_wcs_cold | top | vbg_typ | vbg_v | 1.220679 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | top | vbg | vbg_v | 1.220679 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | ramp_fast | startup_ramp_10us | settle_us |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | pd_release | startup_pd | settle_us |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | vddd_loss | startup_vddd | settle_us | 5.14285 us | at most 50 | met on the schematic |
| ff_wcs_cold | top | idda | idda_ua | 21.32618 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | testmode | test_vbg | err_vbg_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbe | err_vbe_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbg_shift | vbg_shift_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | loop | loop_pm | pm_deg | 70.4737 deg | at least 45 | met on the schematic |
| ff_wcs_cold | buf_loop | buffer_pm | pm_deg | 66.7838 deg | at least 45 | met on the schematic |
| ff_wcs_cold | pd_release | pd_off_vbg | pd_vbg_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | pd_release | pd_final_vbg | final_vbg_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | startup_dc | startup_states | crossings |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | startup_dc | startup_drive | drive_min_ua |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | startup_dc | release_above_false | margin_low_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | startup_dc | release_below_final | margin_high_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.73115e-09 V | at most 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ff_wcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 8.680235e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 8.961519e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.68927 V | at most 1.32 | missed on the schematic |
| ff_wcs_cold | pd_release | pd_idda | pd_idda_ua |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | top | vbg_typ | vbg_v | 1.224415 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | top | vbg | vbg_v | 1.224415 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | tc | tc_ppm | 21.236 ppm/C (vdd=3.6; 2 values from 21.102 to 21.236) | at most 75 | met on the schematic |
| ff_wcs_hot | tc | tc_stretch | tc_ppm | 21.236 ppm/C (vdd=3.6; 2 values from 21.102 to 21.236) | at most 35 | met on the schematic (stretch) |
| ff_wcs_hot | ramp_fast | startup_ramp_10us | settle_us | 2.03951 us | at most 50 | met on the schematic |
| ff_wcs_hot | pd_release | startup_pd | settle_us | 6.12058 us | at most 50 | met on the schematic |
| ff_wcs_hot | vddd_loss | startup_vddd | settle_us | 6.0371 us | at most 50 | met on the schematic |
| ff_wcs_hot | top | idda | idda_ua | 30.20808 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | testmode | test_vbg | err_vbg_mv | 0.3931799 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbe | err_vbe_mv | 0.3661373 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.001 mV | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.140931 % | at most 1 | met on the schematic |
| ff_wcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_hot | loop | loop_pm | pm_deg | 72.5909 deg | at least 45 | met on the schematic |
| ff_wcs_hot | buf_loop | buffer_pm | pm_deg |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.00126503 mV | at most 10 | met on the schematic |
| ff_wcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.22442 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | src_load | src_load_min | 1.37456 (vdd=3.0; 2 values from 1.3746 to 1.4134) | at least 1.3 | met on the schematic |
| ff_wcs_hot | tc | ptat_reading | ptat_error_c | 2.03888 C (vdd=3.6; 2 values from 2.0343 to 2.0389) | at most 8 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_states | crossings |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | startup_dc | startup_drive | drive_min_ua |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | startup_dc | release_above_false | margin_low_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | startup_dc | release_below_final | margin_high_v |  |  | not measured: the bench did not run (below) |
| ff_wcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.95993e-07 V | at most 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0007757023 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0008604867 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.29722 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.38227 V | at most 1.32 | missed on the schematic |
| ff_wcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.38236 V | at most 1.32 | missed on the schematic |
| ff_wcs_hot | pd_release | pd_idda | pd_idda_ua | 0.307854 uA | at most 1 | met on the schematic |

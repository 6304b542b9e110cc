# Crossing runs

The rows of the specification are judged in CI at tt, ss_cold and ff_hot. The
specification's ranges also allow corners that none of those three holds: slow and cold at
high supply, fast and hot at low supply, and passives against transistors. Before the
corners count as closed, each block's shortest bench is run once at those crossings.

`make crossings` runs them outside CI; it is not part of `make test`. The configuration
crossings/fieref.toml includes signoff/fieref.toml and adds only the crossing corners, so
the benches, cells and limits are those of the CI rows, and CI's loop over signoff/*.toml
does not see it. scripts/crossings.tcl calls `signoff sim` once for each crossing with CORES
benches at a time (two unless `make crossings CORES=N` says otherwise), writes build/crossings/table.md from signoff's verdicts, and fails unless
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

## Run on the current design

`make crossings CORES=6` at commit 3768edb (the only uncommitted change was this
project's README), 2026-12-25, on the schematic, with the gate clamp of bgr_amp in its
final sizes. It took 12.4 minutes, alongside a `make mismatch` run on two cores. Every
bench ran at every crossing and needed no help: 156 rows met, none missed, none
unmeasured (12 typical-only and 2 stretch rows printed but not counted). The full table,
as scripts/crossings.tcl wrote it, is at the end of this note.

- VBG peaks: at most 1.300 V, on the release of PD and after the VDDD events at
  ss_cold_hi, and 1.252 V on the 10 us ramp at ss_bcs_cold (row: 1.32 V). Before the
  clamp the same crossings reached 1.501 V; with the clamp at its first size (MCL 20/2 um)
  ss_cold_hi still reached 1.337 V and startup_dc lost its operating point at ff_hot_lo,
  which set the final sizes (doc/failures.md).
- ls_up and tmux at ss, -40 C, 1.08 V against 3.6 V (ss_cold_hi): every testmode and
  vddd_loss row is met; VBG moves by at most 0.151 % through test entry, selection and
  exit (ff_wcs_cold).
- Start-up: one operating point at every crossing; the release level lies at least
  0.304 V below the operating point (ss_cold_hi) and 0.639 V above the highest state that
  holds itself (ff_hot_lo); the net drive into VBG is at least 7.01 uA (ff_wcs_cold).
- Passives against transistors: box TC 15.4 ppm/C with ss MOS and bcs passives and
  15.6 ppm/C with ff MOS and wcs passives (limit 75, stretch 35). The output source stays
  1.367 times the core load at ff_wcs_hot (limit 1.3), the tightest of the run.
- Loop phase margin 70.7 to 73.2 deg and buffer phase margin 63.7 to 71.5 deg (limit
  45 deg).
- VDDA current under PD is 0.485 uA at most (ff_wcs_cold, limit 1 uA).

## Earlier run, before the gate clamp

`make crossings CORES=6` at commit 22cabb4 took 25 minutes and met 139 rows; it missed the
17 VBG peak rows, up to 1.501 V on PD release at ss_cold_hi (1.448 V on the 10 us ramp).
Two operating points of buf_loop (ss_bcs_hot and ff_wcs_hot) were still searching after 5
and 8 minutes on the plain DC attempt; the ngspice processes were ended by hand, and the
bench's own fallback (node sets from a settled transient, scripts/op_bench.tcl) then found
them. A run with the clamp at its first size (commit 7d8ec0e) met 150 rows and missed 2
(PD release and VDDD events at ss_cold_hi, 1.337 V); startup_dc did not run at ff_hot_lo
(no operating point at forced VBG = 1.3 V), and one buf_loop operating point (ff_wcs_cold)
was again ended by hand after 8 minutes before its fallback found it.

## First run

The first run, at commit 5b8ee38 before the kick on PB was weakened and before the
small-signal benches took the sparse solver with a pivot threshold and a shunt, took 103
minutes with two ngspice at once. It met 117 rows, missed 13 (the peak rows, up to 1.712 V
on PD release at ss_cold_hi) and left 26 unmeasured, because nine bench runs did not
complete: loop and startup_dc at ss_bcs_cold (no DC operating point), startup_dc at both
ff_wcs crossings (past signoff's 30-minute limit), buf_loop at ss_bcs_hot and ff_wcs_hot
(no operating point), and ramp_fast, pd_release and testmode at ff_wcs_cold ("timestep
too small" with the sparse solver; the transient benches now run with KLU).

## Table

Crossing runs of commit 3768edb with uncommitted changes, 2026-12-25 20:12 UTC, written by scripts/crossings.tcl
(make crossings) from `signoff sim crossings/fieref.toml` at each crossing corner.

| crossing | bench | row | figure | value | limit | result |
|---|---|---|---|---|---|---|
| ss_cold_hi | top | vbg_typ | vbg_v | 1.223656 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | top | vbg | vbg_v | 1.223656 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | ramp_fast | startup_ramp_10us | settle_us | 4.4276 us | at most 50 | met on the schematic |
| ss_cold_hi | pd_release | startup_pd | settle_us | 6.70317 us | at most 50 | met on the schematic |
| ss_cold_hi | vddd_loss | startup_vddd | settle_us | 6.4983 us | at most 50 | met on the schematic |
| ss_cold_hi | top | idda | idda_ua | 22.15433 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | testmode | test_vbg | err_vbg_mv | 0.2453983 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbe | err_vbe_mv | 0.2057293 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_glitch | vbg_glitch_pct | 0.143858 % | at most 1 | met on the schematic |
| ss_cold_hi | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | loop | loop_pm | pm_deg | 71.3883 deg | at least 45 | met on the schematic |
| ss_cold_hi | buf_loop | buffer_pm | pm_deg | 65.6444 deg | at least 45 | met on the schematic |
| ss_cold_hi | pd_release | pd_off_vbg | pd_vbg_mv | 2.47241e-08 mV | at most 10 | met on the schematic |
| ss_cold_hi | pd_release | pd_final_vbg | final_vbg_v | 1.22366 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_drive | drive_min_ua | 7.126299 uA | at least 1 | met on the schematic |
| ss_cold_hi | startup_dc | release_above_false | margin_low_v | 0.916615 V | at least 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | release_below_final | margin_high_v | 0.304325 V | at least 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_off | lost_tenh_v | 5.15716e-12 V | at most 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ss_cold_hi | isolation | isolation_pad_leak | pad_leak_ua | 6.213613e-05 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | isolation | isolation_tbuf_off | tbuf_off_ua | 1.608572e-06 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22708 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.30046 V | at most 1.32 | met on the schematic |
| ss_cold_hi | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.30046 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | pd_idda | pd_idda_ua | 0.423799 uA | at most 1 | met on the schematic |
| ff_hot_lo | top | vbg_typ | vbg_v | 1.213377 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | top | vbg | vbg_v | 1.213377 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | ramp_fast | startup_ramp_10us | settle_us | 0 us | at most 50 | met on the schematic |
| ff_hot_lo | pd_release | startup_pd | settle_us | 5.06736 us | at most 50 | met on the schematic |
| ff_hot_lo | vddd_loss | startup_vddd | settle_us | 4.98371 us | at most 50 | met on the schematic |
| ff_hot_lo | top | idda | idda_ua | 38.97138 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | testmode | test_vbg | err_vbg_mv | 0.4132945 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbe | err_vbe_mv | 0.4161269 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_shift | vbg_shift_mv | 0.001 mV | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_glitch | vbg_glitch_pct | 0.127033 % | at most 1 | met on the schematic |
| ff_hot_lo | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | loop | loop_pm | pm_deg | 72.3956 deg | at least 45 | met on the schematic |
| ff_hot_lo | buf_loop | buffer_pm | pm_deg | 68.3857 deg | at least 45 | met on the schematic |
| ff_hot_lo | pd_release | pd_off_vbg | pd_vbg_mv | 0.000680278 mV | at most 10 | met on the schematic |
| ff_hot_lo | pd_release | pd_final_vbg | final_vbg_v | 1.21338 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_drive | drive_min_ua | 11.14568 uA | at least 1 | met on the schematic |
| ff_hot_lo | startup_dc | release_above_false | margin_low_v | 0.638855 V | at least 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | release_below_final | margin_high_v | 0.573335 V | at least 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.76608e-07 V | at most 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ff_hot_lo | isolation | isolation_pad_leak | pad_leak_ua | 0.0003605612 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0004118786 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.21453 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.21408 V | at most 1.32 | met on the schematic |
| ff_hot_lo | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.21489 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | pd_idda | pd_idda_ua | 0.207331 uA | at most 1 | met on the schematic |
| ss_bcs_cold | top | vbg_typ | vbg_v | 1.215899 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | top | vbg | vbg_v | 1.215899 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | tc | tc_ppm | 15.3689 ppm/C (vdd=3.0; 2 values from 15.158 to 15.369) | at most 75 | met on the schematic |
| ss_bcs_cold | tc | tc_stretch | tc_ppm | 15.3689 ppm/C (vdd=3.0; 2 values from 15.158 to 15.369) | at most 35 | met on the schematic (stretch) |
| ss_bcs_cold | ramp_fast | startup_ramp_10us | settle_us | 2.29119 us | at most 50 | met on the schematic |
| ss_bcs_cold | pd_release | startup_pd | settle_us | 5.72927 us | at most 50 | met on the schematic |
| ss_bcs_cold | vddd_loss | startup_vddd | settle_us | 5.53561 us | at most 50 | met on the schematic |
| ss_bcs_cold | top | idda | idda_ua | 27.44819 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | testmode | test_vbg | err_vbg_mv | 0.2485842 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbe | err_vbe_mv | 0.220526 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.125782 % | at most 1 | met on the schematic |
| ss_bcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | loop | loop_pm | pm_deg | 70.7204 deg | at least 45 | met on the schematic |
| ss_bcs_cold | buf_loop | buffer_pm | pm_deg | 63.7395 deg | at least 45 | met on the schematic |
| ss_bcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 6.60357e-09 mV | at most 10 | met on the schematic |
| ss_bcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.2159 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | src_load | src_load_min | 1.46556 (vdd=3.0; 2 values from 1.4656 to 1.5037) | at least 1.3 | met on the schematic |
| ss_bcs_cold | tc | ptat_reading | ptat_error_c | 5.0681 C (vdd=3.6; 2 values from 5.0649 to 5.0681) | at most 8 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_drive | drive_min_ua | 9.088274 uA | at least 1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_above_false | margin_low_v | 0.869257 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_below_final | margin_high_v | 0.345933 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.92766e-12 V | at most 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99997 V | at least 2.5 | met on the schematic |
| ss_bcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 6.118484e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 1.659296e-06 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.25203 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.27815 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.27835 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | pd_idda | pd_idda_ua | 0.279797 uA | at most 1 | met on the schematic |
| ss_bcs_hot | top | vbg_typ | vbg_v | 1.213563 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | top | vbg | vbg_v | 1.213563 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | ramp_fast | startup_ramp_10us | settle_us | 0.797699 us | at most 50 | met on the schematic |
| ss_bcs_hot | pd_release | startup_pd | settle_us | 4.82183 us | at most 50 | met on the schematic |
| ss_bcs_hot | vddd_loss | startup_vddd | settle_us | 4.72005 us | at most 50 | met on the schematic |
| ss_bcs_hot | top | idda | idda_ua | 39.39043 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | testmode | test_vbg | err_vbg_mv | 0.3927591 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbe | err_vbe_mv | 0.4068577 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.122701 % | at most 1 | met on the schematic |
| ss_bcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | loop | loop_pm | pm_deg | 72.7826 deg | at least 45 | met on the schematic |
| ss_bcs_hot | buf_loop | buffer_pm | pm_deg | 68.0721 deg | at least 45 | met on the schematic |
| ss_bcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.000155532 mV | at most 10 | met on the schematic |
| ss_bcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.21356 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_drive | drive_min_ua | 11.47196 uA | at least 1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_above_false | margin_low_v | 0.718702 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_below_final | margin_high_v | 0.493858 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 2.25243e-08 V | at most 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ss_bcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0001380051 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 7.272016e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23297 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.24165 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.24165 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | pd_idda | pd_idda_ua | 0.175534 uA | at most 1 | met on the schematic |
| ff_wcs_cold | top | vbg_typ | vbg_v | 1.223482 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | top | vbg | vbg_v | 1.223482 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | ramp_fast | startup_ramp_10us | settle_us | 3.39592 us | at most 50 | met on the schematic |
| ff_wcs_cold | pd_release | startup_pd | settle_us | 6.13515 us | at most 50 | met on the schematic |
| ff_wcs_cold | vddd_loss | startup_vddd | settle_us | 6.0277 us | at most 50 | met on the schematic |
| ff_wcs_cold | top | idda | idda_ua | 22.11782 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | testmode | test_vbg | err_vbg_mv | 0.2540471 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbe | err_vbe_mv | 0.2127554 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.150665 % | at most 1 | met on the schematic |
| ff_wcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | loop | loop_pm | pm_deg | 71.1672 deg | at least 45 | met on the schematic |
| ff_wcs_cold | buf_loop | buffer_pm | pm_deg | 66.7377 deg | at least 45 | met on the schematic |
| ff_wcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 8.79066e-05 mV | at most 10 | met on the schematic |
| ff_wcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.22348 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_drive | drive_min_ua | 7.009569 uA | at least 1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_above_false | margin_low_v | 0.829546 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_below_final | margin_high_v | 0.391284 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.73114e-09 V | at most 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ff_wcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 8.680227e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 8.961456e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22358 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.26908 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.26908 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | pd_idda | pd_idda_ua | 0.484862 uA | at most 1 | met on the schematic |
| ff_wcs_hot | top | vbg_typ | vbg_v | 1.226071 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | top | vbg | vbg_v | 1.226071 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | tc | tc_ppm | 15.5727 ppm/C (vdd=3.6; 2 values from 15.492 to 15.573) | at most 75 | met on the schematic |
| ff_wcs_hot | tc | tc_stretch | tc_ppm | 15.5727 ppm/C (vdd=3.6; 2 values from 15.492 to 15.573) | at most 35 | met on the schematic (stretch) |
| ff_wcs_hot | ramp_fast | startup_ramp_10us | settle_us | 3.55994 us | at most 50 | met on the schematic |
| ff_wcs_hot | pd_release | startup_pd | settle_us | 6.91576 us | at most 50 | met on the schematic |
| ff_wcs_hot | vddd_loss | startup_vddd | settle_us | 6.84461 us | at most 50 | met on the schematic |
| ff_wcs_hot | top | idda | idda_ua | 31.35505 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | testmode | test_vbg | err_vbg_mv | 0.3933601 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbe | err_vbe_mv | 0.3661414 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.138567 % | at most 1 | met on the schematic |
| ff_wcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_hot | loop | loop_pm | pm_deg | 73.2431 deg | at least 45 | met on the schematic |
| ff_wcs_hot | buf_loop | buffer_pm | pm_deg | 71.5381 deg | at least 45 | met on the schematic |
| ff_wcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.00126425 mV | at most 10 | met on the schematic |
| ff_wcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.22607 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | src_load | src_load_min | 1.36703 (vdd=3.0; 2 values from 1.367 to 1.4052) | at least 1.3 | met on the schematic |
| ff_wcs_hot | tc | ptat_reading | ptat_error_c | 5.16332 C (vdd=3.0; 2 values from 5.1126 to 5.1633) | at most 8 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_drive | drive_min_ua | 8.816192 uA | at least 1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_above_false | margin_low_v | 0.689163 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_below_final | margin_high_v | 0.536307 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.95993e-07 V | at most 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0007757023 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 0.000860487 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22609 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.22612 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.22762 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | pd_idda | pd_idda_ua | 0.308126 uA | at most 1 | met on the schematic |

156 met, 0 missed, 0 not measured, 0 benches failed (12 typical-only and 2 stretch rows not counted)

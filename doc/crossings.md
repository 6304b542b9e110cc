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

`make crossings CORES=6`, started at commit daceace and finished at 22cabb4, 2026-12-25, on
the schematic; the circuits and benches are the same in both commits (only tests and
documents changed between them). It took 25 minutes. Every bench ran at every crossing:
139 rows met, 17 missed, none unmeasured. Two operating points of buf_loop (ss_bcs_hot and
ff_wcs_hot) were still searching after 5 and 8 minutes on the plain DC attempt; the
ngspice processes were ended by hand, and the bench's own fallback (node sets from a
settled transient, scripts/op_bench.tcl) then found them and gave the phase margins in the
table. The full table, as scripts/crossings.tcl wrote it, is at the end of this note.

### What works

Every bench meets every row except the VBG peak rows.

- ls_up and tmux at ss, -40 C, 1.08 V against 3.6 V (ss_cold_hi): every testmode and
  vddd_loss row is met (test errors, VBG glitch through entry, selection and exit, test
  enable after VDDD is lost).
- Start-up release window: at least 0.305 V below the operating point (ss_cold_hi, the
  narrowest) and one operating point at every crossing (limit 0.1 V).
- Passives against transistors: box TC 15.3 ppm/C with ss MOS and bcs passives and
  17.1 ppm/C with ff MOS and wcs passives (limit 75, stretch 35). The output source stays
  1.366 times the core load at ff_wcs_hot (limit 1.3), the tightest of the run.
- Loop phase margin 70.4 to 72.6 deg and buffer phase margin 63.7 to 71.5 deg (limit
  45 deg).
- VDDA current under PD is 0.485 uA at most (ff_wcs_cold, limit 1 uA).

### Missed: VBG overshoot

VBG overshoots above 1.32 V, the top of the 1.2 V domain of the column ADCs, at every
crossing, as at the CI corners. The highest VBG of each record, in volts:

| crossing | ramp_fast | pd_release | vddd_loss |
|---|---|---|---|
| ss_cold_hi | 1.448 | 1.501 | 1.501 |
| ff_hot_lo | 1.321 | met | 1.321 |
| ss_bcs_cold | 1.437 | 1.433 | 1.437 |
| ss_bcs_hot | 1.357 | 1.348 | 1.357 |
| ff_wcs_cold | 1.408 | 1.472 | 1.472 |
| ff_wcs_hot | 1.346 | 1.376 | 1.376 |

The rows vbg_peak_ramp_fast, vbg_peak_pd_release and vbg_peak_vddd_loss stand in
signoff/pending with these figures; doc/failures.md has the cause and the attempts.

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

Crossing runs of commit 22cabb4, 2026-12-25 15:52 UTC, written by scripts/crossings.tcl
(make crossings) from `signoff sim crossings/fieref.toml` at each crossing corner.

| crossing | bench | row | figure | value | limit | result |
|---|---|---|---|---|---|---|
| ss_cold_hi | top | vbg_typ | vbg_v | 1.223895 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | top | vbg | vbg_v | 1.223895 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | ramp_fast | startup_ramp_10us | settle_us | 5.51169 us | at most 50 | met on the schematic |
| ss_cold_hi | pd_release | startup_pd | settle_us | 6.92673 us | at most 50 | met on the schematic |
| ss_cold_hi | vddd_loss | startup_vddd | settle_us | 6.72182 us | at most 50 | met on the schematic |
| ss_cold_hi | top | idda | idda_ua | 21.35778 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | testmode | test_vbg | err_vbg_mv | 0.2454243 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbe | err_vbe_mv | 0.2057299 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_glitch | vbg_glitch_pct | 0.14628 % | at most 1 | met on the schematic |
| ss_cold_hi | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | loop | loop_pm | pm_deg | 70.9533 deg | at least 45 | met on the schematic |
| ss_cold_hi | buf_loop | buffer_pm | pm_deg | 65.6441 deg | at least 45 | met on the schematic |
| ss_cold_hi | pd_release | pd_off_vbg | pd_vbg_mv | 2.47241e-08 mV | at most 10 | met on the schematic |
| ss_cold_hi | pd_release | pd_final_vbg | final_vbg_v | 1.22389 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_drive | drive_min_ua | 7.849799 uA | at least 1 | met on the schematic |
| ss_cold_hi | startup_dc | release_above_false | margin_low_v | 0.916595 V | at least 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | release_below_final | margin_high_v | 0.305175 V | at least 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_off | lost_tenh_v | 5.15702e-12 V | at most 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ss_cold_hi | isolation | isolation_pad_leak | pad_leak_ua | 6.213609e-05 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | isolation | isolation_tbuf_off | tbuf_off_ua | 1.608805e-06 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.44819 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.50072 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.50073 V | at most 1.32 | missed on the schematic |
| ss_cold_hi | pd_release | pd_idda | pd_idda_ua | 0.423799 uA | at most 1 | met on the schematic |
| ff_hot_lo | top | vbg_typ | vbg_v | 1.213643 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | top | vbg | vbg_v | 1.213643 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | ramp_fast | startup_ramp_10us | settle_us | 1.94377 us | at most 50 | met on the schematic |
| ff_hot_lo | pd_release | startup_pd | settle_us | 5.61343 us | at most 50 | met on the schematic |
| ff_hot_lo | vddd_loss | startup_vddd | settle_us | 5.54422 us | at most 50 | met on the schematic |
| ff_hot_lo | top | idda | idda_ua | 37.5367 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | testmode | test_vbg | err_vbg_mv | 0.4133149 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbe | err_vbe_mv | 0.4161238 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_glitch | vbg_glitch_pct | 0.129388 % | at most 1 | met on the schematic |
| ff_hot_lo | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | loop | loop_pm | pm_deg | 72.1296 deg | at least 45 | met on the schematic |
| ff_hot_lo | buf_loop | buffer_pm | pm_deg | 68.3841 deg | at least 45 | met on the schematic |
| ff_hot_lo | pd_release | pd_off_vbg | pd_vbg_mv | 0.000680279 mV | at most 10 | met on the schematic |
| ff_hot_lo | pd_release | pd_final_vbg | final_vbg_v | 1.21364 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_drive | drive_min_ua | 12.71579 uA | at least 1 | met on the schematic |
| ff_hot_lo | startup_dc | release_above_false | margin_low_v | 0.638855 V | at least 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | release_below_final | margin_high_v | 0.574365 V | at least 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.76608e-07 V | at most 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ff_hot_lo | isolation | isolation_pad_leak | pad_leak_ua | 0.0003605639 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0004118792 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.32123 V | at most 1.32 | missed on the schematic |
| ff_hot_lo | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.31611 V | at most 1.32 | met on the schematic |
| ff_hot_lo | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.32123 V | at most 1.32 | missed on the schematic |
| ff_hot_lo | pd_release | pd_idda | pd_idda_ua | 0.207105 uA | at most 1 | met on the schematic |
| ss_bcs_cold | top | vbg_typ | vbg_v | 1.215977 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | top | vbg | vbg_v | 1.215977 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | tc | tc_ppm | 15.2706 ppm/C (vdd=3.0; 2 values from 15.026 to 15.271) | at most 75 | met on the schematic |
| ss_bcs_cold | tc | tc_stretch | tc_ppm | 15.2706 ppm/C (vdd=3.0; 2 values from 15.026 to 15.271) | at most 35 | met on the schematic (stretch) |
| ss_bcs_cold | ramp_fast | startup_ramp_10us | settle_us | 2.69769 us | at most 50 | met on the schematic |
| ss_bcs_cold | pd_release | startup_pd | settle_us | 5.42535 us | at most 50 | met on the schematic |
| ss_bcs_cold | vddd_loss | startup_vddd | settle_us | 5.23123 us | at most 50 | met on the schematic |
| ss_bcs_cold | top | idda | idda_ua | 26.4465 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | testmode | test_vbg | err_vbg_mv | 0.2485903 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbe | err_vbe_mv | 0.2205261 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.127994 % | at most 1 | met on the schematic |
| ss_bcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | loop | loop_pm | pm_deg | 70.6572 deg | at least 45 | met on the schematic |
| ss_bcs_cold | buf_loop | buffer_pm | pm_deg | 63.7343 deg | at least 45 | met on the schematic |
| ss_bcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 6.60357e-09 mV | at most 10 | met on the schematic |
| ss_bcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.21598 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | src_load | src_load_min | 1.46535 (vdd=3.0; 2 values from 1.4653 to 1.5036) | at least 1.3 | met on the schematic |
| ss_bcs_cold | tc | ptat_reading | ptat_error_c | 5.05315 C (vdd=3.6; 2 values from 5.0412 to 5.0531) | at most 8 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_drive | drive_min_ua | 9.990877 uA | at least 1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_above_false | margin_low_v | 0.869257 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_below_final | margin_high_v | 0.346143 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.93883e-12 V | at most 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99997 V | at least 2.5 | met on the schematic |
| ss_bcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 6.118484e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 1.659001e-06 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.43674 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.43267 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.43676 V | at most 1.32 | missed on the schematic |
| ss_bcs_cold | pd_release | pd_idda | pd_idda_ua | 0.279797 uA | at most 1 | met on the schematic |
| ss_bcs_hot | top | vbg_typ | vbg_v | 1.213713 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | top | vbg | vbg_v | 1.213713 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | ramp_fast | startup_ramp_10us | settle_us | 2.97718 us | at most 50 | met on the schematic |
| ss_bcs_hot | pd_release | startup_pd | settle_us | 6.68386 us | at most 50 | met on the schematic |
| ss_bcs_hot | vddd_loss | startup_vddd | settle_us | 6.57061 us | at most 50 | met on the schematic |
| ss_bcs_hot | top | idda | idda_ua | 37.93873 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | testmode | test_vbg | err_vbg_mv | 0.3927685 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbe | err_vbe_mv | 0.4068558 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.124885 % | at most 1 | met on the schematic |
| ss_bcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | loop | loop_pm | pm_deg | 72.6353 deg | at least 45 | met on the schematic |
| ss_bcs_hot | buf_loop | buffer_pm | pm_deg | 68.0699 deg | at least 45 | met on the schematic |
| ss_bcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.000155537 mV | at most 10 | met on the schematic |
| ss_bcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.21371 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_drive | drive_min_ua | 13.02577 uA | at least 1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_above_false | margin_low_v | 0.718701 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_below_final | margin_high_v | 0.494719 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 2.25243e-08 V | at most 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ss_bcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0001380849 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 7.272142e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.35691 V | at most 1.32 | missed on the schematic |
| ss_bcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.34818 V | at most 1.32 | missed on the schematic |
| ss_bcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.35691 V | at most 1.32 | missed on the schematic |
| ss_bcs_hot | pd_release | pd_idda | pd_idda_ua | 0.175493 uA | at most 1 | met on the schematic |
| ff_wcs_cold | top | vbg_typ | vbg_v | 1.223877 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | top | vbg | vbg_v | 1.223877 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | ramp_fast | startup_ramp_10us | settle_us | 4.7098 us | at most 50 | met on the schematic |
| ff_wcs_cold | pd_release | startup_pd | settle_us | 5.98137 us | at most 50 | met on the schematic |
| ff_wcs_cold | vddd_loss | startup_vddd | settle_us | 5.87378 us | at most 50 | met on the schematic |
| ff_wcs_cold | top | idda | idda_ua | 21.32618 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | testmode | test_vbg | err_vbg_mv | 0.2540907 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbe | err_vbe_mv | 0.2127566 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.153259 % | at most 1 | met on the schematic |
| ff_wcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | loop | loop_pm | pm_deg | 70.4441 deg | at least 45 | met on the schematic |
| ff_wcs_cold | buf_loop | buffer_pm | pm_deg | 66.7139 deg | at least 45 | met on the schematic |
| ff_wcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 8.79066e-05 mV | at most 10 | met on the schematic |
| ff_wcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.22388 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_drive | drive_min_ua | 7.750811 uA | at least 1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_above_false | margin_low_v | 0.829546 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_below_final | margin_high_v | 0.392184 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.73114e-09 V | at most 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ff_wcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 8.680234e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 8.961555e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.40837 V | at most 1.32 | missed on the schematic |
| ff_wcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.47203 V | at most 1.32 | missed on the schematic |
| ff_wcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.47206 V | at most 1.32 | missed on the schematic |
| ff_wcs_cold | pd_release | pd_idda | pd_idda_ua | 0.484854 uA | at most 1 | met on the schematic |
| ff_wcs_hot | top | vbg_typ | vbg_v | 1.226712 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | top | vbg | vbg_v | 1.226712 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | tc | tc_ppm | 17.1053 ppm/C (vdd=3.6; 2 values from 17.005 to 17.105) | at most 75 | met on the schematic |
| ff_wcs_hot | tc | tc_stretch | tc_ppm | 17.1053 ppm/C (vdd=3.6; 2 values from 17.005 to 17.105) | at most 35 | met on the schematic (stretch) |
| ff_wcs_hot | ramp_fast | startup_ramp_10us | settle_us | 4.39096 us | at most 50 | met on the schematic |
| ff_wcs_hot | pd_release | startup_pd | settle_us | 6.50089 us | at most 50 | met on the schematic |
| ff_wcs_hot | vddd_loss | startup_vddd | settle_us | 6.41667 us | at most 50 | met on the schematic |
| ff_wcs_hot | top | idda | idda_ua | 30.20807 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | testmode | test_vbg | err_vbg_mv | 0.39343 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbe | err_vbe_mv | 0.3661373 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.001 mV | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.140978 % | at most 1 | met on the schematic |
| ff_wcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_hot | loop | loop_pm | pm_deg | 72.5887 deg | at least 45 | met on the schematic |
| ff_wcs_hot | buf_loop | buffer_pm | pm_deg | 71.5329 deg | at least 45 | met on the schematic |
| ff_wcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.00126425 mV | at most 10 | met on the schematic |
| ff_wcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.22671 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | src_load | src_load_min | 1.36562 (vdd=3.0; 2 values from 1.3656 to 1.4042) | at least 1.3 | met on the schematic |
| ff_wcs_hot | tc | ptat_reading | ptat_error_c | 5.00914 C (vdd=3.6; 2 values from 5.005 to 5.0091) | at most 8 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_drive | drive_min_ua | 10.06554 uA | at least 1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_above_false | margin_low_v | 0.689163 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_below_final | margin_high_v | 0.537277 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.95993e-07 V | at most 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0007757015 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0008604878 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.34609 V | at most 1.32 | missed on the schematic |
| ff_wcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.37618 V | at most 1.32 | missed on the schematic |
| ff_wcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.37627 V | at most 1.32 | missed on the schematic |
| ff_wcs_hot | pd_release | pd_idda | pd_idda_ua | 0.307854 uA | at most 1 | met on the schematic |

139 met, 17 missed, 0 not measured, 0 benches failed (12 typical-only and 2 stretch rows not counted)

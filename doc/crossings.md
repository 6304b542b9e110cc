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

`make crossings CORES=6` at commit b877236, 2026-12-26, with bgr_core from its extraction
(build/pex/bgr_core.spice, its shorted dummies left out) and every other block from its
schematic, as the table's header says. It took about 22 minutes, alongside a `make
mismatch` run on three cores. Every bench ran at every crossing: 180 rows met, none
missed, none unmeasured (12 typical-only and 2 stretch rows printed but not counted). The
full table, as scripts/crossings.tcl wrote it, is at the end of this note.

- VBG peaks: at most 1.240 V, after the VDDD events at ff_wcs_hot (row: 1.32 V); the
  output stage's gate filter keeps the kick away from the source, so the 1.300 V of the
  run before the repair is gone.
- Start-up: one operating point at every crossing; the release level lies at least
  0.305 V below the operating point (ss_cold_hi) and 0.206 V above the highest state that
  holds itself (ss_cold_hi); the net drive into VBG is at least 9.41 uA (ff_wcs_cold);
  the forced sweep's crossing agrees with the settled VBG within 17 uV. Settling takes
  17.7 to 27.1 us on the 10 us ramp and 20.7 to 30.2 us after the release of PD and the
  VDDD events (limit 50 us), slowest at ff_wcs_hot.
- ls_up and tmux at ss, -40 C, 1.08 V against 3.6 V (ss_cold_hi): every testmode and
  vddd_loss row is met; VBG moves by at most 0.068 % through test entry, selection and
  exit (ff_hot_lo).
- Passives against transistors: box TC 16.37 to 16.57 ppm/C at ss_bcs_cold and
  ff_wcs_hot (limit 75, stretch 35). The output source stays at least 1.606 times the
  core load (ff_wcs_hot, limit 1.3).
- Loop phase margin 68.4 to 72.0 deg and buffer phase margin 78.0 to 83.1 deg (limit
  45 deg). buf_loop's operating point at ff_hot_lo and ff_wcs_hot came from the decks'
  ramped 200 us transient (doc/failures.md, "Operating point of buf_loop lost at the hot
  crossings"); the first run of this circuit, at commit bb2066e, lost both.
- VDDA current under PD is 0.485 uA at most (ff_wcs_cold, limit 1 uA).

## Run before the output stage's repair

`make crossings CORES=6` at commit 3768edb, 2026-12-25, on the schematic, with the gate
clamp of bgr_amp in its final sizes, took 12.4 minutes and met 156 rows. VBG peaked at
1.300 V on the release of PD and after the VDDD events at ss_cold_hi; the release level
lay at least 0.304 V below the operating point and 0.639 V above the highest state that
holds itself; box TC 15.4 and 15.6 ppm/C at the passive crossings.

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

Crossing runs of commit b877236, 2026-12-26 09:33 UTC, written by scripts/crossings.tcl
(make crossings) from `signoff sim crossings/fieref.toml` at each crossing corner.
Netlists: bgr_core from build/pex/bgr_core.spice (its extraction); every other block from its schematic.

| crossing | bench | row | figure | value | limit | result |
|---|---|---|---|---|---|---|
| ss_cold_hi | top | vbg_typ | vbg_v | 1.223833 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | top | vbg | vbg_v | 1.223833 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | ramp_fast | startup_ramp_10us | settle_us | 19.0031 us | at most 50 | met on the schematic |
| ss_cold_hi | pd_release | startup_pd | settle_us | 21.8042 us | at most 50 | met on the schematic |
| ss_cold_hi | vddd_loss | startup_vddd | settle_us | 21.5998 us | at most 50 | met on the schematic |
| ss_cold_hi | top | idda | idda_ua | 26.10703 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | testmode | test_vbg | err_vbg_mv | 0.5505831 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbe | err_vbe_mv | 0.2826007 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_shift | vbg_shift_mv | 0.004 mV | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0309444 % | at most 1 | met on the schematic |
| ss_cold_hi | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_cold_hi | loop | loop_pm | pm_deg | 69.2175 deg | at least 45 | met on the schematic |
| ss_cold_hi | buf_loop | buffer_pm | pm_deg | 79.3948 deg | at least 45 | met on the schematic |
| ss_cold_hi | pd_release | pd_off_vbg | pd_vbg_mv | 2.81102e-08 mV | at most 10 | met on the schematic |
| ss_cold_hi | pd_release | pd_final_vbg | final_vbg_v | 1.22383 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_drive | drive_min_ua | 9.55163 uA | at least 1 | met on the schematic |
| ss_cold_hi | startup_dc | release_above_false | margin_low_v | 0.206471 V | at least 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | release_below_final | margin_high_v | 0.304741 V | at least 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_off | lost_tenh_v | 5.15991e-12 V | at most 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ss_cold_hi | isolation | isolation_pad_leak | pad_leak_ua | 7.340237e-07 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | isolation | isolation_tbuf_off | tbuf_off_ua | 3.216525e-06 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23519 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23525 V | at most 1.32 | met on the schematic |
| ss_cold_hi | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23557 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | pd_idda | pd_idda_ua | 0.4238 uA | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_out_peak | test_out_peak_mv | 0.354864 mV | at most 50 | met on the schematic |
| ss_cold_hi | loop | loop_op | op_err_mv | 0.0009569 mV | at most 0.1 | met on the schematic |
| ss_cold_hi | buf_loop | buf_loop_op | op_err_mv | 0.0009608 mV | at most 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_crossing | crossing_err_mv | 0.0173236 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | top | vbg_typ | vbg_v | 1.213328 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | top | vbg | vbg_v | 1.213328 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | ramp_fast | startup_ramp_10us | settle_us | 21.6145 us | at most 50 | met on the schematic |
| ff_hot_lo | pd_release | startup_pd | settle_us | 25.7764 us | at most 50 | met on the schematic |
| ff_hot_lo | vddd_loss | startup_vddd | settle_us | 25.7046 us | at most 50 | met on the schematic |
| ff_hot_lo | top | idda | idda_ua | 46.09073 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | testmode | test_vbg | err_vbg_mv | 0.411974 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbe | err_vbe_mv | 0.3534417 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0683796 % | at most 1 | met on the schematic |
| ff_hot_lo | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | loop | loop_pm | pm_deg | 70.7769 deg | at least 45 | met on the schematic |
| ff_hot_lo | buf_loop | buffer_pm | pm_deg | 81.0375 deg | at least 45 | met on the schematic |
| ff_hot_lo | pd_release | pd_off_vbg | pd_vbg_mv | 0.000811604 mV | at most 10 | met on the schematic |
| ff_hot_lo | pd_release | pd_final_vbg | final_vbg_v | 1.21333 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_drive | drive_min_ua | 15.5005 uA | at least 1 | met on the schematic |
| ff_hot_lo | startup_dc | release_above_false | margin_low_v | 0.638855 V | at least 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | release_below_final | margin_high_v | 0.573895 V | at least 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.76608e-07 V | at most 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ff_hot_lo | isolation | isolation_pad_leak | pad_leak_ua | 0.0003634251 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0004364048 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23092 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23091 V | at most 1.32 | met on the schematic |
| ff_hot_lo | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23123 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | pd_idda | pd_idda_ua | 0.20752 uA | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_out_peak | test_out_peak_mv | 0.731282 mV | at most 50 | met on the schematic |
| ff_hot_lo | loop | loop_op | op_err_mv | 4.3e-06 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | buf_loop | buf_loop_op | op_err_mv | 1.5e-06 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_crossing | crossing_err_mv | 0.0114138 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | top | vbg_typ | vbg_v | 1.215903 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | top | vbg | vbg_v | 1.215903 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | tc | tc_ppm | 16.5653 ppm/C (vdd=3.0; 2 values from 16.366 to 16.565) | at most 75 | met on the schematic |
| ss_bcs_cold | tc | tc_stretch | tc_ppm | 16.5653 ppm/C (vdd=3.0; 2 values from 16.366 to 16.565) | at most 35 | met on the schematic (stretch) |
| ss_bcs_cold | ramp_fast | startup_ramp_10us | settle_us | 19.851 us | at most 50 | met on the schematic |
| ss_bcs_cold | pd_release | startup_pd | settle_us | 23.5693 us | at most 50 | met on the schematic |
| ss_bcs_cold | vddd_loss | startup_vddd | settle_us | 23.3757 us | at most 50 | met on the schematic |
| ss_bcs_cold | top | idda | idda_ua | 32.43143 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | testmode | test_vbg | err_vbg_mv | 0.2835958 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbe | err_vbe_mv | 0.2281586 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0393138 % | at most 1 | met on the schematic |
| ss_bcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | loop | loop_pm | pm_deg | 68.378 deg | at least 45 | met on the schematic |
| ss_bcs_cold | buf_loop | buffer_pm | pm_deg | 77.9622 deg | at least 45 | met on the schematic |
| ss_bcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 6.63872e-09 mV | at most 10 | met on the schematic |
| ss_bcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.2159 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | src_load | src_load_min | 1.7241 (vdd=3.0; 2 values from 1.7241 to 1.7692) | at least 1.3 | met on the schematic |
| ss_bcs_cold | tc | ptat_reading | ptat_error_c | 4.95401 C (vdd=3.6; 2 values from 4.9431 to 4.954) | at most 8 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_drive | drive_min_ua | 12.131 uA | at least 1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_above_false | margin_low_v | 0.869256 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_below_final | margin_high_v | 0.346084 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.95323e-12 V | at most 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99997 V | at least 2.5 | met on the schematic |
| ss_bcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 7.319355e-07 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 3.351317e-06 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23051 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23051 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23082 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | pd_idda | pd_idda_ua | 0.279798 uA | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_out_peak | test_out_peak_mv | 6.6781 mV | at most 50 | met on the schematic |
| ss_bcs_cold | loop | loop_op | op_err_mv | 0.0007578 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | buf_loop | buf_loop_op | op_err_mv | 0.0007536 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_crossing | crossing_err_mv | 0.0003556 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | top | vbg_typ | vbg_v | 1.213373 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | top | vbg | vbg_v | 1.213373 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | ramp_fast | startup_ramp_10us | settle_us | 23.3414 us | at most 50 | met on the schematic |
| ss_bcs_hot | pd_release | startup_pd | settle_us | 27.2699 us | at most 50 | met on the schematic |
| ss_bcs_hot | vddd_loss | startup_vddd | settle_us | 27.1695 us | at most 50 | met on the schematic |
| ss_bcs_hot | top | idda | idda_ua | 46.61745 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | testmode | test_vbg | err_vbg_mv | 0.3871288 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbe | err_vbe_mv | 0.3377897 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0310116 % | at most 1 | met on the schematic |
| ss_bcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | loop | loop_pm | pm_deg | 70.8701 deg | at least 45 | met on the schematic |
| ss_bcs_hot | buf_loop | buffer_pm | pm_deg | 80.6066 deg | at least 45 | met on the schematic |
| ss_bcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.000185963 mV | at most 10 | met on the schematic |
| ss_bcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.21337 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_drive | drive_min_ua | 15.889 uA | at least 1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_above_false | margin_low_v | 0.718701 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_below_final | margin_high_v | 0.494329 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 2.25243e-08 V | at most 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ss_bcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 6.174232e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 9.525118e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.235 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.235 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23533 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | pd_idda | pd_idda_ua | 0.175585 uA | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_out_peak | test_out_peak_mv | 0.0266885 mV | at most 50 | met on the schematic |
| ss_bcs_hot | loop | loop_op | op_err_mv | 3.2e-06 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | buf_loop | buf_loop_op | op_err_mv | 1.6e-06 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_crossing | crossing_err_mv | 0.000116 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | top | vbg_typ | vbg_v | 1.223801 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | top | vbg | vbg_v | 1.223801 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | ramp_fast | startup_ramp_10us | settle_us | 17.7389 us | at most 50 | met on the schematic |
| ff_wcs_cold | pd_release | startup_pd | settle_us | 20.668 us | at most 50 | met on the schematic |
| ff_wcs_cold | vddd_loss | startup_vddd | settle_us | 20.5592 us | at most 50 | met on the schematic |
| ff_wcs_cold | top | idda | idda_ua | 26.04085 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | testmode | test_vbg | err_vbg_mv | 0.634405 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbe | err_vbe_mv | 0.3217882 mV | at most 4 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0.004 mV | at most 1 | met on the schematic |
| ff_wcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.032109 % | at most 1 | met on the schematic |
| ff_wcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_wcs_cold | loop | loop_pm | pm_deg | 68.7508 deg | at least 45 | met on the schematic |
| ff_wcs_cold | buf_loop | buffer_pm | pm_deg | 80.5311 deg | at least 45 | met on the schematic |
| ff_wcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 0.00010525 mV | at most 10 | met on the schematic |
| ff_wcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.2238 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_drive | drive_min_ua | 9.4124 uA | at least 1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_above_false | margin_low_v | 0.829546 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_below_final | margin_high_v | 0.391784 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.73113e-09 V | at most 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 8.436124e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 8.595568e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23272 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23282 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23294 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | pd_idda | pd_idda_ua | 0.484893 uA | at most 1 | met on the schematic |
| ff_wcs_cold | testmode | test_out_peak | test_out_peak_mv | 0.00315308 mV | at most 50 | met on the schematic |
| ff_wcs_cold | loop | loop_op | op_err_mv | 0.000962 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | buf_loop | buf_loop_op | op_err_mv | 0.0009628 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_crossing | crossing_err_mv | 0.0003195 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | top | vbg_typ | vbg_v | 1.226441 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | top | vbg | vbg_v | 1.226441 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | tc | tc_ppm | 16.4661 ppm/C (vdd=3.6; 2 values from 16.371 to 16.466) | at most 75 | met on the schematic |
| ff_wcs_hot | tc | tc_stretch | tc_ppm | 16.4661 ppm/C (vdd=3.6; 2 values from 16.371 to 16.466) | at most 35 | met on the schematic (stretch) |
| ff_wcs_hot | ramp_fast | startup_ramp_10us | settle_us | 27.0672 us | at most 50 | met on the schematic |
| ff_wcs_hot | pd_release | startup_pd | settle_us | 30.175 us | at most 50 | met on the schematic |
| ff_wcs_hot | vddd_loss | startup_vddd | settle_us | 30.0952 us | at most 50 | met on the schematic |
| ff_wcs_hot | top | idda | idda_ua | 37.02616 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | testmode | test_vbg | err_vbg_mv | 0.4275236 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbe | err_vbe_mv | 0.3283233 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.004 mV | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.028177 % | at most 1 | met on the schematic |
| ff_wcs_hot | isolation | test_isolation | vbg_shift_mv | 0.001 mV | at most 1 | met on the schematic |
| ff_wcs_hot | loop | loop_pm | pm_deg | 72.0291 deg | at least 45 | met on the schematic |
| ff_wcs_hot | buf_loop | buffer_pm | pm_deg | 83.127 deg | at least 45 | met on the schematic |
| ff_wcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.00150664 mV | at most 10 | met on the schematic |
| ff_wcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.22644 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | src_load | src_load_min | 1.6059 (vdd=3.0; 2 values from 1.6059 to 1.6516) | at least 1.3 | met on the schematic |
| ff_wcs_hot | tc | ptat_reading | ptat_error_c | 4.96269 C (vdd=3.6; 2 values from 4.9616 to 4.9627) | at most 8 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_drive | drive_min_ua | 12.298 uA | at least 1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_above_false | margin_low_v | 0.689163 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_below_final | margin_high_v | 0.536937 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.95993e-07 V | at most 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59996 V | at least 2.5 | met on the schematic |
| ff_wcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0007760719 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0008709496 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23947 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23947 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23962 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | pd_idda | pd_idda_ua | 0.308467 uA | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_out_peak | test_out_peak_mv | 41.6082 mV | at most 50 | met on the schematic |
| ff_wcs_hot | loop | loop_op | op_err_mv | 0.00070268 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | buf_loop | buf_loop_op | op_err_mv | 0.00070318 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_crossing | crossing_err_mv | 0.0003216 mV | at most 0.1 | met on the schematic |

180 met, 0 missed, 0 not measured, 0 benches failed (12 typical-only and 2 stretch rows not counted)

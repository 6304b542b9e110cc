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

`make crossings CORES=7` at commit dbde3f2, 2026-12-26, with bgr_core, bgr_amp, bgr_bias
and bgr_start from their extractions (build/pex, their shorted dummies left out) and
ls_up, tmux and tbuf from their schematics, as the table's header says; CG at 2.3 pF. It
took about 22 minutes. 175 rows met, none missed, and 5 not measured: the testmode bench
did not run at ff_wcs_cold ("Timestep too small" on node vdda at 256.2 us, 0.2 us into
the frame that ends test mode), so its five rows there have no figure. That bench ran at
the other five crossings and at the three CI corners; the miss stands as an open item in
signoff/pending (crossings_testmode_ff_wcs_cold) until it runs. The full table, as
scripts/crossings.tcl wrote it, is at the end of this note.

- VBG peaks: at most 1.236 V, after the VDDD events at ff_wcs_hot (row: 1.32 V).
- Start-up: one operating point at every crossing; the release level lies at least
  0.305 V below the operating point and 0.201 V above the highest state that holds
  itself (both at ss_cold_hi); the net drive into VBG is at least 9.25 uA (ff_wcs_cold);
  the forced sweep's crossing agrees with the settled VBG within 39 uV. Settling takes
  20.3 to 27.9 us on the 10 us ramp and 24.1 to 32.3 us after the release of PD and the
  VDDD events (limit 50 us), slowest at ss_bcs_hot.
- ls_up and tmux at ss, -40 C, 1.08 V against 3.6 V (ss_cold_hi): every testmode and
  vddd_loss row is met; VBG moves by at most 0.065 % through test entry, selection and
  exit (ff_hot_lo).
- Passives against transistors: box TC 16.52 to 16.70 ppm/C at ss_bcs_cold and
  ff_wcs_hot (limit 75, stretch 35). The output source stays at least 1.584 times the
  core load (ff_wcs_hot, limit 1.3).
- Loop phase margin 68.2 to 73.2 deg and buffer phase margin 77.8 to 83.0 deg (limit
  45 deg).
- VDDA current under PD is 0.485 uA at most (ff_wcs_cold, limit 1 uA).

## Run with the core alone drawn

`make crossings CORES=6` at commit b877236, 2026-12-26, with bgr_core from its extraction
and every other block from its schematic, CG at 1.5 pF. It took about 22 minutes,
alongside a `make mismatch` run on three cores. Every bench ran at every crossing: 180
rows met, none missed, none unmeasured. VBG peaked at 1.240 V after the VDDD events at
ff_wcs_hot; the release level lay at least 0.305 V below the operating point and 0.206 V
above the highest state that holds itself (ss_cold_hi); box TC 16.37 to 16.57 ppm/C at the
passive crossings; loop phase margin 68.4 to 72.0 deg and buffer phase margin 78.0 to
83.1 deg. buf_loop's operating point at ff_hot_lo and ff_wcs_hot came from the decks'
ramped 200 us transient (doc/failures.md, "Operating point of buf_loop lost at the hot
crossings"); the first run of that circuit, at commit bb2066e, lost both.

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

Crossing runs of commit dbde3f2, 2026-12-26 11:17 UTC, written by scripts/crossings.tcl
(make crossings) from `signoff sim crossings/fieref.toml` at each crossing corner.
Netlists: bgr_core from build/pex/bgr_core.spice (its extraction), bgr_amp from build/pex/bgr_amp.spice (its extraction), bgr_bias from build/pex/bgr_bias.spice (its extraction), bgr_start from build/pex/bgr_start.spice (its extraction); every other block from its schematic.

| crossing | bench | row | figure | value | limit | result |
|---|---|---|---|---|---|---|
| ss_cold_hi | top | vbg_typ | vbg_v | 1.223816 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | top | vbg | vbg_v | 1.223816 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | ramp_fast | startup_ramp_10us | settle_us | 25.1725 us | at most 50 | met on the schematic |
| ss_cold_hi | pd_release | startup_pd | settle_us | 28.2542 us | at most 50 | met on the schematic |
| ss_cold_hi | vddd_loss | startup_vddd | settle_us | 28.0487 us | at most 50 | met on the schematic |
| ss_cold_hi | top | idda | idda_ua | 25.82003 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_cold_hi | testmode | test_vbg | err_vbg_mv | 0.5708139 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbe | err_vbe_mv | 0.2855768 mV | at most 4 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_shift | vbg_shift_mv | 0.003 mV | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0313199 % | at most 1 | met on the schematic |
| ss_cold_hi | isolation | test_isolation | vbg_shift_mv | 0.005 mV | at most 1 | met on the schematic |
| ss_cold_hi | loop | loop_pm | pm_deg | 69.0459 deg | at least 45 | met on the schematic |
| ss_cold_hi | buf_loop | buffer_pm | pm_deg | 79.169 deg | at least 45 | met on the schematic |
| ss_cold_hi | pd_release | pd_off_vbg | pd_vbg_mv | 6.04407e-08 mV | at most 10 | met on the schematic |
| ss_cold_hi | pd_release | pd_final_vbg | final_vbg_v | 1.22382 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_cold_hi | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_drive | drive_min_ua | 9.4144 uA | at least 1 | met on the schematic |
| ss_cold_hi | startup_dc | release_above_false | margin_low_v | 0.201482 V | at least 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | release_below_final | margin_high_v | 0.304633 V | at least 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_off | lost_tenh_v | 5.15428e-12 V | at most 0.1 | met on the schematic |
| ss_cold_hi | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59998 V | at least 2.5 | met on the schematic |
| ss_cold_hi | isolation | isolation_pad_leak | pad_leak_ua | 7.339893e-07 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | isolation | isolation_tbuf_off | tbuf_off_ua | 3.216586e-06 uA | at most 0.1 | met on the schematic |
| ss_cold_hi | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23185 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23186 V | at most 1.32 | met on the schematic |
| ss_cold_hi | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23193 V | at most 1.32 | met on the schematic |
| ss_cold_hi | pd_release | pd_idda | pd_idda_ua | 0.423801 uA | at most 1 | met on the schematic |
| ss_cold_hi | testmode | test_out_peak | test_out_peak_mv | 0.634498 mV | at most 50 | met on the schematic |
| ss_cold_hi | loop | loop_op | op_err_mv | 0.00742334 mV | at most 0.1 | met on the schematic |
| ss_cold_hi | buf_loop | buf_loop_op | op_err_mv | 0.00744773 mV | at most 0.1 | met on the schematic |
| ss_cold_hi | startup_dc | startup_crossing | crossing_err_mv | 0.0389852 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | top | vbg_typ | vbg_v | 1.213273 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | top | vbg | vbg_v | 1.213273 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | ramp_fast | startup_ramp_10us | settle_us | 25.5259 us | at most 50 | met on the schematic |
| ff_hot_lo | pd_release | startup_pd | settle_us | 30.0169 us | at most 50 | met on the schematic |
| ff_hot_lo | vddd_loss | startup_vddd | settle_us | 29.9457 us | at most 50 | met on the schematic |
| ff_hot_lo | top | idda | idda_ua | 45.56946 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_hot_lo | testmode | test_vbg | err_vbg_mv | 0.4107841 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbe | err_vbe_mv | 0.3511777 mV | at most 4 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0648477 % | at most 1 | met on the schematic |
| ff_hot_lo | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ff_hot_lo | loop | loop_pm | pm_deg | 71.4372 deg | at least 45 | met on the schematic |
| ff_hot_lo | buf_loop | buffer_pm | pm_deg | 80.928 deg | at least 45 | met on the schematic |
| ff_hot_lo | pd_release | pd_off_vbg | pd_vbg_mv | 0.000305687 mV | at most 10 | met on the schematic |
| ff_hot_lo | pd_release | pd_final_vbg | final_vbg_v | 1.21327 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_hot_lo | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_drive | drive_min_ua | 15.1924 uA | at least 1 | met on the schematic |
| ff_hot_lo | startup_dc | release_above_false | margin_low_v | 0.638855 V | at least 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | release_below_final | margin_high_v | 0.573795 V | at least 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.76608e-07 V | at most 0.1 | met on the schematic |
| ff_hot_lo | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ff_hot_lo | isolation | isolation_pad_leak | pad_leak_ua | 0.0003634252 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0004364051 uA | at most 0.1 | met on the schematic |
| ff_hot_lo | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22672 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.22672 V | at most 1.32 | met on the schematic |
| ff_hot_lo | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.22692 V | at most 1.32 | met on the schematic |
| ff_hot_lo | pd_release | pd_idda | pd_idda_ua | 0.206942 uA | at most 1 | met on the schematic |
| ff_hot_lo | testmode | test_out_peak | test_out_peak_mv | 0.929076 mV | at most 50 | met on the schematic |
| ff_hot_lo | loop | loop_op | op_err_mv | 0.00011125 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | buf_loop | buf_loop_op | op_err_mv | 0.00019197 mV | at most 0.1 | met on the schematic |
| ff_hot_lo | startup_dc | startup_crossing | crossing_err_mv | 0.0003559 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | top | vbg_typ | vbg_v | 1.21588 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | top | vbg | vbg_v | 1.21588 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | tc | tc_ppm | 16.7017 ppm/C (vdd=3.0; 2 values from 16.514 to 16.702) | at most 75 | met on the schematic |
| ss_bcs_cold | tc | tc_stretch | tc_ppm | 16.7017 ppm/C (vdd=3.0; 2 values from 16.514 to 16.702) | at most 35 | met on the schematic (stretch) |
| ss_bcs_cold | ramp_fast | startup_ramp_10us | settle_us | 20.3011 us | at most 50 | met on the schematic |
| ss_bcs_cold | pd_release | startup_pd | settle_us | 24.2816 us | at most 50 | met on the schematic |
| ss_bcs_cold | vddd_loss | startup_vddd | settle_us | 24.0874 us | at most 50 | met on the schematic |
| ss_bcs_cold | top | idda | idda_ua | 31.98088 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_cold | testmode | test_vbg | err_vbg_mv | 0.2854475 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbe | err_vbe_mv | 0.2275689 mV | at most 4 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0351224 % | at most 1 | met on the schematic |
| ss_bcs_cold | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_cold | loop | loop_pm | pm_deg | 68.2405 deg | at least 45 | met on the schematic |
| ss_bcs_cold | buf_loop | buffer_pm | pm_deg | 77.7509 deg | at least 45 | met on the schematic |
| ss_bcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 4.77372e-08 mV | at most 10 | met on the schematic |
| ss_bcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.21588 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_cold | tc | src_load | src_load_min | 1.69927 (vdd=3.0; 2 values from 1.6993 to 1.744) | at least 1.3 | met on the schematic |
| ss_bcs_cold | tc | ptat_reading | ptat_error_c | 4.9437 C (vdd=3.6; 2 values from 4.9342 to 4.9437) | at most 8 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_drive | drive_min_ua | 11.8623 uA | at least 1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_above_false | margin_low_v | 0.869256 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | release_below_final | margin_high_v | 0.346064 V | at least 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.92348e-12 V | at most 0.1 | met on the schematic |
| ss_bcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99997 V | at least 2.5 | met on the schematic |
| ss_bcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 7.319149e-07 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 3.351267e-06 uA | at most 0.1 | met on the schematic |
| ss_bcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22715 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.22715 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.22734 V | at most 1.32 | met on the schematic |
| ss_bcs_cold | pd_release | pd_idda | pd_idda_ua | 0.279799 uA | at most 1 | met on the schematic |
| ss_bcs_cold | testmode | test_out_peak | test_out_peak_mv | 7.84856 mV | at most 50 | met on the schematic |
| ss_bcs_cold | loop | loop_op | op_err_mv | 0.00083817 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | buf_loop | buf_loop_op | op_err_mv | 0.00085824 mV | at most 0.1 | met on the schematic |
| ss_bcs_cold | startup_dc | startup_crossing | crossing_err_mv | 0.0001091 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | top | vbg_typ | vbg_v | 1.213316 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | top | vbg | vbg_v | 1.213316 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | ramp_fast | startup_ramp_10us | settle_us | 27.9499 us | at most 50 | met on the schematic |
| ss_bcs_hot | pd_release | startup_pd | settle_us | 32.2602 us | at most 50 | met on the schematic |
| ss_bcs_hot | vddd_loss | startup_vddd | settle_us | 32.1533 us | at most 50 | met on the schematic |
| ss_bcs_hot | top | idda | idda_ua | 46.08368 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ss_bcs_hot | testmode | test_vbg | err_vbg_mv | 0.3860368 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbe | err_vbe_mv | 0.3355982 mV | at most 4 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.003 mV | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0288188 % | at most 1 | met on the schematic |
| ss_bcs_hot | isolation | test_isolation | vbg_shift_mv | 0 mV | at most 1 | met on the schematic |
| ss_bcs_hot | loop | loop_pm | pm_deg | 73.2235 deg | at least 45 | met on the schematic |
| ss_bcs_hot | buf_loop | buffer_pm | pm_deg | 80.4962 deg | at least 45 | met on the schematic |
| ss_bcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.000139808 mV | at most 10 | met on the schematic |
| ss_bcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.21332 V | at least 1.1, at most 1.3 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_drive | drive_min_ua | 15.5731 uA | at least 1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_above_false | margin_low_v | 0.718701 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | release_below_final | margin_high_v | 0.494229 V | at least 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 2.25243e-08 V | at most 0.1 | met on the schematic |
| ss_bcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 2.99996 V | at least 2.5 | met on the schematic |
| ss_bcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 6.174253e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 9.52506e-05 uA | at most 0.1 | met on the schematic |
| ss_bcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23021 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23021 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23041 V | at most 1.32 | met on the schematic |
| ss_bcs_hot | pd_release | pd_idda | pd_idda_ua | 0.175547 uA | at most 1 | met on the schematic |
| ss_bcs_hot | testmode | test_out_peak | test_out_peak_mv | 0.0411894 mV | at most 50 | met on the schematic |
| ss_bcs_hot | loop | loop_op | op_err_mv | 0.00022409 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | buf_loop | buf_loop_op | op_err_mv | 0.00022844 mV | at most 0.1 | met on the schematic |
| ss_bcs_hot | startup_dc | startup_crossing | crossing_err_mv | 3.52e-05 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | top | vbg_typ | vbg_v | 1.223782 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | top | vbg | vbg_v | 1.223782 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | ramp_fast | startup_ramp_10us | settle_us | 23.7444 us | at most 50 | met on the schematic |
| ff_wcs_cold | pd_release | startup_pd | settle_us | 26.9509 us | at most 50 | met on the schematic |
| ff_wcs_cold | vddd_loss | startup_vddd | settle_us | 26.8424 us | at most 50 | met on the schematic |
| ff_wcs_cold | top | idda | idda_ua | 25.75891 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_cold | testmode | test_vbg | err_vbg_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbe | err_vbe_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbg_shift | vbg_shift_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | testmode | test_vbg_glitch | vbg_glitch_pct |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | isolation | test_isolation | vbg_shift_mv | 0.004 mV | at most 1 | met on the schematic |
| ff_wcs_cold | loop | loop_pm | pm_deg | 68.5687 deg | at least 45 | met on the schematic |
| ff_wcs_cold | buf_loop | buffer_pm | pm_deg | 80.3246 deg | at least 45 | met on the schematic |
| ff_wcs_cold | pd_release | pd_off_vbg | pd_vbg_mv | 3.31486e-05 mV | at most 10 | met on the schematic |
| ff_wcs_cold | pd_release | pd_final_vbg | final_vbg_v | 1.22378 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_drive | drive_min_ua | 9.24618 uA | at least 1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_above_false | margin_low_v | 0.829546 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | release_below_final | margin_high_v | 0.391734 V | at least 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_off | lost_tenh_v | 3.73112e-09 V | at most 0.1 | met on the schematic |
| ff_wcs_cold | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_cold | isolation | isolation_pad_leak | pad_leak_ua | 8.436126e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | isolation | isolation_tbuf_off | tbuf_off_ua | 8.595623e-05 uA | at most 0.1 | met on the schematic |
| ff_wcs_cold | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.22988 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.22989 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.22993 V | at most 1.32 | met on the schematic |
| ff_wcs_cold | pd_release | pd_idda | pd_idda_ua | 0.484748 uA | at most 1 | met on the schematic |
| ff_wcs_cold | testmode | test_out_peak | test_out_peak_mv |  |  | not measured: the bench did not run (below) |
| ff_wcs_cold | loop | loop_op | op_err_mv | 0.00749864 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | buf_loop | buf_loop_op | op_err_mv | 0.00752843 mV | at most 0.1 | met on the schematic |
| ff_wcs_cold | startup_dc | startup_crossing | crossing_err_mv | 0.0004438 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | top | vbg_typ | vbg_v | 1.226404 V | at least 1.15, at most 1.25 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | top | vbg | vbg_v | 1.226404 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | tc | tc_ppm | 16.5165 ppm/C (vdd=3.6; 2 values from 16.45 to 16.517) | at most 75 | met on the schematic |
| ff_wcs_hot | tc | tc_stretch | tc_ppm | 16.5165 ppm/C (vdd=3.6; 2 values from 16.45 to 16.517) | at most 35 | met on the schematic (stretch) |
| ff_wcs_hot | ramp_fast | startup_ramp_10us | settle_us | 27.8219 us | at most 50 | met on the schematic |
| ff_wcs_hot | pd_release | startup_pd | settle_us | 31.2975 us | at most 50 | met on the schematic |
| ff_wcs_hot | vddd_loss | startup_vddd | settle_us | 31.2142 us | at most 50 | met on the schematic |
| ff_wcs_hot | top | idda | idda_ua | 36.69006 uA | at most 50 | met on the schematic (typical-only row, not counted) |
| ff_wcs_hot | testmode | test_vbg | err_vbg_mv | 0.4281614 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbe | err_vbe_mv | 0.327173 mV | at most 4 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_shift | vbg_shift_mv | 0.002 mV | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_vbg_glitch | vbg_glitch_pct | 0.0274039 % | at most 1 | met on the schematic |
| ff_wcs_hot | isolation | test_isolation | vbg_shift_mv | 0.009 mV | at most 1 | met on the schematic |
| ff_wcs_hot | loop | loop_pm | pm_deg | 72.4567 deg | at least 45 | met on the schematic |
| ff_wcs_hot | buf_loop | buffer_pm | pm_deg | 83.0197 deg | at least 45 | met on the schematic |
| ff_wcs_hot | pd_release | pd_off_vbg | pd_vbg_mv | 0.000518763 mV | at most 10 | met on the schematic |
| ff_wcs_hot | pd_release | pd_final_vbg | final_vbg_v | 1.22641 V | at least 1.1, at most 1.3 | met on the schematic |
| ff_wcs_hot | tc | src_load | src_load_min | 1.58419 (vdd=3.0; 2 values from 1.5842 to 1.6305) | at least 1.3 | met on the schematic |
| ff_wcs_hot | tc | ptat_reading | ptat_error_c | 4.96236 C (vdd=3.6; 2 values from 4.9607 to 4.9624) | at most 8 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_states | crossings | 1 | at least 1, at most 1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_drive | drive_min_ua | 12.1021 uA | at least 1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_above_false | margin_low_v | 0.689163 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | release_below_final | margin_high_v | 0.536887 V | at least 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_off | lost_tenh_v | 1.95993e-07 V | at most 0.1 | met on the schematic |
| ff_wcs_hot | vddd_loss | vddd_loss_test_on | sel_tenh_v | 3.59997 V | at least 2.5 | met on the schematic |
| ff_wcs_hot | isolation | isolation_pad_leak | pad_leak_ua | 0.0007760721 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | isolation | isolation_tbuf_off | tbuf_off_ua | 0.0008709502 uA | at most 0.1 | met on the schematic |
| ff_wcs_hot | ramp_fast | vbg_peak_ramp_fast | vbg_peak_v | 1.23577 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | vbg_peak_pd_release | vbg_peak_v | 1.23577 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | vddd_loss | vbg_peak_vddd_loss | vbg_peak_v | 1.23584 V | at most 1.32 | met on the schematic |
| ff_wcs_hot | pd_release | pd_idda | pd_idda_ua | 0.307177 uA | at most 1 | met on the schematic |
| ff_wcs_hot | testmode | test_out_peak | test_out_peak_mv | 43.7453 mV | at most 50 | met on the schematic |
| ff_wcs_hot | loop | loop_op | op_err_mv | 0.0115109 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | buf_loop | buf_loop_op | op_err_mv | 0.0115129 mV | at most 0.1 | met on the schematic |
| ff_wcs_hot | startup_dc | startup_crossing | crossing_err_mv | 0.0010946 mV | at most 0.1 | met on the schematic |

Benches that did not run:

- ff_wcs_cold, testmode: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000256242, timestep = 1.25e-20: trouble with node "vdda", tran simulation(s) aborted and 1 more; see build/crossings/ff_wcs_cold/spec/testmode/ff_wcs_cold/run.log

175 met, 0 missed, 5 not measured, 1 benches failed (12 typical-only and 2 stretch rows not counted)

Design review
=============

The plan was reviewed before design against the specification. Findings 1 to 10 are
those of the design review of the plan; R2.1 and R2.2 come from a second reading of it.
Findings 11 to 15 come from the review of the drawn core, the model and CI time, 16
to 21 from the review of the macro on its drawn core, its output current and its supply
rejection, 22 to 24 from the review of the output-stage repair, and 25, whose fix is in
the datasheet alone, from a reading of its pass windows. M1 to M6 come from the review of
the first cut on the schematic.
Each fix was taken into the plan and then into the circuit. The last column names the
bench or run that covers the fix. Benches in it run at every corner in CI unless the
column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The output source was biased from VBG. At ss, -40 C source and core load crossed
       near VBG = 1.0 V, above a 0.8 V start-up release, so VBG could park there.
     - serious
     - bgr_bias is a cascoded beta-multiplier PTAT reference from VDDA, kicked by
       bgr_start. The output source mirrors it at 20 units, 1.62 to 1.75 times the core
       load over -40 to 105 C at every corner and supply (CI run of commit bb2066e).
       The release level sits between the highest state that holds itself without
       injection and the operating point.
     - startup_dc (rows startup_states, startup_drive, release_above_false,
       release_below_final); ramp_slow and pd_release; tc prints src_load and i2_ua per
       temperature (row src_load).
   * - 2
     - With R3 in the core the zero-slope condition moves; the card's ratios gave
       1.14 V and -150 ppm/C.
     - serious
     - Both ratios were solved together from temperature sweeps on transistors, and are
       now whole counts of one rppd unit (finding 13): R1/R2 = 26/3, R1/R3 = 26/152.
     - tc at every corner and both supplies; top at tt.
   * - 3
     - Offset reaches VBG with G = 1/(beta_B - beta_A), about 10.7; with 3x3 clusters the
       30-run sigma would exceed 14 mV about 3 % of the time.
     - serious
     - 4x4 clusters (Q1 = 16, Q2 = 128 separate instances); input pair 480 um2 per side
       (M2); long NMOS mirror in strong inversion.
     - vbg_sigma (30 runs, in the CI run named in the README); make mismatch (200 runs,
       outside CI, 8.55 mV); loop prints one_over_beta.
   * - 4
     - A latching level shifter could hold PD = 1, or a selection, after VDDD is lost, or
       power up in a random state.
     - serious
     - ls_up is ratioed and non-latching: OUT = 0 whenever IN is low or VDDD is absent.
     - vddd_loss (row startup_vddd, and rows vddd_loss_test_on and vddd_loss_test_off).
   * - 5
     - Entering test mode, the MUXO hold switch and the VBG gate could overlap and short
       VBG; MUXO charge could dump tens of mV onto VBG.
     - serious
     - tmux sequences hold release and a soft gate closure in the VDDA domain with dead
       time; 20 pF of MIM on VBG.
     - testmode prints vbg_glitch_pct (row test_vbg_glitch).
   * - 6
     - PD pulled PMOS gates to VSSA: milliamps at ff, 105 C, VBG not at zero, and
       pd_release would never exercise the start-up.
     - serious
     - Node by node: PB, PC, PBT and the injector gate to VDDA; NB, the second-stage gate
       and VBG to VSSA.
     - pd_release prints pd_vbg_mv and pd_idda_ua before the release (row pd_off_vbg)
       and final_vbg_v after it (row pd_final_vbg); the planted fault no_pc_kick fails
       pd_final_vbg.
   * - 7
     - A model with a fixed emission coefficient is off by 3.6 to 6.7 mV over temperature.
     - serious
     - model/fieref_model.sv takes dVbe as NF(T) VT ln(N2/N1), with NF0 and its temperature
       coefficient fitted to a block simulation of the pair (Q1 and Q2 from the netlist at
       equal currents, 2 to 12 uA, -40 to 105 C); the cluster counts come from the count
       list and the netlist, so a cluster slip reaches the fit.
     - model prints dvbe_err_mv, the largest difference between the model's dVbe and the
       pair's block simulation at -40, 27 and 105 C (row model_dvbe, 0.2 mV).
   * - 8
     - A source biased from VBG falls to 1.09 times the PTAT core load at the hot end.
     - minor
     - Covered by 1.
     - tc (row src_load).
   * - 9
     - The noise budget left out R1b and used the wrong offset gain.
     - minor
     - Budget corrected; noise measured rather than estimated.
     - noise at every corner.
   * - 10
     - Faults aimed at long benches would rerun sweeps at every corner.
     - minor
     - The start-up fault is aimed at pd_release and the logic fault at the logic bench.
     - faults (CI time per run).
   * - R2.1
     - With R3 in the core, VBG - Vbe1 is not PTAT: read as PTAT from 27 C it is 22 C
       off at 105 C by the plan's numbers (20 C in the tc bench, ptat_plain_error_c).
     - serious
     - The tester takes PTAT as VBG - (1 + R1/R3) Vbe1 with R1/R3 = 26/152; the datasheet
       gives that formula and the pass windows come from it.
     - tc prints ptat_27_v and ptat_error_c, the temperature error of that reading over
       -40 to 105 C (row ptat_reading, 5.0 C at every corner on the schematic); the
       model's check is pending with the model.
   * - R2.2
     - The isolation row sees only VBG: a tbuf output device left on, or its bias left
       running, with test mode off would pass every row.
     - serious
     - tbuf gates its header, bias and both output devices with TENH.
     - isolation prints pad_leak_ua over the forced sweep and tbuf_off_ua (rows
       isolation_pad_leak and isolation_tbuf_off).
   * - 11
     - The model fitted Vbe1 at a fixed current, while Q1 runs at dVbe/R2; the amplifier's
       offset had no block to come from; either taken from the whole-macro run would make
       the agreement circular.
     - serious
     - One cluster's Vbe(I, T) is fitted as the Gummel law (Is0, XTI, EG and an emission
       coefficient with its temperature coefficient) over 2 to 12 uA and the twelve-point
       temperature grid; the model solves I = dVbe/R2(T) with R2 from a block simulation of
       one rppd unit (R at 27 C, TC1, TC2) and the unit counts; Vos(T) comes from an
       open-loop DC sweep of bgr_amp with the core's input pair, its inputs at the model's
       VA(T) through the core's source resistances; the supply path from an AC run of the
       bandgap blocks; the test path from a DC sweep of tmux and tbuf. scripts/model_bench.tcl
       takes these devices from the netlist; no figure of the whole-macro run enters the
       model.
     - model prints err_mv, the largest \|VBG model - transistors\| over -40 to 105 C (locked
       row model_agreement, 2 mV), at every corner, and ptat_error_c (row model_ptat).
   * - 12
     - A 7:1 cluster slip moves both the model and the transistors, so err_mv cannot catch
       it; a slip only the whole macro shows moves no model figure.
     - serious
     - The model bench prints the model's own box TC and VBG at 27 C, with project rows
       model_tc (75 ppm/C) and model_vbg (1.15 to 1.25 V).
     - The planted fault model_cluster (tests/faults/model_cluster.patch: one Q2 cluster
       tied off as dummies in the drawing and left out of the schematic, 7:1) fails
       model_tc at every corner; err_mv stays met.
   * - 13
     - The ratios lived as single-device lengths in the schematic and as a constant in the
       tc script; drawn units need whole counts, and LVS does not compare resistor bodies,
       so schematic, layout and tc could disagree unseen.
     - serious
     - One count list, cells/bgr_core.counts, read by layout/bgr_core.py, by
       scripts/bgr_core_sch.tcl (which types out cells/bgr_core.sch unit by unit) and by the
       tc bench's PTAT formula. R2 is 3 units, so R1 is 26 units (R1/R2 = 8.67) and R3 was
       re-solved to 152 units for the corners (M3).
     - make test regenerates the schematic and compares it with the committed one; tc on
       the extraction less its shorted dummies (signoff/fieref.toml) and with them
       (signoff/bgr_core.toml) at every corner.
   * - 14
     - Capacitance-only extraction hides strap resistance in series with the resistors.
     - serious
     - R2's three units sit together at the centre of the string; VA and VB are sensed at
       the cluster straps and at R2's top end; every joint between units is drawn alike,
       and layout/bgr_core.py prints each branch's wiring with its joints, ends and Q1's
       and Q2's lines as a fraction of its resistor: 0.068 to 0.072 %, 5.8 % apart (the
       first drawing: R2 0.062 %, R1 0.40 %), and stops above 0.1 % or 10 % apart.
     - make straps (outside CI): the tc bench with those resistances inserted, recorded in
       the README (section Drawn core).
   * - 15
     - Every whole-macro temperature point was its own ngspice session; the drawn core
       adds hundreds of units and dummy HBTs to every bench.
     - serious
     - tc holds the logic's outputs (benches/inc/logic_held.inc) and steps the whole
       temperature grid in one session; the transient benches use KLU; one extracted TC
       sweep at ss_cold was timed first (about 10 s a point).
     - CI wall time recorded in README.
   * - 16
     - Once a block is drawn its devices are renumbered in the extraction, so decks that
       read VBG's operating point from MN6's vds, or the source and MN6 currents from their
       devices, and the model's search for the core's devices by name, lose their figures.
     - serious
     - No deck reads a device inside a block. The AC and noise benches keep their own
       analysis's operating point (option keepopinfo) and read VBG at its node; bgr_amp has
       a port of its own for the output source's drain, and the top level joins it and the
       second stage to VBG through 0 V probes (vsource, vstage), which tc reads; the model
       bench and the noise bench find the core's devices by what they connect to.
     - Every fieref.toml bench at every corner, on the extracted core and, since the CI run
       of commit dbde3f2, on the extracted bgr_amp, bgr_bias and bgr_start as well (their
       one named inner net, bgr_amp's GF, keeps its name in signoff's extraction);
       tests/model_test.tcl (an extraction-like netlist with renumbered devices and split
       fingers).
   * - 17
     - A 2 uA load at ss_cold leaves MN6 1.5 of its 3.5 uA, D1 falls towards the clamp's
       level and MCL sources into D1, so the clamp sets the droop (9.7 mV at 2 uA); a
       stronger source charges VBG faster after the release.
     - serious
     - The output source has 20 units (1.6 times the core load at ss_cold), its gate
       behind the filter of finding 19, so the kick reaches it only through the filter and
       MN6 keeps 3.9 uA under the load at ss_cold. The tail has 8 units and MN6 is 38 um
       wide (finding 23). The figures are in README, from its named CI run.
     - load (rows load_source and load_sink) at every corner; the peak rows in CI and
       pd_release and vddd_loss at ss, -40 C, 3.6 V (make crossings).
   * - 18
     - A push-pull output: PD pulls D1 to VSSA, which would turn a source driven from the
       second stage fully on (about 1.7 mA into MNPD2).
     - serious
     - No push-pull output; the output source stays a PTAT mirror of the bias.
     - pd_release rows pd_idda and pd_off_vbg at every corner.
   * - 19
     - PSRR has a trough of 24.5 dB near 300 kHz, where pixel readout puts its row-rate
       ripple; a MIM on PB delays the clamp and the start-up, and more CF alone needs about
       280 pF.
     - minor
     - MPO's own gate GF is split from PB by RF, 3 MOhm of rppd over an n-well on VDDA, and
       held to VDDA by CG, 2.3 pF since bgr_amp was drawn (1.5 pF before; with the gates'
       own capacitance the corner sat near 15 kHz, a settling time constant of 11 us at
       tt, and now near 11 kHz, est.), and the resistor's body capacitance goes to VDDA,
       not VSSA. PB keeps its own speed for the clamp's bias and the kick.
     - psrr prints psrr_min_db and its frequency over 10 Hz to 10 MHz (row psrr_band), with
       noise, loop and the peak rows; 40.8 to 41.1 dB with the loop blocks drawn (CI run of
       commit dbde3f2).
   * - 20
     - Strap arithmetic: a chain of n units has n - 1 joints and two ends, R2's wiring is
       nearly all ends, and Q1's and Q2's emitter lines sit in the dVbe loop.
     - minor
     - Covered with finding 14: every joint drawn alike, units in columns so that joints
       join units of one column, Q1's and Q2's lines counted, fractions within 10 %.
     - make gds (the script stops on a fraction of 0.1 % or more or a spread over 10 %);
       make straps (outside CI).
   * - 21
     - TEST_OUT overshoots by 0.15 to 0.27 V after each select: the buffer slews from
       MUXO's hold level at VSSA and M6's gate is driven to VSSA.
     - minor
     - A clamp on M6's gate (MCL from VH, a replica MR1 of M6 at a tenth of its density
       and a level shift MR2, fed at once by a starved PMOS when the header turns on),
       CC doubled to 4.8 pF, and the input pair's wells on VDDA so that MUXO is not lifted
       through M2's gate while the Vbe1 gate closes.
     - testmode prints test_out_peak_mv (row test_out_peak, 50 mV) at every corner, and
       settle_vbg_us and settle_vbe_us for the tester's waits.
   * - 22
     - A bypass of the source's gate filter that opens with the kick ties the larger source
       to the kicked PB (1.359 V peak at ss, -40 C, 3.6 V) and leaves its gate at the
       kicked level for 1.5 to 5 us while D1 still settles.
     - serious
     - No bypass and no helper: the source follows PB only through the filter, at every
       moment of the start-up, so no state holds a switch on. The start-up is slower for
       it (doc/failures.md), within the 50 us of the specification.
     - startup_dc on the extraction (rows startup_states, startup_drive,
       release_above_false, release_below_final); pd_release and ramp_fast with their peak
       and settling rows in CI (CI run of commit bb2066e) and at ss, -40 C, 3.6 V (make
       crossings, doc/crossings.md).
   * - 23
     - The repair raised the TC at ss_cold from 16.0 to 20.3 ppm/C, with no cause known;
       matching MN6's density with the larger source lowers D1 towards the clamp.
     - serious
     - Cause found from the tc bench's new figures (VA - VB, D1 - D2 and the clamp's
       current at each temperature): D1 - D2 rose by about 58 mV and drifted by 30 mV, and
       the drain conductance of the pair and of the mirror made that an offset drift of
       -64 uV against +22 uV before. The tail went to 8 units and MN6 to 38 um, which holds
       D1 - D2 flat over temperature; the clamp stays under 1 nA. The worst TC stays 0.14
       ppm/C over the repair's 16.5 ppm/C aim (three attempts in doc/failures.md).
     - tc at every corner and supply (rows tc, tc_stretch and src_load; the new figures per
       temperature); load at ss_cold; CI run of commit bb2066e.
   * - 24
     - A bench was taken as converged when VBG sat near 1.2 V, so an unsettled operating
       point at one corner could still give a figure.
     - serious
     - Each small-signal bench and the model's supply-rejection block compares its
       operating point (VBG, MPO's gate, PB, D1) with the end of its settled transient;
       startup_dc starts every sweep afresh from settled node sets (a sweep that started
       where the one before ended found a false solution) and compares its crossing,
       found in 20 uV steps, with the settled VBG.
     - Rows psrr_op, noise_op, loop_op, buf_loop_op, model_psrr_op and startup_crossing (at
       most 0.1 mV) at every corner; the model bench also stops above 0.1 mV; CI run of
       commit bb2066e.
   * - 25
     - The pass windows took e, the nominal-device test-path bound, as a real part's error;
       the buffer's offset mismatch is not in e.
     - serious
     - The datasheet says what the windows leave out.
     - None: no bench runs the test path with mismatch.
   * - M1
     - Noise at ff_hot read 536 nV/rtHz against 600, an 11 % margin.
     - minor
     - Input pair doubled to 96/5 um per side (deeper weak inversion), which the mismatch
       also needed; the largest contributors are printed by the noise bench.
     - noise at every corner (row noise_10k; 458 nV/rtHz at ff_hot on the schematic).
   * - M2
     - vbg_sigma read 10.6 mV from 30 runs, over the plan's 10 mV trigger for larger
       clusters.
     - serious
     - Input pair 96/5 um per side (twice the area). The 200-run split puts the HBT
       clusters first (7.1 mV), then the amplifier (4.8 mV), the rest 0.8 mV.
     - make mismatch (200 runs, outside CI): 8.55 mV; vbg_sigma (30 runs) in CI.
   * - M3
     - Worst TC read 24.7 ppm/C at ss_cold with the ratios centred on tt.
     - minor
     - R3 re-solved for the lowest worst corner: 152 units, which tilts tt slightly
       negative and balances ss_cold against ff_hot.
     - tc and tc_extracted at every corner: 8.5, 17.1 and 15.5 ppm/C at tt, ss_cold and
       ff_hot (3.0 V) on the schematic and on the extraction.
   * - M4
     - VBG overshoots to 1.42 V on a 10 us VDDA ramp and to 1.62 V on the release of PD
       at ss_cold, above the 1.32 V top of the 1.2 V domain.
     - serious
     - Kick on PB weakened (l = 200 um): 1.43 V on PD release at ss_cold. The rest came
       from the second stage's gate (D1), which sat near VSSA while the core started and
       needed about 2 us to reach MN6's threshold while the output source charged VBG: a
       clamp in bgr_amp (MCL, with a replica of MN6 at a tenth of its current density)
       now holds D1 near that threshold through the start-up and is off at the operating
       point. Peaks in the CI run and at the crossings: README and doc/crossings.md (at most
       1.300 V, PD release at ss, -40 C, 3.6 V). The attempts are listed in doc/failures.md.
     - ramp_fast, ramp_slow, pd_release and vddd_loss print vbg_peak_v (rows vbg_peak_*)
       at every corner.
   * - M5
     - No figure gave the VDDA current in power-down.
     - minor
     - pd_release prints pd_idda_ua before the release.
     - pd_release at every corner (row pd_idda, at most 1 uA).
   * - M6
     - The corners never crossed: ls_up at low VDDD against high VDDA when cold, headroom
       and leakage when hot at low VDDA, passives opposite to the MOS corner.
     - minor
     - make crossings runs each block's shortest bench at those crossings, outside CI.
     - doc/crossings.md.

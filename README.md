# fieref

fieref is a 1.2 V bandgap reference hard macro on IHP SG13G2 for the column ADCs of an
image sensor. It runs untrimmed from a noisy 3.3 V analog rail and gives a production
tester a key-locked path to read VBG and Vbe1 at an analog pad.

The core is a scaled op-amp bandgap: a 1:8 pair of diode-connected npn13G2 clusters (16 and
128 separate instances, so the kit's per-instance spread averages out), with R1, R2 and a
scale pair R3 that lifts the HBT's low zero-TC voltage to 1.22 V. Every resistor is a chain
of one rppd unit, in the counts of cells/bgr_core.counts (R1 26, R2 3, R3 152), which the
layout script, the schematic generator and the tc bench all read. A two-stage Miller
amplifier drives VBG, and its output source follows a PTAT current reference that tracks the
core's own load. The gates of that source and of the amplifier's tail reach the reference
through an RC filter held to VDDA, so supply ripple above about 11 kHz (est.) does not
move their currents; a clamp holds the second stage's gate near its threshold through the
start-up, so VBG does not overshoot the 1.2 V domain. The test logic is synthesisable
SystemVerilog behind four non-latching level shifters, taken through the stock OpenROAD
flow, and a real-number SystemVerilog model, fitted at each corner to block simulations,
stands for the macro in the logic's bench and in long records. bgr_core, bgr_amp, bgr_bias
and bgr_start are drawn, and every bench of the whole macro simulates their extractions;
ls_up, tmux and tbuf are still schematics.

## Block diagram

```
 VDDA ───────┬───────────────┬────────────────────┬──────────────┬──────────────┐
             │               │                    │              │              │
        bgr_start ──KICK──► bgr_bias ──PB PC NB──► bgr_amp ──────┼──► VBG ──┐   │
             │ senses VBG    │ PBT (test only)     │ CF 20 pF     │   (2 pF) │   │
             └──── INJ ────► bgr_core ◄─ D1 D2 TAIL┘              │          │   │
                             Q1 16, Q2 128, R1 R2 R3              │        tmux ─► tbuf ─► TEST_OUT
                                                                  │     VBG / Vbe1  │     (30 pF, 100 kOhm)
 PD TCK TDI TRST_N ─► fieref_test (VDDD) ─► ls_up x4 ─► PD, test enable, selects ──┘
```

| block | what it is |
|---|---|
| bgr_core | HBT clusters, resistor string and the amplifier's PMOS input pair |
| bgr_amp | rest of the two-stage amplifier, output source, 20 pF filter on VBG |
| bgr_bias | cascoded PTAT current reference from VDDA, and the test buffer's bias |
| bgr_start | injects into the bias and the core until VBG passes its release level |
| ls_up | ratioed, non-latching level shifter from VDDD to VDDA |
| tmux | VBG and Vbe1 transmission gates, MUXO hold and the break-before-make sequencer |
| tbuf | unity-gain test buffer, unpowered with test mode off |
| fieref_test | key-locked serial test control (rtl/fieref_test.sv) |
| fieref_model | real-number model of VBG, Vbe1 and the test path (model/fieref_model.sv) |

The leaf cells are xschem schematics in cells/, the top level is spice/fieref.spice, the
benches are ngspice decks in benches/ driven where needed by Tcl scripts in scripts/, the
model is model/fieref_model.sv, and the flow's configuration is in flow/.
doc/datasheet.md (generated from doc/datasheet.md.in and a sign-off run) has the pins, the
electrical characteristics over the corners, the curves and the tester procedure with its
waits and pass windows; doc/design_review.rst has the review table, doc/failures.md the
design failures met so far, and doc/crossings.md the runs at the crossing corners.

## Results

CI (`.ci/run`, which runs `make` and then `make test`) ran on a clean clone of commit
dbde3f2 on 2026-12-26 in 28.6 minutes of wall time on 8 cores and exited 0. The commits
after it change only this README, the datasheet, its generator and template (the netlist
labels of its rows, the 200-sample mismatch figure and what the pass windows leave out)
and the plots generated from that run's folders, signoff/pending (its reasons, and a row
for the crossings run outside CI), a comment in the Makefile, and doc/ notes, and then
commit c5c4a37's check of RF's and RB's drawn length in the layout scripts with the
Makefile rule it needs, and commit 8a615fb's temp folder for each layout script (both
below); no circuit, bench or configuration. Its last lines were
SIGNOFF PASS for all five configurations: fieref (the whole macro, 55 of 55 rows and 3 of
3 planted faults), bgr_core, bgr_amp, bgr_bias and bgr_start (each drawn block's DRC,
LVS and one row). The planted faults were caught 4 of 4: the start-up slip (no_pc_kick,
at pd_release), the key check (key_check, at the logic bench), the layout slip
(cluster_on_va, at LVS) and the model slip (model_cluster, one Q2 cluster tied off, at the
model's own TC). signoff/pending lists one aim of the project beyond the specification,
unmet, and one item of the sign-off tool (below).

CI ran once more on a clean clone of commit c5c4a37, whose layout scripts of bgr_amp and
bgr_bias check RF's and RB's drawn length against the netlist (the drawing is the same), in
30.6 minutes, over the 30-minute aim:
SIGNOFF PASS on all five configurations, and fieref's spec/table.md equal to the one below
to the printed digits.

CI on commit 640eb5b failed, and so did a rerun of it on a clean clone: fieref's planted
fault no_pc_kick could not be built (SIGNOFF FAIL fieref, faults 2 of 3), because two
layout scripts loading the kit's PCell library at once deleted each other's temporary
files (Design failures, "Planted fault's build lost to the kit's PCell library"). Commit
8a615fb starts each layout script with a temp folder of its own. CI then ran on a clean
clone of commit 8a615fb, with a read-only copy of the shared documents and locked limits
beside it, in 69.2 minutes on 8 cores and exited 0: SIGNOFF PASS on all five
configurations, the lock check passed in each, fieref's 3 of 3 planted faults were caught,
and fieref's spec/table.md was equal to the one below to the printed digits. The 30-minute
aim was missed: fieref's spec group alone took 2630 s, while the whole run of commit
dbde3f2, with the same circuit and benches, took 28.6 minutes; the cause was not looked
into.

The first table is spec/table.md of signoff/fieref.toml in the run of commit dbde3f2.
Every analog figure in it comes from the whole macro in ngspice with bgr_core, bgr_amp,
bgr_bias and bgr_start from their extractions (Magic, capacitance only, their shorted
dummies left out) and ls_up, tmux and tbuf from their schematics, netlisted by xschem,
with estimated wire loads on the nets between blocks. signoff writes "on the schematic" in
the status column because those three blocks are not drawn yet. The model rows compare the
real-number model with that netlist; the logic rows come from the Icarus benches of the
RTL with the model on its outputs, and the flow rows from the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled VBG into the 2 pF column-reference load, whole macro, test mode off | at least 1.15, at most 1.25 | 1.2199 | V | tt | 1.2199 | 1.2199 | met on the schematic |
| the whole macro reaches its bandgap operating point at every corner (no false or rail state) | at least 1.1, at most 1.3 | 1.2238 | V | ss_cold | 1.2134 | 1.2238 | met on the schematic |
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C); on the extracted core once it is drawn | at most 75 | 16.748 | ppm/C | ff_hot vdd=3.0 | 9.2482 | 16.748 | met on the schematic |
| stretch: box-method TC | at most 35 | 16.748 | ppm/C | ff_hot vdd=3.0 | 9.2482 | 16.748 | met on the schematic (stretch) |
| mismatch sigma of VBG, 30 fixed-seed samples at the typical corner | at most 0.014 | 0.0086389 | V | tt, sigma of 30 samples | 0.0086389 | 0.0086389 | met on the schematic |
| rejection of VDDA ripple at VBG, 10 kHz | at least 40 | 60.297 | dB | ff_hot | 60.297 | 62.034 | met on the schematic |
| stretch: rejection of VDDA ripple at VBG, 1 MHz | at least 20 | 47.465 | dB | ff_hot | 47.465 | 49.94 | met on the schematic (stretch) |
| output noise density at VBG, 10 kHz, from .noise | at most 600 | 450.54 | nV/rtHz | ff_hot | 349.27 | 450.54 | met on the schematic |
| VDDA ramps 0 to its corner value in 10 us: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 29.714 | us | ss_cold | 24.259 | 29.714 | met on the schematic |
| VDDA ramps 0 to its corner value in 1 ms: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 0 | us | tt | 0 | 0 | met on the schematic |
| release of power-down from the all-off state: VBG within 1% of its final value, counted from the release | at most 50 | 33.938 | us | ss_cold | 27.945 | 33.938 | met on the schematic |
| no state keeps the enabled core at zero: VDDA ramps with VDDD absent, and VDDD lost with PD = 1 or with a selection on; VBG within 1% of its final value, worst case, counted from the event | at most 50 | 33.742 | us | ss_cold | 27.832 | 33.742 | met on the schematic |
| VDDA current with test mode off, averaged over a settled window of a transient | at most 50 | 33.898 | uA | tt | 33.898 | 33.898 | met on the schematic |
| test mode on, VBG selected by the serial key and select: \|TEST_OUT - VBG\| into 30 pF and 100 kOhm | at most 4 | 0.42987 | mV | ff_hot | 0.34248 | 0.42987 | met on the schematic |
| test mode on, Vbe1 selected: \|TEST_OUT - Vbe1\| into 30 pF and 100 kOhm | at most 4 | 0.36451 | mV | ff_hot | 0.23123 | 0.36451 | met on the schematic |
| test logic can never change VBG: largest move of settled VBG between test off and each selection | at most 1 | 0.003 | mV | ss_cold | 0.002 | 0.003 | met on the schematic |
| test logic can never change VBG: VBG stays within 1% of its settled value (the settling band) through every entry, selection change and exit of test mode | at most 1 | 0.029871 | % | ss_cold | 0.021717 | 0.029871 | met on the schematic |
| test mode off, pad path isolated and unpowered: largest move of settled VBG while TEST_OUT is forced from VSSA to VDDA | at most 1 | 0.006 | mV | ss_cold | 0.001 | 0.006 | met on the schematic |
| phase margin of the bandgap loop (amplifier, core and load), broken at the amplifier output | at least 45 | 69.072 | deg | ss_cold | 69.072 | 71.838 | met on the schematic |
| phase margin of the test buffer into 30 pF and 100 kOhm | at least 45 | 77.285 | deg | ss_cold | 77.285 | 81.473 | met on the schematic |
| largest \|VBG model - VBG transistors\| over the temperature grid -40 to 105 C, model parameters from block simulations at the same corner | at most 2 | 0.17496 | mV | ss_cold | 0.03401 | 0.17496 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left by the router of the stock flow with sg13g2_stdcell | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 18.977 | ns | tt | 18.977 | 18.977 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1319 | ns | tt | 0.1319 | 0.1319 | met |
| VBG under PD, before the release: the all-off state the start-up starts from | at most 10 | 0.0005185 | mV | ff_hot | 4.7758e-08 | 0.0005185 | met on the schematic |
| VBG at the end of the pd_release record, 130 to 150 us after the release: the macro reached its operating point | at least 1.1, at most 1.3 | 1.2238 | V | ss_cold | 1.2134 | 1.2238 | met on the schematic |
| output source over core load, lowest over the TC sweep | at least 1.3 | 1.5977 |  | ss_cold vdd=3.0 | 1.5977 | 1.7261 | met on the schematic |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from its 27 C reading, against the true temperature over -40 to 105 C (ptat_plain_error_c gives VBG - Vbe1 read the same way) | at most 8 | 4.959 | C | ss_cold vdd=3.6 | 4.9398 | 4.959 | met on the schematic |
| falling zeros of the net drive into VBG over 0 to 1.3 V: one operating point, no false one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| net drive into VBG, lowest over forced VBG 0 to 1.0 V | at least 1 | 9.0041 | uA | ss_cold | 9.0041 | 15.661 | met on the schematic |
| start-up release level above the highest state that holds itself without injection | at least 0.1 | 0.68916 | V | ff_hot | 0.68916 | 0.86926 | met on the schematic |
| start-up release level below the operating point | at least 0.1 | 0.35201 | V | ss_cold | 0.35201 | 0.52364 | met on the schematic |
| test enable at VDDA level after VDDD is lost with a selection on | at most 0.1 | 1.9599e-07 | V | ff_hot | 3.9442e-12 | 1.9599e-07 | met on the schematic |
| test enable at VDDA level before VDDD is lost: the selection was really on | at least 2.5 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| test mode off: largest TEST_OUT current while the pad is forced from VSSA to VDDA (the pad path is isolated) | at most 0.1 | 0.00077607 | uA | ff_hot | 7.3232e-07 | 0.00077607 | met on the schematic |
| test mode off: VDDA current of the test buffer, driven by the macro's own bias and enables (the pad path is unpowered) | at most 0.1 | 0.00087095 | uA | ff_hot | 3.3514e-06 | 0.00087095 | met on the schematic |
| highest VBG of the whole 10 us VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2311 | V | ss_cold | 1.2274 | 1.2311 | met on the schematic |
| highest VBG of the whole 1 ms VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2339 | V | tt | 1.2181 | 1.2339 | met on the schematic |
| highest VBG of the whole pd_release record, the release of power-down included: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2311 | V | ss_cold | 1.2274 | 1.2311 | met on the schematic |
| highest VBG over the records of every VDDD event (each with its own VDDA ramp): within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2312 | V | ss_cold | 1.2275 | 1.2312 | met on the schematic |
| VDDA current under PD, averaged over a settled window of the pd_release transient before the release (the datasheet's limit) | at most 1 | 0.30718 | uA | ff_hot | 0.2798 | 0.30718 | met on the schematic |
| box-method TC of the model's VBG over -40 to 105 C, parameters from block simulations at the corner | at most 75 | 16.882 | ppm/C | ff_hot | 9.76 | 16.882 | met on the schematic |
| the model's VBG at 27 C, parameters from block simulations at the corner | at least 1.15, at most 1.25 | 1.2264 | V | ss_cold | 1.2161 | 1.2264 | met on the schematic |
| largest \|model dVbe - pair block simulation\| at -40, 27 and 105 C, at the model's branch current | at most 0.2 | 0.006 | mV | ss_cold | 0.0038675 | 0.006 | met on the schematic |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from 27 C: the model's reading against the transistors' over -40 to 105 C | at most 2 | 0.060361 | C | ss_cold | 0.040889 | 0.060361 | met on the schematic |
| largest excursion of TEST_OUT above its settled value after the VBG and Vbe1 selects, each from its last rising TCK to the next frame, into 30 pF and 100 kOhm | at most 50 | 17.136 | mV | ff_hot | 4.8495 | 17.136 | met on the schematic |
| largest move of settled VBG while a 2 uA load is sourced from it, from a settled transient | at most 1 | 0.708 | mV | ss_cold | 0.571 | 0.708 | met on the schematic |
| largest move of settled VBG while a 1 uA load is sunk into it, from a settled transient | at most 1 | 0.316 | mV | ff_hot | 0.179 | 0.316 | met on the schematic |
| rejection of VDDA ripple at VBG, lowest from 10 Hz to 10 MHz (its frequency is psrr_min_hz) | at least 40 | 40.752 | dB | ss_cold | 40.752 | 41.097 | met on the schematic |
| largest difference of the psrr bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | 0.011483 | mV | ss_cold | 0.00019609 | 0.011483 | met on the schematic |
| largest difference of the noise bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | 0.011217 | mV | ss_cold | 0.00026859 | 0.011217 | met on the schematic |
| largest difference of the loop bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | 0.01152 | mV | ss_cold | 0.00019641 | 0.01152 | met on the schematic |
| largest difference of the buffer loop bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | 0.01154 | mV | ss_cold | 0.00017041 | 0.01154 | met on the schematic |
| the forced-VBG sweep's single crossing, found in 20 uV steps, against VBG settled from a VDDA ramp with the same wiring | at most 0.1 | 0.0009277 | mV | ss_cold | 0.0004627 | 0.0009277 | met on the schematic |
| largest difference of the model's supply-rejection block's operating point (VBG, MPO's gate, PB, D1) from its settled transient's | at most 0.1 | 0.011659 | mV | ss_cold | 0.00010679 | 0.011659 | met on the schematic |

Every row of signoff/fieref.toml with the loop blocks from their schematics (CI run of
commit bb2066e, bgr_core already extracted, CG at 1.5 pF) against all four loop blocks
drawn and extracted (the CI run above, CG at 2.3 pF), each as its worst value and where,
from the two runs' spec/table.md:

| Row | Limit | Unit | loop blocks from schematics: worst, where | all four drawn: worst, where |
|---|---|---|---|---|
| settled VBG into the 2 pF column-reference load, whole macro, test mode off | at least 1.15, at most 1.25 | V | 1.22, tt | 1.2199, tt |
| the whole macro reaches its bandgap operating point at every corner (no false or rail state) | at least 1.1, at most 1.3 | V | 1.2238, ss_cold | 1.2238, ss_cold |
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C); on the extracted core once it is drawn | at most 75 | ppm/C | 16.623, ff_hot vdd=3.0 | 16.748, ff_hot vdd=3.0 |
| stretch: box-method TC | at most 35 | ppm/C | 16.623, ff_hot vdd=3.0 | 16.748, ff_hot vdd=3.0 |
| mismatch sigma of VBG, 30 fixed-seed samples at the typical corner | at most 0.014 | V | 0.009457, tt, sigma of 30 samples | 0.0086389, tt, sigma of 30 samples |
| rejection of VDDA ripple at VBG, 10 kHz | at least 40 | dB | 60.817, ff_hot | 60.297, ff_hot |
| stretch: rejection of VDDA ripple at VBG, 1 MHz | at least 20 | dB | 51.451, ff_hot | 47.465, ff_hot |
| output noise density at VBG, 10 kHz, from .noise | at most 600 | nV/rtHz | 430.92, ff_hot | 450.54, ff_hot |
| VDDA ramps 0 to its corner value in 10 us: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | us | 23.002, tt | 29.714, ss_cold |
| VDDA ramps 0 to its corner value in 1 ms: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | us | 0, tt | 0, tt |
| release of power-down from the all-off state: VBG within 1% of its final value, counted from the release | at most 50 | us | 26.357, tt | 33.938, ss_cold |
| no state keeps the enabled core at zero: VDDA ramps with VDDD absent, and VDDD lost with PD = 1 or with a selection on; VBG within 1% of its final value, worst case, counted from the event | at most 50 | us | 26.238, tt | 33.742, ss_cold |
| VDDA current with test mode off, averaged over a settled window of a transient | at most 50 | uA | 34.28, tt | 33.898, tt |
| test mode on, VBG selected by the serial key and select: \|TEST_OUT - VBG\| into 30 pF and 100 kOhm | at most 4 | mV | 0.43087, ff_hot | 0.42987, ff_hot |
| test mode on, Vbe1 selected: \|TEST_OUT - Vbe1\| into 30 pF and 100 kOhm | at most 4 | mV | 0.36669, ff_hot | 0.36451, ff_hot |
| test logic can never change VBG: largest move of settled VBG between test off and each selection | at most 1 | mV | 0.004, tt | 0.003, ss_cold |
| test logic can never change VBG: VBG stays within 1% of its settled value (the settling band) through every entry, selection change and exit of test mode | at most 1 | % | 0.032941, ss_cold | 0.029871, ss_cold |
| test mode off, pad path isolated and unpowered: largest move of settled VBG while TEST_OUT is forced from VSSA to VDDA | at most 1 | mV | 0.001, tt | 0.006, ss_cold |
| phase margin of the bandgap loop (amplifier, core and load), broken at the amplifier output | at least 45 | deg | 69.226, ss_cold | 69.072, ss_cold |
| phase margin of the test buffer into 30 pF and 100 kOhm | at least 45 | deg | 77.568, ss_cold | 77.285, ss_cold |
| largest \|VBG model - VBG transistors\| over the temperature grid -40 to 105 C, model parameters from block simulations at the same corner | at most 2 | mV | 0.054023, ss_cold | 0.17496, ss_cold |
| failed checks of the self-checking bench around the model | at most 0 |  | 0, tt | 0, tt |
| output bits unknown (x or z) after reset | at most 0 |  | 0, tt | 0, tt |
| violations left by the router of the stock flow with sg13g2_stdcell | at most 0 |  | 0, tt | 0, tt |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 18.977, tt | 18.977, tt |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.1319, tt | 0.1319, tt |
| VBG under PD, before the release: the all-off state the start-up starts from | at most 10 | mV | 0.0015059, ff_hot | 0.0005185, ff_hot |
| VBG at the end of the pd_release record, 130 to 150 us after the release: the macro reached its operating point | at least 1.1, at most 1.3 | V | 1.2238, ss_cold | 1.2238, ss_cold |
| output source over core load, lowest over the TC sweep | at least 1.3 |  | 1.6203, ss_cold vdd=3.0 | 1.5977, ss_cold vdd=3.0 |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from its 27 C reading, against the true temperature over -40 to 105 C (ptat_plain_error_c gives VBG - Vbe1 read the same way) | at most 8 | C | 4.9573, ss_cold vdd=3.6 | 4.959, ss_cold vdd=3.6 |
| falling zeros of the net drive into VBG over 0 to 1.3 V: one operating point, no false one | at least 1, at most 1 |  | 1, tt | 1, tt |
| net drive into VBG, lowest over forced VBG 0 to 1.0 V | at least 1 | uA | 9.1697, ss_cold | 9.0041, ss_cold |
| start-up release level above the highest state that holds itself without injection | at least 0.1 | V | 0.68916, ff_hot | 0.68916, ff_hot |
| start-up release level below the operating point | at least 0.1 | V | 0.35205, ss_cold | 0.35201, ss_cold |
| test enable at VDDA level after VDDD is lost with a selection on | at most 0.1 | V | 1.9599e-07, ff_hot | 1.9599e-07, ff_hot |
| test enable at VDDA level before VDDD is lost: the selection was really on | at least 2.5 | V | 3, ss_cold | 3, ss_cold |
| test mode off: largest TEST_OUT current while the pad is forced from VSSA to VDDA (the pad path is isolated) | at most 0.1 | uA | 0.00077607, ff_hot | 0.00077607, ff_hot |
| test mode off: VDDA current of the test buffer, driven by the macro's own bias and enables (the pad path is unpowered) | at most 0.1 | uA | 0.00087095, ff_hot | 0.00087095, ff_hot |
| highest VBG of the whole 10 us VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | V | 1.234, ss_cold | 1.2311, ss_cold |
| highest VBG of the whole 1 ms VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | V | 1.2345, tt | 1.2339, tt |
| highest VBG of the whole pd_release record, the release of power-down included: within the 1.2 V domain of the column ADCs | at most 1.32 | V | 1.234, ss_cold | 1.2311, ss_cold |
| highest VBG over the records of every VDDD event (each with its own VDDA ramp): within the 1.2 V domain of the column ADCs | at most 1.32 | V | 1.2341, ss_cold | 1.2312, ss_cold |
| VDDA current under PD, averaged over a settled window of the pd_release transient before the release (the datasheet's limit) | at most 1 | uA | 0.30847, ff_hot | 0.30718, ff_hot |
| box-method TC of the model's VBG over -40 to 105 C, parameters from block simulations at the corner | at most 75 | ppm/C | 16.737, ff_hot | 16.882, ff_hot |
| the model's VBG at 27 C, parameters from block simulations at the corner | at least 1.15, at most 1.25 | V | 1.2264, ss_cold | 1.2264, ss_cold |
| largest \|model dVbe - pair block simulation\| at -40, 27 and 105 C, at the model's branch current | at most 0.2 | mV | 0.006, ss_cold | 0.006, ss_cold |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from 27 C: the model's reading against the transistors' over -40 to 105 C | at most 2 | C | 0.057936, ss_cold | 0.060361, ss_cold |
| largest excursion of TEST_OUT above its settled value after the VBG and Vbe1 selects, each from its last rising TCK to the next frame, into 30 pF and 100 kOhm | at most 50 | mV | 14.892, ff_hot | 17.136, ff_hot |
| largest move of settled VBG while a 2 uA load is sourced from it, from a settled transient | at most 1 | mV | 0.665, ff_hot | 0.708, ss_cold |
| largest move of settled VBG while a 1 uA load is sunk into it, from a settled transient | at most 1 | mV | 0.315, ff_hot | 0.316, ff_hot |
| rejection of VDDA ripple at VBG, lowest from 10 Hz to 10 MHz (its frequency is psrr_min_hz) | at least 40 | dB | 47.135, ss_cold | 40.752, ss_cold |
| largest difference of the psrr bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | mV | 0.0010214, ss_cold | 0.011483, ss_cold |
| largest difference of the noise bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | mV | 0.00098743, ss_cold | 0.011217, ss_cold |
| largest difference of the loop bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | mV | 0.0010217, ss_cold | 0.01152, ss_cold |
| largest difference of the buffer loop bench's operating point (VBG, MPO's gate, PB, D1) from the settled transient's | at most 0.1 | mV | 0.0010171, ss_cold | 0.01154, ss_cold |
| the forced-VBG sweep's single crossing, found in 20 uV steps, against VBG settled from a VDDA ramp with the same wiring | at most 0.1 | mV | 0.036108, ss_cold | 0.0009277, ss_cold |
| largest difference of the model's supply-rejection block's operating point (VBG, MPO's gate, PB, D1) from its settled transient's | at most 0.1 | mV | 0.00103, ss_cold | 0.011659, ss_cold |

The drawing moved the band's rejection most: 47.1 to 47.4 dB became 40.8 to 41.1 dB,
through GF's capacitance to the substrate in bgr_amp's extraction, after CG had gone from
1.5 to 2.3 pF to hold it over 40 dB (section Drawn loop blocks). Start-up settling rose
from 21 to 26 us to 24 to 34 us with the larger CG, inside 50 us; the model's agreement at
ss_cold from 0.05 to 0.17 mV and the operating-point agreements at ss_cold from 1 to
12 uV, each inside its row (section Results in detail).

## Use

On a clean checkout, with the tools of this machine (section Make targets):

```
make          # the views, then the top bench at tt
make model    # the views, then the model bench at tt
```

`make` netlists the leaf cells with xschem, compiles the test logic for Icarus, draws the
core with KLayout's Python, extracts it through `signoff extract` and drops its shorted
dummies, then runs the top bench at tt. It prints VBG, the VDDA current, the amplifier's
input offset (VA - VB) and the pair's dVbe, the rows that bench judges (vbg_typ, vbg,
idda), and a last line "Not a sign-off." that names the blocks still simulated from their
schematics and the run folder, build/signoff/fieref.sim.top.

`make model` builds the same views and runs the model bench at tt: block simulations of
one HBT cluster, the 1:8 pair, one rppd unit, the amplifier, the supply path and the test
path, the fitted real-number model in Icarus over the temperature grid, and the whole macro
on transistors over the same grid. It prints the fitted parameters, the agreement
(err_mv, at most 2 mV) and the model's own TC, VBG at 27 C, dVbe and PTAT figures with
their rows. Its run folder is build/sim-model-tt.

`make test` is CI's whole check; only its SIGNOFF PASS lines sign anything off.

## Results in detail

The drawn core's own configuration, signoff/bgr_core.toml, in the same run: zero DRC errors,
an LVS match, and the TC of the whole macro with bgr_core simulated from Magic's netlist,
dummies kept, and every other block from its schematic. Its table:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C), whole macro with the drawn core extracted | at most 75 | 16.752 | ppm/C | ss_cold vdd=3.6 | 9.1519 | 16.752 | met |

TC side by side, box method over -40 to 105 C in ppm/C. The first two columns come from the
CI run above: the whole macro with the four drawn blocks extracted (fieref.toml) and with
only the core extracted, its dummies kept (bgr_core.toml). The third is the CI run of
commit bb2066e (core extracted, CG at 1.5 pF), the last the run before the output stage's
repair (commit 84b5a6d, core extracted).

| corner, VDDA | four blocks drawn | core drawn, dummies kept | commit bb2066e | before the repair |
|---|---|---|---|---|
| tt, 3.0 V | 9.37 | 9.28 | 9.33 | 8.46 |
| tt, 3.6 V | 9.25 | 9.15 | 9.19 | 8.39 |
| ss_cold, 3.0 V | 16.66 | 16.72 | 16.52 | 16.00 |
| ss_cold, 3.6 V | 16.70 | 16.75 | 16.59 | 16.10 |
| ff_hot, 3.0 V | 16.75 | 16.61 | 16.62 | 15.69 |
| ff_hot, 3.6 V | 16.57 | 16.42 | 16.43 | 15.48 |

The repair's own aim was 16.5 ppm/C or less at every corner and supply; the worst stands
0.25 ppm/C over it (open item tc_repair_aim below), far inside the specification's 75 and
its stretch of 35. doc/failures.md ("TC rose with the larger output source") has the
cause and the three attempts. The core-only column moved by up to 0.2 ppm/C from commit
bb2066e although only CG changed, which should not move a settled VBG: the tc bench
averages each temperature over 70 to 100 us after its 50 us ramp ends, and GF, now slower,
may not have settled there to the last tens of microvolts (an estimate from the filter's
time constant, not a run).

The noise bench names its largest contributors at 10 kHz in that run, the extraction's
devices grouped by what they connect to: at ff_hot, where the total is 451 nV/rtHz, MP1 and
MP2 give 230 nV/rtHz each and a device of bgr_amp's extraction (x33) 123 nV/rtHz.

Mismatch: the 30-sample row of the CI run reads 8.64 mV. `make mismatch` (200 fixed seeds
at tt, every block from its schematic, outside CI) gave 8.54 mV at commit e64fc3d, with CG
at 1.5 pF and its top bench's 50 us VDDA ramp (with the 10 us ramp an HBT stalled the
transient in 6 of the 200 samples; doc/failures.md). A fit of VBG on the amplifier offset
(VA - VB) and on the pair's dVbe (VA - VC) of every sample splits it into 7.08 mV from the
HBT clusters, 4.78 mV from the amplifier and 0.77 mV from the rest: the larger output
source and second stage left the amplifier's share where it was (4.78 mV on the circuit of
commit 3768edb, 8.50 mV in all).

VBG stays below 1.32 V, the top of the 1.2 V domain of the column ADCs, through every
start-up: its highest peak in the run is 1.234 V, on the 1 ms VDDA ramp at tt. Until the
clamp on the second-stage gate went in, it overshot to 1.42 V on a 10 us VDDA ramp and
1.43 V on the release of PD at ss_cold; doc/failures.md has the cause and the seven
attempts. `make crossings` ran the circuit at the six crossing corners with the four loop
blocks drawn and extracted (commit dbde3f2): 175 rows met, none missed, VBG's highest peak
1.236 V at ff_wcs_hot; the testmode bench did not run at ff_wcs_cold ("Timestep too
small"), so its five rows there are unmeasured and stand in signoff/pending
(doc/crossings.md).

Start-up is slower with the source's gate filter: VBG comes within 1 % of its final value
24 to 30 us after VDDA passes 3.0 V on the 10 us ramp and 28 to 34 us after the release of
PD, inside the specification's 50 us (at most 3.3 and 6.9 us in the CI run of commit
84b5a6d, before the repair). Its last millivolt takes longer, as the filter settles: at
ss_cold, with CG at 1.5 pF, VBG was within 0.1 mV of its final value about 90 us after the
10 us ramp started (isolation bench in the CI run of commit 1f4708e, whose windows then
began at 50 us; doc/failures.md, "Settled-VBG references taken before VBG had settled").

Every small-signal bench and the model's supply-rejection block compare their operating
point (VBG, MPO's gate, PB, D1) with the end of a settled transient of the same wiring;
the largest difference in the run is 11.7 uV, at ss_cold (rows psrr_op, noise_op,
loop_op, buf_loop_op, model_psrr_op, at most 0.1 mV). At ff_hot every one of those decks
took its operating point from the ramped 200 us transient, as Newton from the node sets
failed there (doc/failures.md). startup_dc sweeps the forced VBG from the settled node
sets, each sweep afresh, and its single crossing lies within 1 uV of the settled VBG (row
startup_crossing).

Open items, as signoff/pending gives them:
- tc_repair_aim: the repaired output stage's own TC aim of 16.5 ppm/C is missed by at most
  0.25 ppm/C (16.75 ppm/C at ff_hot, 3.0 V with the four blocks drawn; 16.64 at best in the
  three recorded attempts); the specification's TC rows are met.
- kit_rule_decks (tool): the kit's DRC deck may miss some wide-metal spacings and reads
  LU.b loosely; the project's own rule deck measures both on every drawn block (sections
  Drawn core and Drawn loop blocks).

![VBG against temperature, extracted blocks and extracted core with its dummies](doc/plots/vbg_temperature.png)

![Start-up on a 10 us VDDA ramp](doc/plots/startup_ramp.png)

The datasheet (doc/datasheet.md) and its curves (doc/plots/, more of them there) are
generated from the run folders of this CI run by `make datasheet` and `make plots`.

TEST_OUT stays within 15 mV of its settled value after every select (row test_out_peak,
50 mV; it overshot by 0.22 to 0.26 V before). The test buffer slewed from MUXO's hold
level at VSSA with M6's gate driven to VSSA; a clamp now holds that gate near its
threshold (a replica of M6 at a tenth of its density, fed at once by a starved PMOS when
the header turns on), CC is 4.8 pF, and the input pair's wells sit on VDDA so that MUXO
is not lifted through M2's gate while the Vbe1 gate closes. doc/failures.md has the
attempts.

## Output current and supply rejection

The load bench draws 2 uA from VBG, then drives 1 uA into it, through a current sink of
100 MOhm output impedance with 2 us edges, and prints VBG's settled shift for each. The
psrr bench prints the lowest rejection from 10 Hz to 10 MHz and its frequency. Both have
project rows at 1 mV for either load and 40 dB over the whole band, and both are met:

| corner | 2 uA sourced, mV | 1 uA sunk, mV | lowest PSRR, dB | at, kHz | PSRR at 10 kHz, dB | VDDA current, uA |
|---|---|---|---|---|---|---|
| tt | 0.57 | 0.21 | 41.1 | 224 | 62.0 | 33.9 |
| ss_cold | 0.71 | 0.18 | 40.8 | 200 | 61.0 | 24.9 |
| ff_hot | 0.68 | 0.32 | 41.1 | 251 | 60.3 | 46.6 |

From the CI run above (load and psrr benches, four blocks drawn and extracted). With the
loop blocks from their schematics (CI run of commit bb2066e) the band's trough was 47.1 to
47.4 dB and the sourced load moved VBG by 0.54 to 0.67 mV; before the repair (CI run of
commit 84b5a6d) by 1.41 to 9.84 mV, with a trough of 24.5 dB near 300 kHz.

The output source MPO has 20 units (1.60 to 1.73 times the core's load over -40 to 105 C,
row src_load), so MN6 keeps its current under a 2 uA load at ss_cold and the clamp MCL
stays off. Its gate and the tail's, GF, reach PB through RF, 3 MOhm of rppd over an n-well
on VDDA, and are held to VDDA by CG, 2.3 pF: above the filter's corner the source's and the
tail's Vsg follow VDDA where the bias loop no longer does, and the resistor's body
capacitance goes to VDDA, not to VSSA. A PMOS pulls GF to VDDA at once under PD. There is
no bypass of the filter and no start-up helper, so no switch has a state in which it stays
on (design review 22 in doc/design_review.rst). The tail went to 8 units and MN6 to
38 um, which holds D1 - D2 flat over temperature (doc/failures.md). IDDA at tt is 33.9 uA
with test mode off, within the 35 uA aim.

## Drawn core

bgr_core is drawn by layout/bgr_core.py, a KLayout Python script that places the kit's
PCells and its npn13G2 cell one by one and draws every strap itself, reading the unit
counts from cells/bgr_core.counts. The HBTs form a 3 x 3 centroid of 4 x 4 clusters inside
a ring of dummy HBTs. The rppd units stand in 5 rows of 73 columns with a dummy at each row
end: R2's three units in the middle of the centre column, whole columns of R1A and R1B
alternating beside it, two mixed columns with the rest of R1 and R3 and four fillers, then
whole columns of R3A and R3B alternating, every resistor mirrored about the centre column.
The input pair is a row of ABBA fingers with a dummy at each end. Every dummy and filler has
all its terminals on one net, so LVS drops it. The core measures 194 x 323 um (the first
drawing, with the units in rows, 232 x 392 um). signoff/bgr_core.toml checks DRC and LVS of
the core and runs the tc bench with the core extracted and the other blocks as schematics.

Strap wiring. Each resistor's chain runs up one column and down the next, and every joint
between two units is drawn alike: a Metal1 landing with 4 x 5 Via1 cuts across the unit's
full width, Metal2, and the same landing back, either across the channel to the unit above
or, at a turn, along a Metal2 lane over the units' bodies (Metal1 plates cover every unit
alike from each contact bar to its middle). R2's bottom end is one such landing on a
14 um trunk to Q2. VA and VB are sensed at Q1's strap and at R2's top bar, and VSSA's port
is labelled on Q1's emitter strap. The script computes each branch's wiring from its drawn
widths and the high-end sheet and cut resistances of the kit's Magic extraction rules:
its joints, both ends, and Q1's and Q2's lines from the sense point through the cells'
cuts, rows and straps to the port (a network solution of the emitter mesh and of R2's feed
to the eight Q2 clusters). It prints each as a fraction of its resistor, counted as units
times 3640 Ohm (rppd's 260 Ohm/sq over the drawn 28 x 2 um body), with Q1's line counted
(1 + R1/R3) times with R1 and the difference of the two lines with R2, as VBG sees them,
and stops above 0.1 % or above 10 % between the largest and the smallest fraction:

| wiring | first drawing, Ohm | first drawing, % of the resistor | now, Ohm | now, % of the resistor |
|---|---|---|---|---|
| R1A | 375.2 | 0.396 | 66.5 | 0.0717 |
| R1B | 362.3 | 0.383 | 66.6 | 0.0719 |
| R2 | 6.78 | 0.062 | 7.65 | 0.0679 |
| R3A | 781.1 | 0.141 | 383.6 | 0.0693 |
| R3B | 761.2 | 0.138 | 386.3 | 0.0698 |
| Q1's line | 21.7 | | 1.20 | |
| Q2's line | 8.2 | | 0.96 | |

The first drawing's fractions leave the two lines out; its lines are what the same network
reads on its straps (the script of that drawing did not count them). The fractions now
spread by 5.8 %; at Magic's typical and low-end resistances, where the cuts fall more than
the metal, by 3.6 and 8.5 %. The extraction is capacitance only, so no CI bench sees the
wiring. `make straps` (scripts/straps.tcl, outside CI) runs the tc bench on the schematic,
plain and with the printed figures in series with each chain and with Q1's and Q2's
emitters, each with a temperature coefficient of 3.9e-3/K (an estimate for the metal and
vias, not a kit figure). In its run on the circuit of commit 3386f9a:

| corner, VDDA | TC plain, ppm/C | TC with the straps, ppm/C | TC moved, ppm/C | VBG at 27 C moved, mV | TC with the first drawing's figures, ppm/C |
|---|---|---|---|---|---|
| tt, 3.0 V | 8.46 | 8.45 | -0.02 | +0.004 | 12.47 |
| tt, 3.6 V | 8.39 | 8.38 | -0.01 | +0.003 | 12.63 |
| ss_cold, 3.0 V | 16.00 | 16.02 | +0.02 | +0.005 | 27.34 |
| ss_cold, 3.6 V | 16.10 | 16.11 | +0.01 | +0.004 | 27.43 |
| ff_hot, 3.0 V | 15.69 | 15.67 | -0.02 | +0.004 | 6.89 |
| ff_hot, 3.6 V | 15.48 | 15.46 | -0.02 | +0.003 | 7.06 |

The last column comes from one run outside `make straps` with the first drawing's figures
inserted the same way (its lines as above); it moved VBG at 27 C up by 2.3 to 2.8 mV. The
straps no longer tilt VBG: the TC moves by 0.02 ppm/C at most, against up to 11.3 ppm/C.
The CI benches still do not include them.

Simulation netlist. signoff's extraction of the core (`signoff extract`, Magic,
capacitance only) keeps every dummy, and ngspice starts each bipolar junction at its
critical voltage, so the 52 dummy HBTs with every terminal on VSSA defeat the whole
macro's operating point. `make pex` writes build/pex/bgr_core.spice from that netlist with
scripts/dummies.tcl, which drops exactly the devices whose every terminal sits on one net
(52 npn13G2, 16 rppd and 2 PMOS, as LVS drops them) and nothing else, and fails unless the
count of each kind equals the dummies that layout/bgr_core.py reports it drew. The layout
keeps every dummy. signoff/fieref.toml simulates this netlist in every bench
(`extracted`), and signoff/bgr_core.toml Magic's netlist with its dummies.

![bgr_core layout](doc/plots/bgr_core_layout.png)

The layout plot is rendered in batch by the same script (`make layout-plot`).

## Drawn loop blocks

bgr_amp, bgr_bias and bgr_start are drawn by layout/bgr_amp.py, layout/bgr_bias.py and
layout/bgr_start.py, each a short KLayout Python script on layout/kit.py, which holds only
what every script repeats (the kit's PCells one at a time, boxes, via stacks, port labels,
substrate and well ties, the plot); every device is placed and every strap drawn by the
block's own script, with no router. Each block has its configuration of kind analog,
signoff/BLOCK.toml: DRC with the kit's deck, LVS, and one row on that block alone, drawn and
extracted, with the rest of the macro from its schematics (bgr_core included) at the
lock's corners. `make test` runs the project's own rule deck (LU.b and the wide-line
spaces) on every drawn block, and signoff/fieref.toml simulates all four drawn blocks from
their extractions, less their shorted dummies (`make pex`).

- bgr_amp: the MN3/MN4 mirror as six 8 um fingers, dummy, MN3, MN4, MN4, MN3, dummy, in
  one row; MN6 beside its clamp replica MR1; CC, the four CF plates and CG as cap_cmim, the
  CF plates on one Metal5 bottom plate on VSSA; RF as one bent rppd of the kit's PCell (41
  segments, 40 bends) over an n-well tied to VDDA, which also holds CG and the p-channel
  row, so that the gate filter's net GF sees the well and not the substrate; the VSSA tie
  ring, PD line and PC line between the n-channel row and everything on VDDA, so no VDDA
  metal runs over or beside D1, D2 or VBG. CG is 32 x 48 um (2.3 pF): with 1.5 pF the
  extraction's 6.5 fF from GF to the substrate left the band's rejection at 39.75 dB at
  ff_hot (doc/failures.md, "Band rejection with the loop blocks drawn").
- bgr_bias: MN1 and MN2 (K = 8) as one common-centroid row of 8 um fingers with a dummy
  at each end (D B B B B A B B B B D); MP3, MP4 and their cascodes side by side in one
  n-well with one orientation; RB as 20 rppd units of 28 x 2 um, like the core's, with a
  dummy unit at each end. Its units add their contact heads: RB extracts 0.9 % above the
  schematic's single device at every corner (an operating point at 1 uA).
- bgr_start: nine devices in two rows, the PMOS in one n-well tied to VDDA, MPS's 60 um
  gate as one straight finger, which sets the block's width; no dummies, no matching.

The drawn blocks in the CI run named in section Results: zero DRC errors and an LVS match
each, areas as signoff's LVS figures give them, and each block's own row, drawn and
extracted, with the rest of the macro from its schematics:

| block | area, um2 | row of its configuration | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| bgr_core | 62,741 | box TC, -40 to 105 C, worst of 3.0 and 3.6 V, ppm/C | at most 75 | 9.28 | 16.75 | 16.61 |
| bgr_amp | 44,186 | rejection of VDDA ripple at VBG, 10 kHz, dB | at least 40 | 62.6 | 61.7 | 60.5 |
| bgr_bias | 8,365 | release of PD, VBG within 1 %, us | at most 50 | 27.8 | 33.9 | 27.6 |
| bgr_start | 765 | 10 us VDDA ramp, VBG within 1 %, us | at most 50 | 24.1 | 29.5 | 24.6 |

The four drawn blocks take 116,056 um2, the sum that the macro's assembly starts from
(ls_up, tmux, tbuf and the logic's routed block still to come). `make rules` reads every
drawn block clean: the farthest N+ area from a substrate tie lies 2.1, 11.9, 18.9 and 6.3 um
away in bgr_core, bgr_amp, bgr_bias and bgr_start (LU.b, at most 20 um), and no space
beside a wide line falls under its rule.

![bgr_amp layout](doc/plots/bgr_amp_layout.png)

![bgr_bias layout](doc/plots/bgr_bias_layout.png)

![bgr_start layout](doc/plots/bgr_start_layout.png)

The layout plots are rendered in batch by each block's script (`make layout-plot`).

## Model

model/fieref_model.sv is a real-number SystemVerilog model of VBG, Vbe1 and the test path,
written as its equations: one cluster's Vbe(I, T) as the Gummel law with an emission
coefficient that moves with temperature; dVbe = NF(T) VT ln(N2/N1) with N1 and N2 from the
count list and NF(T) from the pair; the branch current solved as I = dVbe / R2(T) from one
rppd unit's R(T) and the unit counts; the amplifier's offset Vos(T) times the offset gain
1/(beta_B - beta_A), computed from the counts; VBG = (1 + R1/R3) Vbe1 + (R1/R2) dVbe +
G Vos; VDDA and its ripple through a first-order supply path; power-down; and the test path
as gain and offset, driving TEST_OUT only in test mode. Its defaults are the fits at tt.

The command bench `model` (scripts/model_bench.tcl, `make model` at tt) fits these
parameters at its corner from block simulations whose devices it takes from the netlist
that the bench simulates, the core's extraction, by what they connect to (Q1's and Q2's
instances, the unit of R2 at VC, the input pair's fingers):
one 16-instance cluster and the Q1/Q2 pair over 2 to 12 uA and -40 to 105 C, one rppd unit,
an open-loop DC sweep of bgr_amp with the core's input pair, an AC run of the bandgap
blocks, and a DC sweep of tmux and tbuf. It then runs the model in Icarus over the tc
grid (12 temperatures) and the whole macro on transistors over the same grid in one
ngspice session (benches/tc.sp, logic outputs held). No figure of the whole-macro run
enters the model. In the CI run above, on the extracted core:

| corner | err_mv, mV (limit 2) | model's TC, ppm/C (limit 75) | tc bench's TC at 3.0 V, for comparison | dVbe against the pair, mV (limit 0.2) |
|---|---|---|---|---|
| tt | 0.065 | 9.76 | 9.37 | 0.0045 |
| ss_cold | 0.175 | 16.44 | 16.66 | 0.0060 |
| ff_hot | 0.034 | 16.88 | 16.75 | 0.0039 |

The planted fault model_cluster ties one Q2 cluster off as dummies in the drawing and
leaves it out of the schematic (7:1), so LVS still matches and the extraction carries the
slip: the block fits take it into the model, err_mv stays met because both sides move,
and the model's own TC row fails at every corner: 99.2, 80.3 and 110.7 ppm/C at tt,
ss_cold and ff_hot in the CI run. The margin at ss_cold is small. err_mv at ss_cold rose
from 0.05 mV (CI run of commit bb2066e) to 0.175 mV with CG at 2.3 pF, inside its 2 mV;
the transistors' grid is the tc deck, read before GF may have settled to its last tens of
microvolts (section Results in detail).
The logic bench wraps the RTL and the model's test path: a correct key and select bring
the selected node to TEST_OUT within the datasheet's pass window after the tester's wait,
and anything else leaves the pad path off.

## Test logic and its stock flow

rtl/fieref_test.sv goes through the stock OpenROAD flow for ihp-sg13g2 with
sg13g2_stdcell ($FLOW_HOME) by one script, scripts/flow.tcl (`make flow`), with the
configuration and SDC in flow/: TCK at 10 MHz, the tester pins launched on falling TCK,
the outputs due 20 ns before the next rising TCK for the level shifters, CORNERS = slow
fast, a 5 % derate, and the kit traps of the flow (clock-tree fanout 8, track pitches, no
decap fill). The script then times the routed design at the slow and fast corners, each
with only its own Liberty and the flow's extraction. In the CI run:
0 router violations, worst setup slack 18.98 ns and worst hold slack 0.132 ns
over the two corners (5 % derate); flow and timing took 63 s.
Everything the flow writes stays in build/flow; its GDS and ODB are not committed, and
the flow's own `make lvs` is not used.

## Make targets

```
make          # netlists from the schematics, the logic, the drawn blocks' GDS and extractions, then the typical top bench
make gds      # build/gds/BLOCK.gds of every drawn block from layout/BLOCK.py (bgr_core also reads the count list)
make pex      # build/pex/BLOCK.spice: each drawn block's extraction less its shorted dummies, for simulation
make straps   # the tc bench with the printed strap wiring in series, at tt, ss_cold and ff_hot (outside CI)
make test     # CI's check: unit tests, the logic bench, the core's own rule check, then signoff on each configuration
make model    # the model bench at tt: block fits, the model in Icarus, the macro on transistors
make flow     # the test logic through the stock OpenROAD flow, timed at the slow and fast corners
make rules    # LU.b and the wide-line spacing measured on every drawn block's GDS
make datasheet  # doc/datasheet.md from doc/datasheet.md.in and the run folders of build/signoff
make plots    # doc/plots from the same run folders (needs gnuplot; outside CI)
make mismatch # 200 fixed-seed samples at tt, split by group (outside CI)
make crossings CORES=6  # each block's shortest bench at the crossing corners (outside CI)
```

`make test` needs the tools installed on this machine: ngspice, xschem, Icarus Verilog,
tclsh with tcllib, a Python with the klayout module (PYTHON_EXE), Yosys, OpenROAD with
OpenSTA and the OpenROAD flow scripts ($FLOW_HOME), GNU time, and the IHP SG13G2 kit in
$PDK_ROOT; .ci/run installs the Debian packages among them and checks the rest. It also
needs `signoff`, the sign-off command,
which is not part of this project. It runs the benches at every corner and holds each
figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the open list, signoff/pending,
which CI prints first.

Besides the kit's DRC deck, which signoff runs, the project measures two of the kit's rules
on every drawn block with its own KLayout deck, rules/bgr_core_rules.drc: the largest distance
from N+ Activ outside a well to a substrate tie (LU.b, at most 20 um), and the smallest
space beside a wide line on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and
TM2.bR). `make rules` prints each figure, names a layer with no wide line in words, lists
the violations and fails on any of them or on anything it could not read.

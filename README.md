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
through an RC filter held to VDDA, so supply ripple above about 30 kHz does not move their
currents; a clamp holds the second stage's gate near its threshold through the start-up,
so VBG does not overshoot the 1.2 V domain. The test logic is synthesisable
SystemVerilog behind four non-latching level shifters, taken through the stock OpenROAD
flow, and a real-number SystemVerilog model, fitted at each corner to block simulations,
stands for the macro in the logic's bench and in long records. bgr_core is drawn, and every
bench of the whole macro simulates its extraction; the other six blocks are still
schematics.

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

CI (`.ci/run`, which calls `make test`) ran on a clean clone of commit 84b5a6d on
2026-12-26 in 17.6 minutes of wall time on 8 cores, and exited 0. The commits after it
change only this README, the datasheet's template and generator, the datasheet and plots
generated from that run's folders, doc/ notes, the reasons in signoff/pending, and
scripts/straps.tcl (make straps, outside CI); no circuit, CI bench or configuration. Its last
lines were SIGNOFF PASS for bgr_core and SIGNOFF OPEN for fieref: every row of the
specification met, the two project rows of the output-current and band-rejection aims
unmet and on the open list (below), and the planted faults caught 4 of 4: the start-up
slip (no_pc_kick, at pd_release), the key check (key_check, at the logic bench), the layout
slip (cluster_on_va, at LVS) and the model slip (model_cluster, one Q2 cluster tied off, at
the model's own TC).

The first table is spec/table.md of signoff/fieref.toml in that run. Every analog figure
in it comes from the whole macro in ngspice with bgr_core from its extraction (Magic,
capacitance only, its shorted dummies left out) and the other six blocks from their
schematics, netlisted by xschem, with estimated wire loads on the nets between blocks.
signoff writes "on the schematic" in the status column because those six blocks are not
drawn yet. The model rows compare the real-number model with that netlist; the logic rows
come from the Icarus benches of the RTL with the model on its outputs, and the flow rows
from the stock OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled VBG into the 2 pF column-reference load, whole macro, test mode off | at least 1.15, at most 1.25 | 1.2198 | V | tt | 1.2198 | 1.2198 | met on the schematic |
| the whole macro reaches its bandgap operating point at every corner (no false or rail state) | at least 1.1, at most 1.3 | 1.2235 | V | ss_cold | 1.2135 | 1.2235 | met on the schematic |
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C); on the extracted core once it is drawn | at most 75 | 16.104 | ppm/C | ss_cold vdd=3.6 | 8.39 | 16.104 | met on the schematic |
| stretch: box-method TC | at most 35 | 16.104 | ppm/C | ss_cold vdd=3.6 | 8.39 | 16.104 | met on the schematic (stretch) |
| mismatch sigma of VBG, 30 fixed-seed samples at the typical corner | at most 0.014 | 0.0095141 | V | tt, sigma of 30 samples | 0.0095141 | 0.0095141 | met on the schematic |
| rejection of VDDA ripple at VBG, 10 kHz | at least 40 | 56.416 | dB | ss_cold | 56.416 | 57.767 | met on the schematic |
| stretch: rejection of VDDA ripple at VBG, 1 MHz | at least 20 | 28.373 | dB | ff_hot | 28.373 | 29.291 | met on the schematic (stretch) |
| output noise density at VBG, 10 kHz, from .noise | at most 600 | 457.23 | nV/rtHz | ff_hot | 369.32 | 457.23 | met on the schematic |
| VDDA ramps 0 to its corner value in 10 us: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 3.2692 | us | ss_cold | 0.9642 | 3.2692 | met on the schematic |
| VDDA ramps 0 to its corner value in 1 ms: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 0 | us | tt | 0 | 0 | met on the schematic |
| release of power-down from the all-off state: VBG within 1% of its final value, counted from the release | at most 50 | 6.8833 | us | ss_cold | 5.373 | 6.8833 | met on the schematic |
| no state keeps the enabled core at zero: VDDA ramps with VDDD absent, and VDDD lost with PD = 1 or with a selection on; VBG within 1% of its final value, worst case, counted from the event | at most 50 | 6.6871 | us | ss_cold | 5.2859 | 6.6871 | met on the schematic |
| VDDA current with test mode off, averaged over a settled window of a transient | at most 50 | 29.016 | uA | tt | 29.016 | 29.016 | met on the schematic |
| test mode on, VBG selected by the serial key and select: \|TEST_OUT - VBG\| into 30 pF and 100 kOhm | at most 4 | 0.43085 | mV | ff_hot | 0.34092 | 0.43085 | met on the schematic |
| test mode on, Vbe1 selected: \|TEST_OUT - Vbe1\| into 30 pF and 100 kOhm | at most 4 | 0.3667 | mV | ff_hot | 0.23035 | 0.3667 | met on the schematic |
| test logic can never change VBG: largest move of settled VBG between test off and each selection | at most 1 | 0.001 | mV | ff_hot | 0 | 0.001 | met on the schematic |
| test logic can never change VBG: VBG stays within 1% of its settled value (the settling band) through every entry, selection change and exit of test mode | at most 1 | 0.14649 | % | ff_hot | 0.1219 | 0.14649 | met on the schematic |
| test mode off, pad path isolated and unpowered: largest move of settled VBG while TEST_OUT is forced from VSSA to VDDA | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| phase margin of the bandgap loop (amplifier, core and load), broken at the amplifier output | at least 45 | 71.117 | deg | ss_cold | 71.117 | 71.725 | met on the schematic |
| phase margin of the test buffer into 30 pF and 100 kOhm | at least 45 | 77.572 | deg | ss_cold | 77.572 | 81.578 | met on the schematic |
| largest \|VBG model - VBG transistors\| over the temperature grid -40 to 105 C, model parameters from block simulations at the same corner | at most 2 | 0.049225 | mV | ss_cold | 0.036779 | 0.049225 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left by the router of the stock flow with sg13g2_stdcell | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 18.977 | ns | tt | 18.977 | 18.977 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1319 | ns | tt | 0.1319 | 0.1319 | met |
| VBG under PD, before the release: the all-off state the start-up starts from | at most 10 | 0.0012664 | mV | ff_hot | 6.4649e-09 | 0.0012664 | met on the schematic |
| VBG at the end of the pd_release record, 130 to 150 us after the release: the macro reached its operating point | at least 1.1, at most 1.3 | 1.2235 | V | ss_cold | 1.2135 | 1.2235 | met on the schematic |
| output source over core load, lowest over the TC sweep | at least 1.3 | 1.3788 |  | ss_cold vdd=3.0 | 1.3788 | 1.4882 | met on the schematic |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from its 27 C reading, against the true temperature over -40 to 105 C (ptat_plain_error_c gives VBG - Vbe1 read the same way) | at most 8 | 5.1075 | C | ss_cold vdd=3.0 | 5.0645 | 5.1075 | met on the schematic |
| falling zeros of the net drive into VBG over 0 to 1.3 V: one operating point, no false one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| net drive into VBG, lowest over forced VBG 0 to 1.0 V | at least 1 | 6.8128 | uA | ss_cold | 6.8128 | 11.54 | met on the schematic |
| start-up release level above the highest state that holds itself without injection | at least 0.1 | 0.68916 | V | ff_hot | 0.68916 | 0.86926 | met on the schematic |
| start-up release level below the operating point | at least 0.1 | 0.35154 | V | ss_cold | 0.35154 | 0.52326 | met on the schematic |
| test enable at VDDA level after VDDD is lost with a selection on | at most 0.1 | 1.9599e-07 | V | ff_hot | 3.9369e-12 | 1.9599e-07 | met on the schematic |
| test enable at VDDA level before VDDD is lost: the selection was really on | at least 2.5 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| test mode off: largest TEST_OUT current while the pad is forced from VSSA to VDDA (the pad path is isolated) | at most 0.1 | 0.0007759 | uA | ff_hot | 7.3165e-07 | 0.0007759 | met on the schematic |
| test mode off: VDDA current of the test buffer, driven by the macro's own bias and enables (the pad path is unpowered) | at most 0.1 | 0.00087122 | uA | ff_hot | 3.3503e-06 | 0.00087122 | met on the schematic |
| highest VBG of the whole 10 us VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2324 | V | ss_cold | 1.2208 | 1.2324 | met on the schematic |
| highest VBG of the whole 1 ms VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.227 | V | tt | 1.2157 | 1.227 | met on the schematic |
| highest VBG of the whole pd_release record, the release of power-down included: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2707 | V | ff_hot | 1.2521 | 1.2707 | met on the schematic |
| highest VBG over the records of every VDDD event (each with its own VDDA ramp): within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2707 | V | ff_hot | 1.2521 | 1.2707 | met on the schematic |
| VDDA current under PD, averaged over a settled window of the pd_release transient before the release (the datasheet's limit) | at most 1 | 0.30814 | uA | ff_hot | 0.2798 | 0.30814 | met on the schematic |
| box-method TC of the model's VBG over -40 to 105 C, parameters from block simulations at the corner | at most 75 | 16.051 | ppm/C | ss_cold | 8.837 | 16.051 | met on the schematic |
| the model's VBG at 27 C, parameters from block simulations at the corner | at least 1.15, at most 1.25 | 1.226 | V | ss_cold | 1.2161 | 1.226 | met on the schematic |
| largest \|model dVbe - pair block simulation\| at -40, 27 and 105 C, at the model's branch current | at most 0.2 | 0.006 | mV | ss_cold | 0.0038675 | 0.006 | met on the schematic |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from 27 C: the model's reading against the transistors' over -40 to 105 C | at most 2 | 0.043516 | C | ss_cold | 0.037627 | 0.043516 | met on the schematic |
| largest excursion of TEST_OUT above its settled value after the VBG and Vbe1 selects, each from its last rising TCK to the next frame, into 30 pF and 100 kOhm | at most 50 | 14.853 | mV | ff_hot | 3.3537 | 14.853 | met on the schematic |
| largest move of settled VBG while a 2 uA load is sourced from it, from a settled transient | at most 1 | 9.844 | mV | ss_cold | 1.414 | 9.844 | missed on the schematic |
| largest move of settled VBG while a 1 uA load is sunk into it, from a settled transient | at most 1 | 0.468 | mV | ss_cold | 0.444 | 0.468 | met on the schematic |
| rejection of VDDA ripple at VBG, lowest from 10 Hz to 10 MHz (its frequency is psrr_min_hz) | at least 40 | 24.477 | dB | ss_cold | 24.477 | 24.827 | missed on the schematic |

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
dummies kept, and the other blocks from their schematics. Its table:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C), whole macro with the drawn core extracted | at most 75 | 16.104 | ppm/C | ss_cold vdd=3.6 | 8.39 | 16.104 | met |

TC side by side, box method over -40 to 105 C in ppm/C, from the same CI run. The
extraction adds only capacitance, so the settled VBG, and with it the TC, is the same
with and without the dummies to the printed digits, and the same as the schematic's in the
run before the core took its layout key in fieref.toml.

| corner, VDDA | extracted core, dummies left out (fieref.toml) | extracted core, dummies kept (bgr_core.toml) |
|---|---|---|
| tt, 3.0 V | 8.46 | 8.46 |
| tt, 3.6 V | 8.39 | 8.39 |
| ss_cold, 3.0 V | 16.00 | 16.00 |
| ss_cold, 3.6 V | 16.10 | 16.10 |
| ff_hot, 3.0 V | 15.69 | 15.69 |
| ff_hot, 3.6 V | 15.48 | 15.48 |

The noise bench names its largest contributors at 10 kHz in that run, the extraction's
pair fingers and HBT instances grouped by what they connect to: at ff_hot, where the total
is 457 nV/rtHz, MP1 and MP2 give 235 nV/rtHz each and the mirror device MN4 179 nV/rtHz.

Mismatch: the 30-sample row of the CI run, on the extracted core, reads 9.51 mV. `make
mismatch` (200 fixed seeds at tt, schematic, outside CI) gave 8.50 mV on the circuit of
commit 3768edb; it has not been run on the extracted core. A fit of VBG on the amplifier
offset (VA - VB) and on the pair's dVbe (VA - VC) of every sample split it into 7.07 mV from
the HBT clusters, 4.78 mV from the amplifier and 0.77 mV from the rest.

VBG stays below 1.32 V, the top of the 1.2 V domain of the column ADCs, through every
start-up: its highest peak in the run is 1.271 V, on the release of PD at ff_hot. Until
the clamp on the second-stage gate went in, it overshot to 1.42 V on a 10 us VDDA ramp and
1.43 V on the release of PD at ss_cold; doc/failures.md has the cause and the seven
attempts. The crossing corners (make crossings) have not been run on the extracted core.

signoff noted for startup_dc that at tt some points of the forced-VBG sweep converged only
through ngspice's transient fallback (six points in the record); its figures there equal
those of the earlier runs on the schematic.

Open items, as signoff/pending gives them:
- load_source: VBG moves by 9.84 mV at ss_cold (3.02 at tt, 1.41 at ff_hot) for 2 uA
  sourced, against the 1 mV aim (section Output current and supply rejection).
- psrr_band: the lowest rejection from 10 Hz to 10 MHz is 24.48 dB at 282 kHz at ss_cold
  (24.75 and 24.83 dB at tt and ff_hot), against the 40 dB aim.
- For both, a repair of bgr_amp after three recorded attempts each (doc/failures.md) met
  the aims where its benches converged on the extracted core, but three benches did not
  converge with it, so it has not landed.
- kit_rule_decks (tool): the kit's DRC deck may miss some wide-metal spacings and reads
  LU.b loosely; the project's own rule deck measures both on the drawn core (section Drawn
  core).

![VBG against temperature, extracted core without and with its dummies](doc/plots/vbg_temperature.png)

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
project rows at 1 mV for either load and 40 dB over the whole band. The sunk load meets
its row; the sourced load and the band rejection do not yet:

| corner | 2 uA sourced, mV | 1 uA sunk, mV | lowest PSRR, dB | at, kHz | VDDA current, uA |
|---|---|---|---|---|---|
| tt | 3.02 | 0.44 | 24.75 | 316 | 29.0 |
| ss_cold | 9.84 | 0.47 | 24.48 | 282 | 21.3 |
| ff_hot | 1.41 | 0.46 | 24.83 | 355 | 39.9 |

From the CI run above (load and psrr benches, extracted core).

The droop under a sourced load comes from the second stage's gate clamp MCL, which starts
to source into D1 as MN6's current falls, and the trough from the output source, whose
Vsg follows VDDA only within the bias loop's bandwidth. A repair (a 20-unit source, its
gate behind an RC filter to VDDA, a start-up helper) met both aims where its benches
converged on the extracted core, but startup_dc, the model's settling block and psrr lost
their operating points with it at one corner each, so it has not landed; both rows stand
in signoff/pending with these figures, and doc/failures.md has the attempts.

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
| tt | 0.038 | 8.84 | 8.46 | 0.0045 |
| ss_cold | 0.049 | 16.05 | 16.00 | 0.0060 |
| ff_hot | 0.037 | 15.79 | 15.69 | 0.0039 |

The planted fault model_cluster ties one Q2 cluster off as dummies in the drawing and
leaves it out of the schematic (7:1), so LVS still matches and the extraction carries the
slip: the block fits take it into the model, err_mv stays met because both sides move,
and the model's own TC row fails at every corner: 98.2, 79.6 and 109.4 ppm/C at tt, ss_cold and ff_hot in
the CI run. The margin at ss_cold is small.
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
over the two corners (5 % derate); flow and timing took 61 s.
Everything the flow writes stays in build/flow; its GDS and ODB are not committed, and
the flow's own `make lvs` is not used.

## Make targets

```
make          # netlists from the schematics, the logic, the core's GDS, then the typical top bench
make gds      # build/gds/bgr_core.gds from layout/bgr_core.py and the count list
make pex      # build/pex/bgr_core.spice: the core's extraction less its shorted dummies, for simulation
make straps   # the tc bench with the printed strap wiring in series, at tt, ss_cold and ff_hot (outside CI)
make test     # CI's check: unit tests, the logic bench, the core's own rule check, then signoff on each configuration
make model    # the model bench at tt: block fits, the model in Icarus, the macro on transistors
make flow     # the test logic through the stock OpenROAD flow, timed at the slow and fast corners
make rules    # LU.b and the wide-line spacing measured on build/gds/bgr_core.gds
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
on the drawn core with its own KLayout deck, rules/bgr_core_rules.drc: the largest distance
from N+ Activ outside a well to a substrate tie (LU.b, at most 20 um), and the smallest
space beside a wide line on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and
TM2.bR). `make rules` prints each figure, names a layer with no wide line in words, lists
the violations and fails on any of them or on anything it could not read.

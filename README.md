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
core's own load. The test logic is synthesisable SystemVerilog behind four non-latching
level shifters.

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

The leaf cells are xschem schematics in cells/, the top level is spice/fieref.spice, and
the benches are ngspice decks in benches/. doc/datasheet.md has the pins, the tester
procedure and the PTAT formula, doc/design_review.rst the review table,
doc/failures.md the design failures met so far, and doc/crossings.md the runs at the
crossing corners.

## Results

CI (`.ci/run`, which calls `make test`) ran on a clean clone of commit d89b7e8 on
2026-12-25 in 9.8 minutes of wall time on 8 cores, and exited 0 (only this README changed
after that commit). Its last lines were
SIGNOFF PASS for bgr_core and SIGNOFF OPEN for fieref, with the planted faults caught
3 of 3 (start-up, key check, layout). The first table is spec/table.md of signoff/fieref.toml
in that run. Every analog figure in it comes from the schematic: the leaf cells netlisted
by xschem and the whole macro in ngspice with estimated wire loads. The two logic rows
come from the Icarus benches of the RTL. None comes from the model, which is not built.
"Not measured" rows have no bench yet, and they and the missed overshoot rows stand in
signoff/pending with the other open items.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settled VBG into the 2 pF column-reference load, whole macro, test mode off | at least 1.15, at most 1.25 | 1.2201 | V | tt | 1.2201 | 1.2201 | met on the schematic |
| the whole macro reaches its bandgap operating point at every corner (no false or rail state) | at least 1.1, at most 1.3 | 1.2238 | V | ss_cold | 1.2137 | 1.2238 | met on the schematic |
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C); on the extracted core once it is drawn | at most 75 | 17.161 | ppm/C | ss_cold vdd=3.6 | 8.3258 | 17.161 | met on the schematic |
| stretch: box-method TC | at most 35 | 17.161 | ppm/C | ss_cold vdd=3.6 | 8.3258 | 17.161 | met on the schematic (stretch) |
| mismatch sigma of VBG, 30 fixed-seed samples at the typical corner | at most 0.014 | 0.0089526 | V | tt, sigma of 30 samples | 0.0089526 | 0.0089526 | met on the schematic |
| rejection of VDDA ripple at VBG, 10 kHz | at least 40 | 56.593 | dB | ss_cold | 56.593 | 57.953 | met on the schematic |
| stretch: rejection of VDDA ripple at VBG, 1 MHz | at least 20 | 28.125 | dB | ff_hot | 28.125 | 29.045 | met on the schematic (stretch) |
| output noise density at VBG, 10 kHz, from .noise | at most 600 | 458.8 | nV/rtHz | ff_hot | 372.45 | 458.8 | met on the schematic |
| VDDA ramps 0 to its corner value in 10 us: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 5.6092 | us | ss_cold | 2.5098 | 5.6092 | met on the schematic |
| VDDA ramps 0 to its corner value in 1 ms: VBG within 1% of its final value, counted from VDDA = 3.0 V | at most 50 | 0 | us | tt | 0 | 0 | met on the schematic |
| release of power-down from the all-off state: VBG within 1% of its final value, counted from the release | at most 50 | 8.5576 | us | ss_cold | 4.4962 | 8.5576 | met on the schematic |
| no state keeps the enabled core at zero: VDDA ramps with VDDD absent, and VDDD lost with PD = 1 or with a selection on; VBG within 1% of its final value, worst case, counted from the event | at most 50 | 8.3624 | us | ss_cold | 4.4097 | 8.3624 | met on the schematic |
| VDDA current with test mode off, averaged over a settled window of a transient | at most 50 | 27.956 | uA | tt | 27.956 | 27.956 | met on the schematic |
| test mode on, VBG selected by the serial key and select: \|TEST_OUT - VBG\| into 30 pF and 100 kOhm | at most 4 | 0.42125 | mV | ff_hot | 0.24581 | 0.42125 | met on the schematic |
| test mode on, Vbe1 selected: \|TEST_OUT - Vbe1\| into 30 pF and 100 kOhm | at most 4 | 0.43178 | mV | ff_hot | 0.2008 | 0.43178 | met on the schematic |
| test logic can never change VBG: largest move of settled VBG between test off and each selection | at most 1 | 0.001 | mV | ff_hot | 0 | 0.001 | met on the schematic |
| test logic can never change VBG: VBG stays within 1% of its settled value (the settling band) through every entry, selection change and exit of test mode | at most 1 | 0.14957 | % | ff_hot | 0.12398 | 0.14957 | met on the schematic |
| test mode off, pad path isolated and unpowered: largest move of settled VBG while TEST_OUT is forced from VSSA to VDDA | at most 1 | 0 | mV | tt | 0 | 0 | met on the schematic |
| phase margin of the bandgap loop (amplifier, core and load), broken at the amplifier output | at least 45 | 71.158 | deg | ss_cold | 71.158 | 72.082 | met on the schematic |
| phase margin of the test buffer into 30 pF and 100 kOhm | at least 45 | 63.803 | deg | ss_cold | 63.803 | 68.974 | met on the schematic |
| largest \|VBG model - VBG transistors\| over the temperature grid -40 to 105 C, model parameters from block simulations at the same corner | at most 2 |  | mV |  |  |  | not measured |
| failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| output bits unknown (x or z) after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left by the router of the stock flow with sg13g2_stdcell | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| VBG under PD, before the release: the all-off state the start-up starts from | at most 10 | 0.0012636 | mV | ff_hot | 6.6064e-09 | 0.0012636 | met on the schematic |
| VBG at the end of the pd_release record, 130 to 150 us after the release: the macro reached its operating point | at least 1.1, at most 1.3 | 1.2238 | V | ss_cold | 1.2138 | 1.2238 | met on the schematic |
| output source over core load, lowest over the TC sweep | at least 1.3 | 1.3779 |  | ss_cold vdd=3.0 | 1.3779 | 1.4879 | met on the schematic |
| temperature read from PTAT = VBG - (1 + R1/R3) Vbe1, scaled from its 27 C reading, against the true temperature over -40 to 105 C (ptat_plain_error_c gives VBG - Vbe1 read the same way) | at most 8 | 5.0385 | C | ff_hot vdd=3.6 | 5.007 | 5.0385 | met on the schematic |
| falling zeros of the net drive into VBG over 0 to 1.3 V: one operating point, no false one | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| net drive into VBG, lowest over forced VBG 0 to 1.0 V | at least 1 | 7.5006 | uA | ss_cold | 7.5006 | 13.16 | met on the schematic |
| start-up release level above the highest state that holds itself without injection | at least 0.1 | 0.68916 | V | ff_hot | 0.68916 | 0.86926 | met on the schematic |
| start-up release level below the operating point | at least 0.1 | 0.35238 | V | ss_cold | 0.35238 | 0.52422 | met on the schematic |
| test enable at VDDA level after VDDD is lost with a selection on | at most 0.1 | 1.9599e-07 | V | ff_hot | 3.9385e-12 | 1.9599e-07 | met on the schematic |
| test enable at VDDA level before VDDD is lost: the selection was really on | at least 2.5 | 3 | V | ss_cold | 3 | 3.6 | met on the schematic |
| test mode off: largest TEST_OUT current while the pad is forced from VSSA to VDDA (the pad path is isolated) | at most 0.1 | 0.0007757 | uA | ff_hot | 6.1148e-05 | 0.0007757 | met on the schematic |
| test mode off: VDDA current of the test buffer, driven by the macro's own bias and enables (the pad path is unpowered) | at most 0.1 | 0.00086048 | uA | ff_hot | 1.658e-06 | 0.00086048 | met on the schematic |
| highest VBG of the whole 10 us VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.4181 | V | ss_cold | 1.3269 | 1.4181 | missed on the schematic |
| highest VBG of the whole 1 ms VDDA ramp record: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.2429 | V | tt | 1.2239 | 1.2429 | met on the schematic |
| highest VBG of the whole pd_release record, the release of power-down included: within the 1.2 V domain of the column ADCs | at most 1.32 | 1.4262 | V | ss_cold | 1.3821 | 1.4262 | missed on the schematic |
| highest VBG over the records of every VDDD event (each with its own VDDA ramp): within the 1.2 V domain of the column ADCs | at most 1.32 | 1.4262 | V | ss_cold | 1.3821 | 1.4262 | missed on the schematic |
| VDDA current under PD, averaged over a settled window of the pd_release transient before the release (the datasheet's limit) | at most 1 | 0.30785 | uA | ff_hot | 0.2798 | 0.30785 | met on the schematic |

The drawn core's own configuration, signoff/bgr_core.toml, in the same run: zero DRC errors,
an LVS match, and the TC of the whole macro with bgr_core simulated from its extraction
(capacitance only) and the other blocks from their schematics. Its table:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| box method, -40 to 105 C: (max - min) / (VBG at 27 C x 145 C), whole macro with the drawn core extracted | at most 75 | 17.161 | ppm/C | ss_cold vdd=3.6 | 8.3258 | 17.161 | met |

TC side by side, box method over -40 to 105 C in ppm/C, from the same CI run. The
extraction adds only capacitance, so the settled VBG, and with it the TC, is the
schematic's to the printed digits.

| corner, VDDA | schematic (fieref.toml) | extracted core (bgr_core.toml) |
|---|---|---|
| tt, 3.0 V | 8.50 | 8.50 |
| tt, 3.6 V | 8.33 | 8.33 |
| ss_cold, 3.0 V | 17.06 | 17.06 |
| ss_cold, 3.6 V | 17.16 | 17.16 |
| ff_hot, 3.0 V | 15.48 | 15.48 |
| ff_hot, 3.6 V | 15.25 | 15.25 |

The noise bench names its largest contributors at 10 kHz in that run: at ff_hot, where
the total is 459 nV/rtHz, MP1 and MP2 give 236 nV/rtHz each and the mirror device MN4
179 nV/rtHz.

Mismatch: `make mismatch` (200 fixed seeds at tt, schematic, outside CI) gave a VBG sigma
of 8.55 mV on the circuit of commit a741195; the start-up kick was weakened after it, which
leaves the settled VBG unchanged. A fit of VBG
on the amplifier offset (VA - VB) and on the pair's dVbe (VA - VC) of every sample splits
it into 7.08 mV from the HBT clusters, 4.79 mV from the amplifier and 0.77 mV from the
rest. The 30-sample row in CI is in the table above. No other 200-run result was made.

![VBG against temperature](doc/plots/vbg_temperature.png)

![Start-up on a 10 us VDDA ramp](doc/plots/startup_ramp.png)

The plots are drawn by scripts/plots.tcl (`make plots`) from the records of the same run.
During a 10 us VDDA ramp VBG overshoots before it settles, to 1.42 V at ss_cold and
1.40 V at tt, and on the release of PD to 1.43 V at ss_cold; doc/failures.md has the cause
and the attempts to mend it.

## Drawn core

bgr_core is drawn by layout/bgr_core.py, a KLayout Python script that places the kit's
PCells and its npn13G2 cell one by one and draws every strap itself, reading the unit
counts from cells/bgr_core.counts. The HBTs form a 3 x 3 centroid of 4 x 4 clusters inside
a ring of dummy HBTs, the rppd units stand in rows in a mirrored interleave with R2's units
together at the centre, and the input pair is a row of ABBA fingers with a dummy at each
end. Every dummy has all its terminals on one net, so LVS drops it. The script prints the
series wiring of each resistor branch from its drawn widths and the high-end sheet and via
resistances of the kit's Magic extraction rules. signoff/bgr_core.toml checks DRC and LVS of
the core and runs the tc bench with the core extracted and the other blocks as schematics.

Its series wiring, as printed by the layout script from its drawn widths, is 375 and
362 Ohm for R1A and R1B, 6.8 Ohm for R2 (0.062 % of R2) and 781 and 761 Ohm for R3A and
R3B, mostly vias. The extraction is capacitance only, so no bench sees it. One tc run
outside CI on the schematic (circuit of commit a741195), with these resistances inserted in series with each branch
and a temperature coefficient of 3.9e-3/K (an estimate for the metal and vias, not a kit
figure), moved VBG up by 1.6 mV at ff_hot and 4.5 mV at ss_cold and the TC from 17.1 to
24.1 ppm/C at ss_cold and from 15.5 to 8.4 ppm/C at ff_hot (3.0 V): the straps tilt VBG
upwards with temperature. The tc bench does not include them.

![bgr_core layout](doc/plots/bgr_core_layout.png)

The layout plot is rendered in batch by the same script (`make layout-plot`).

## Use

```
make          # netlists from the schematics, the logic, the core's GDS, then the typical top bench
make gds      # build/gds/bgr_core.gds from layout/bgr_core.py and the count list
make test     # CI's check: measurement, logic and rule tests, the core's own rule check, then signoff on each configuration
make rules    # LU.b and the wide-line spacing measured on build/gds/bgr_core.gds
make mismatch # 200 fixed-seed samples at tt, split by group (outside CI)
make crossings CORES=6  # each block's shortest bench at the crossing corners (outside CI)
```

`make test` needs the tools installed on this machine: ngspice, xschem, Icarus Verilog,
tclsh, a Python with the klayout module (PYTHON_EXE) and the IHP SG13G2 kit in $PDK_ROOT. It also needs `signoff`, the sign-off command,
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

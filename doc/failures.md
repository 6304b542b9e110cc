# Design failures

Each failure met while bringing up the first cut, with its cause and the fix taken.

## Bias cascode left in its zero-current state

- Seen: in the first start-up runs of the transistor-level bias, the beta multiplier
  started but the PMOS cascode bias PC stayed at VDDA, where power-down leaves it, so the
  cascoded mirrors carried no current and the amplifier tail stayed off.
- Cause: the cascode bias branch is self-referenced and has a zero-current state of its own,
  which the kick into PB alone does not leave.
- Fix: a second kick device (MKC in bgr_bias) pulls PC while the start-up's KICK is high.
  The planted fault no_pc_kick removes it. pd_release then ends with VBG parked near
  0.55 V at tt (near 0.02 V at every corner since the tail's gate sits behind the source's
  filter), so the row pd_final_vbg fails and startup_pd gives no value.

## DC sweep of forced VBG did not converge upwards at ff_hot

- Seen: startup_dc swept upwards from 0 V lost its operating point part way up at ff_hot.
- Cause: not isolated further than the HBT clusters, whose self-heating nodes move fast
  with the forced voltage in that range.
- Fix: the sweep runs downwards from 1.3 V, starting from the converged operating point,
  and converges at every corner.

## Figures printed twice

- Seen: signoff took every `name = value` line of a deck's log as a figure, and `meas`
  prints its own result line, so some figures appeared twice.
- Cause: measurement results and bench figures shared names.
- Fix: every `meas` result is named with an `m_` prefix and the figure is a separate `let`.

## One analysis per ngspice session with the co-simulated logic

- Seen: an operating point followed by an AC analysis stopped with "VVP simulation has
  already run".
- Cause: the Icarus side of d_cosim can run once per ngspice session.
- Fix: AC and noise benches read the operating point from device quantities after their
  one analysis (since the core is drawn they hold the logic's outputs and read VBG at its
  node from the analysis's own operating point, option keepopinfo). tc and vddd_loss are command benches that run one ngspice session for each
  temperature or event (scripts/session.tcl), and psrr, noise and buf_loop take a second
  session for their operating point (below).

## Logic outputs high without VDDD

- Seen: with VDDD absent, the logic's output bridges still drove their buffers, so the
  level shifters saw a select or PD that the real cells could not give.
- Cause: the digital-to-analog bridge drives its level from a parameter, not from VDDD.
- Fix: each logic output is gated with "VDDD present" before the bridge, so an unpowered
  buffer sees a low input, as the real cells would.

## Both selects after a random power-up

- Seen: the logic's reset test could start from a register state with both select flops
  set, which would close both mux gates and join VBG to Vbe1.
- Cause: flops power up in any state, and the outputs were taken from the flops directly.
- Fix: the outputs are gated by TRST_N and PD, and the Vbe1 select is masked by the VBG one,
  so they are known and exclusive from any power-up state.

## Transients a hundred times slower at ss_cold, 80 C and up

- Seen: a tc point at the ss_cold corner above 80 C took two minutes for 30 us, against
  two seconds at tt, with the same number of iterations.
- Cause: nearly all the time went into factoring the matrix with ngspice's default sparse
  solver once the HBTs' worst-case card (hbt_wcs) was loaded. The rest of the corner's
  cards on the typical HBT card ran at normal speed.
- Fix: the tc bench runs with the KLU solver (option klu in its deck), which factors the
  same matrices in milliseconds. VBG at tt, 80 C was 1.200620 V with either solver. KLU is
  not used elsewhere: ngspice runs no noise analysis under KLU, and the AC benches' operating
  points failed under it at tt.

## AC operating points not found at ss_cold and ff_hot

- Seen: psrr, noise and buf_loop stopped at ss_cold and ff_hot with "Transient op failed,
  timestep too small" after gmin and source stepping had failed.
- Cause, as far as it was followed: the log shows the HBT model's temperature limiting
  receiving NaN in the first iterations (its self-heating node stalls at zero current),
  and neither gmin nor source stepping recovered from there.
- First fix, dropped: node sets of 1.2 V on VBG and 0.65 V on VA and VB converged at
  ss_cold and ff_hot but then failed at tt, so a fixed guess was not robust.
- Fix: those benches run in two ngspice sessions (scripts/op_bench.tcl). The first settles
  the circuit from a VDDA ramp in a transient and records every node at its end; the
  second takes those values as node sets for its operating point. Each bench prints VBG at
  the operating point it found. Below 1.0 V, psrr and noise print no figure and buf_loop
  writes no loop record, so their rows fail.

## Planted start-up fault gave no value instead of a failing one

- Seen: with the PC kick removed, pd_release ended with VBG parked near 0.55 V, and the
  settling post stopped with an error. Every figure of the bench was then void, so no row
  went from pass to fail.
- Cause: a deck bench's figures stand or fall with its post.
- Fix: pd_release is a command bench. It reports the all-off state and the final VBG from
  the deck, and measures the settling time only when VBG ends near its operating point.
  A parked VBG fails the row pd_final_vbg and leaves startup_pd unmeasured, which also
  fails.

## First DRC run of the drawn core

- Seen: the kit's deck found five kinds of error in the first GDS of bgr_core: pSD.b and
  Act.b between the substrate-tie ring and the outer HBT cells, EXTB.b and pSD.b between
  neighbouring rppd units, V1.b1 to V3.b1 in the larger via arrays, and LU.a across the
  input pair.
- Cause: the tie ring sat 0.17 um from the HBT cells' pSD; the rppd PCell draws its
  EXTBlock and pSD 0.04 um narrower at the contact ends, so units that abut along the body
  leave a slit there; via arrays over 3 x 3 need 0.29 um between cuts; with n-well ties only
  at the ends of the row, the middle fingers were 40 um from a tie.
- Fix: the ring stands 1.5 um off the array, one EXTBlock and one pSD box covers each row of
  units, every via array is drawn at 0.31 um, and an n-well tie runs under the whole pair,
  joined to every source strip, with the drain and tail lines moved over the fingers.

## Whole-macro benches fifty times slower with the core extracted

- Seen: with bgr_core's layout key in signoff/fieref.toml, the top bench at tt took 9 min
  against 10 s on the schematic, with the same VBG (1.21733 V) and VDDA current.
- Cause: the extraction adds the core's unit-to-unit nodes and about 4,400 coupling
  capacitors, and ngspice's default sparse solver factors the larger matrix slowly. The tc
  deck, which selects KLU, runs a point in about 10 s on the extraction.
- Fix, in part: the transient benches run with KLU (signoff/fieref.toml's spice options),
  and the top bench on the extraction then took 19 s. Noise cannot: KLU runs no .noise, and
  with the sparse solver no operating point of the extracted macro came within 400 s, with
  plain Newton, node sets, a pivot threshold of 1e-5, a 1e15 Ohm shunt or a transient
  operating point with ramped sources. signoff/fieref.toml therefore still simulates
  bgr_core's schematic, and the extracted core is simulated in its own configuration,
  signoff/bgr_core.toml, where tc gives the schematic's figures to 0.1 ppm/C. The item
  stands in signoff/pending.
- Cause of the lost operating point, found later by cutting the noise deck down to its
  operating point at tt: the 52 dummy HBTs of the drawn ring, whose four terminals all sit
  on VSSA. Node sets from a settled KLU transient of the extracted macro gave no Newton
  solution, and gmin and source stepping failed, leaving ngspice's transient operating
  point (2.5 min with the sparse solver and the extracted capacitors; the plain attempt
  first had run 14 min without an end). The same extraction with only its shorted dummies
  taken out converged from the same kind of node sets in 5 s. The schematic with 52 such
  HBTs added to bgr_core failed the same way ("singular matrix" at a Q1 emitter), with the
  dummies' self-heating off too, with a 1e-10 or 1e-15 S gmin, 1000 Newton iterations, a
  pivot threshold of 1e-3, and without the shunt; KLU takes no node sets. In the schematic,
  dummies with their terminals on VBG (or their collectors alone on VBG) gave the
  operating point by gmin stepping in 16 to 25 s; in the extraction, dummies moved to VBG
  or to Q2's node still failed Newton and both steppings and reached only the transient
  operating point (282 s) or nothing within 300 s. Not mended: a biased dummy ring helps
  only the schematic, and leaving the ring out weakens the clusters' matching.

## Operating points lost with the resistor string in units

- Seen: once R1, R2 and R3 were chains of 3.6 kOhm units, the noise bench took 3 to 10 min
  a corner and the loop bench at ff_hot ran out of time, where one device per resistor had
  taken seconds. ngspice reported a singular matrix at chain nodes and "the temperature
  limiting function received NaN".
- Cause: each rppd unit brings internal nodes of its r3_cmc model and a thermal node that
  carries nothing with self-heating off; node sets from a settled transient reach the chain
  nodes but not those, so the first Newton step started inconsistent, and gmin and source
  stepping then took minutes or failed.
- Fix: the small-signal benches try the plain operating point first and fall back to the
  settled node sets only if VBG is parked or the run fails (scripts/op_bench.tcl). The
  small-signal benches (noise, psrr, loop, buf_loop) use the sparse solver with a pivot
  threshold of 1e-5 and a 1e15 Ohm shunt at every node, which gives the idle thermal nodes
  a path (1 fA at 1 V) and left every figure unchanged where both ran; the operating point
  then came in 3 to 13 s at every corner. KLU, which runs the transients fast, lost the AC
  operating points at ss_cold and ff_hot.

## HBTs of the extracted core stalled TC points

- Seen: tc on the extracted core stopped with "timestep too small" on the VDDA ramp, first
  at ff_hot, 3.6 V, -40 C, and, once the points started without an operating point, at
  several temperatures of tt and at 105 C of ff_hot, naming npn13G2 instances of Q1 and Q2.
- Cause: not isolated further than the HBTs' self-heating nodes while the start-up
  injects, with the extracted wiring capacitance; the schematic never stalled.
- Fix: tc ramps VDDA in 50 us instead of 10 us (the settled VBG at 150 us is the same to
  1 uV where both ran), and a point that stops short runs once more with a 0.05 us step
  limit, then once more from zero without an operating point.

## VBG overshoots the 1.2 V domain at start-up

- Seen: on a 10 us VDDA ramp VBG reaches 1.42 V at ss_cold and 1.37 V at tt, and on the
  release of PD 1.62 V at ss_cold, before it settles at 1.22 V. The column ADCs take VBG in
  the 1.2 V domain, whose top is 1.32 V.
- Cause, two parts. The kick on PB overdrove the output source while the start-up
  injected, so VBG rose at several volts a microsecond. Then, near the operating point, the
  second stage's gate (D1) sits close to VSSA, because the core holds VA above VB until it
  conducts, and with a loop feedback factor of about 0.1 an overshoot of 0.2 V gives the
  input pair only 20 mV; D1 takes about 2 us to reach its bias, while the output source,
  1.4 times the core load, keeps charging the 22 pF on VBG.
- Attempts, each on ramp_fast or pd_release at ss_cold, schematic:
  1. Kick devices MK and MKC three times weaker (l = 60 um): ramp peak 1.430 V (worse).
  2. Amplifier tail 6 to 10 uA: ramp peak 1.424 V.
  3. Miller capacitor 4 to 2 pF: 1.426 V; with the 10 uA tail, 1.422 V.
  4. CF 20 to 40 pF: 1.401 V. Second-stage device a quarter of its area: 1.406 V.
  5. RC soft start on the output source's gate (200 kOhm or 400 kOhm with 10 pF to VDDA):
     1.65 V and 1.49 V (worse: the source came in after the release, with D1 still low).
  6. Kick on PB only weakened (MK l = 200 um, MKC unchanged): PD release 1.43 V at ss_cold
     (from 1.62 V), 1.42 V at tt, 1.38 V at ff_hot; the ramp peak stays 1.42 V at ss_cold
     and rises to 1.40 V at tt. Taken, with the start-up margins unchanged (drive at least
     7.5 uA, release 0.35 V under the operating point at ss_cold).
  7. A clamp on D1 in bgr_amp: MCL (40/2 um) sources into D1 from VDDA with its gate at
     GR, two diodes above VSSA fed by one bias unit from PB: MR2 (20/2 um) on MR1, a
     replica of MN6 at about a tenth of its current density. MCL conducts only while D1
     falls to about MR1's gate voltage, so through the start-up D1 waits near MN6's
     threshold (0.70 to 0.75 V instead of 0.17 V at ss_cold on the 10 us ramp, final sizes) and MN6 sinks the overshoot at
     once; at the operating point MCL is off. A first cut with MCL 1/2 um and MR1
     128/16 um lifted D1 too late (ramp peak 1.397 V at ss_cold: MR1's gate charged
     slowly). MR1 32/4 um with MCL 10/2 um gave 1.264 V on the ramp but 1.319 V on PD
     release at ff_hot; with MCL 20/2 um every CI corner was met (PD release 1.305 V at
     ff_hot) but the crossing run reached 1.337 V on PD release at ss, -40 C, 3.6 V and
     lost startup_dc's operating point at ff, 105 C, 3.0 V; MCL 40/2 um with MR1 16/4 um
     gave 1.301 V there and ran startup_dc.
- Fix: attempt 7, final sizes. Figures of the CI run are in the README; the crossing run
  is in doc/crossings.md.

## TEST_OUT overshoots the pad range on a select

- Seen: in the testmode records of the sign-off run (schematic), TEST_OUT rises to 1.44 V
  at tt, 1.43 V at ss_cold and 1.39 V at ff_hot for about 2 us after the VBG select, above
  the 0 to 1.3 V of the pad, and overshoots its settled value by about 0.26 V after the
  Vbe1 select (plot of the datasheet's curves). Both settle within 0.5 mV in 8.4 us at worst.
- Cause: not isolated yet. The buffer is powered and its gate closed from an unbiased state
  at every entry, and the overshoot looks like the same slewing of a two-stage amplifier
  from a low second-stage gate that VBG shows at start-up.
- Fix: later, a clamp on the buffer's second-stage gate with a larger CC and the input
  pair's wells on VDDA; the row test_out_peak now bounds the overshoot at 50 mV (note
  below, on the clamp).

## Space between two wide lines not measured

- Seen: the first cut of the own rule deck (rules/bgr_core_rules.drc) found the space beside
  a wide line only where the neighbour was narrow. Between two wide lines, and across a
  notch of a wide line, it reported nothing, so a 0.21 um gap between two 0.5 um Metal1
  lines passed.
- Cause: the deck measures the metal against its own wide part, as the kit's deck does.
  With KLayout's shielding on, the metal edge that lies on the wide part's edge hides the
  facing edge of the other line.
- Fix: the separation runs transparent (no shielding), and the two directions of a gap
  between wide lines merge into one marker. The cases "two wide lines, one gap" and
  "notch beside a wide line" of tests/rules_test.tcl cover it.

## Own rule check took minutes on the drawn core

- Seen: the first LU.b measurement took 8.5 minutes on the first drawn bgr_core.
- Cause: each bisection step grew every tie with KLayout's Minkowski sum and a 256-sided
  disk, which took about 0.3 s even for the nine ties around one N+ area, and the bisection
  started from the layout's diagonal.
- Fix: the grown ties are built directly as the ties, a disk on each vertex and a band along
  each edge, and the bisection starts from the farthest N+ vertex, whose distance is
  computed exactly. The same run took 23 s.

## Router stuck on one spacing violation beside the power ring

- Seen: the first run of the test logic through the stock flow, with the pins placed
  freely, took 151 s in detailed routing. From the fourth iteration on, one Metal3 spacing
  violation between the TCK pin and VDD stayed, and only the last iteration cleared it.
- Cause: the pin placer put TCK on Metal3 at the east edge, beside the stacked vias that
  join the Metal1 rails to the TopMetal1 ring, where its access route had little room.
- Fix: flow/pins.tcl keeps every pin on the south and north edges (Metal2), away from
  those via stacks. Detailed routing then ends clean after four iterations, in 9 s.

## Supply path of the model fitted over the whole AC run

- Seen: the first fit of the model's first-order supply path, over 10 Hz to 100 MHz of the
  bandgap blocks' AC run, missed the blocks' transfer by up to 30 dB and gave 63.7 dB at
  10 kHz against the blocks' 58.9 dB.
- Cause: the transfer rises from -80 dB above its zero near 1 kHz, peaks near 300 kHz and
  falls again past the loop's second pole. A zero and one pole cannot follow the fall.
- Fix: the fit takes the points up to 1 MHz only. It then stays within 3.5 dB of the blocks
  at every corner, near the peak, and within 0.2 dB at 10 kHz. Above 1 MHz the model
  overstates the ripple at VBG.

## Per-temperature records overwritten in the model's block decks

- Seen: the block decks wrote one file named model_cluster_ for every temperature, and
  ngspice reported "temperature.dat: no such variable" at each.
- Cause: ngspice takes the longest name after $ as the variable, so $temperature.dat reads
  as the variable temperature.dat.
- Fix: the file names are written model_cluster_{$temperature}.dat, which ngspice expands
  as intended.

## Plain operating points on the extracted core

- Seen: with bgr_core simulated from its extraction, the loop bench, whose leaves are wired
  in the deck, took 6 minutes at tt: each of its operating points (one for VBG, one for
  each of Tian's two AC runs) needed dynamic gmin stepping. The model's supply-rejection
  block took 2 minutes and its test-path sweeps 3.2 minutes the same way, and the test
  buffer's loop bench had not finished its 40 us transient with the sparse solver after
  10 minutes.
- Cause: the core's resistor string is 375 rppd units, whose internal nodes give Newton no
  start, and the sparse solver that the small-signal decks need is slow on the extracted
  netlist in a transient.
- Fix: every small-signal deck and model block starts from the node sets of the same
  circuit settled from a VDDA ramp (loop_settle.sp, model_settle.sp,
  model_test_settle.sp, and the existing settle.sp and buf_settle.sp), and the buffer's
  settled error is measured at the end of its settling transient, which runs with KLU. The
  loop bench now takes 75 s at tt, the buffer loop 43 s and the model bench 3.8 minutes.
## Strap wiring of R1 six times R2's share

- Seen: the first drawn core's layout script printed 375 and 362 Ohm of wiring for R1A and
  R1B, 6.8 Ohm for R2 and 781 and 761 Ohm for R3A and R3B: 0.40, 0.062 and 0.14 % of the
  resistors. On the schematic of the current circuit with them in series at 3.9e-3/K (and
  Q1's and Q2's lines as the network below reads the old straps, 21.7 and 8.2 Ohm), the TC
  went from 16.0 to 27.3 ppm/C at ss_cold and from 15.7 to 6.9 ppm/C at ff_hot (3.0 V).
- Cause: a joint between units that were not neighbours took two Via1 arrays of four cuts
  (5 Ohm each at the high-end cut resistance) on Metal1 stubs half a unit wide, while
  neighbours joined on Metal1 alone; R1's units, spread along whole rows, joined over runs
  of up to 65 um, and row changes took side jumpers with two more via levels. Per unit R1
  carried three times R3's wiring, and R2 almost none but its ends. Q1's emitter and
  collector lines, never counted, were 22 Ohm against 8 Ohm for Q2's eight clusters.
- Fix: the units stand in columns, each chain up one column and down the next, so every
  joint is one of two drawings with the same landings (4 x 5 Via1 cuts on the unit's full
  width, Metal2, the same landing back): across the channel to the unit above, or along a
  Metal2 lane over the units' bodies at a turn. R1 stands in the middle, next to R2, so no
  joint runs far. The script counts each branch's joints, ends and Q1's and Q2's lines
  (with a small network solution for the mesh) and stops above 0.1 % or 10 % spread.
  Printed now: 0.068 to 0.072 %, spread 5.8 %; the TC moves by 0.02 ppm/C at most.

## R2's share under the others' once the joints were alike

- Seen: with every joint alike, R2's fraction stayed 15 to 35 % under R1's and R3's.
- Cause: Q1's line against the mean of Q2's counts against R2 in the dVbe loop, and Q1,
  one cluster where Q2 is eight in parallel, had 6.3 Ohm to VSSA's label at the left bus
  against 3.4 Ohm. Where R2's end was then matched with a narrow trunk, the spread stayed
  under 10 % only at the high-end corner: joints are mostly cuts (5 to 20 Ohm a cut over
  Magic's corners), a trunk mostly metal (73 to 103 mOhm a square).
- Fix: VSSA's label sits on Q1's emitter strap, where the emitters return by the
  shortest way; the emitter rows, straps and lines are wider with 32 to 60 cuts a tap (Q1's
  line 1.2 Ohm, Q2's 1.0 Ohm); R2's end is one landing like a joint's and a 14 um trunk.
  The spread is 5.8, 3.6 and 8.5 % at the high-end, typical and low-end corners.

## Wide Metal3 at 0.3 um from its neighbours

- Seen: the kit's deck flagged M3.f three times on the redrawn core: the Q2 trunk beside
  Q1's emitter strap and the wide VA riser beside the VB riser.
- Cause: lines 10 um wide or more need 0.6 um over a run of 10 um (the deck's message reads
  5.0 um, half the width it sizes by); the script placed everything 0.3 um apart.
- Fix: both sit 0.6 um from their neighbours (WIDE_SPACE in layout/bgr_core.py).

## Planted layout fault stopped the layout script

- Seen: with tests/faults/cluster_on_va.patch applied, make gds stopped with "a node of
  the wiring network floats" instead of drawing the faulty core for LVS.
- Cause: the cluster the fault moves to VA has no cut on its row line, so R2's feed network
  held its strap with no path to the trunk.
- Fix: the feed is solved over the clusters the row lines reach; the fault again draws and
  fails LVS (Q1 32 emitters, Q2 112).
## TEST_OUT overshoot on a select, mended in tbuf

- Seen: the overshoot of the note above, measured once the testmode bench printed it
  (test_out_peak_mv, from the select's last rising TCK to the next frame): 253, 264 and
  245 mV above the settled value at tt, ss_cold and ff_hot (schematic), worst after the
  Vbe1 select.
- Cause, three parts. The output stage slews 30 pF at M7's current less the pad's, slower
  than the tail can push through CC, so the first stage pulls M6's gate (X) to about 0.1 V,
  0.55 V under its operating level, and its recovery through CC lets OUT run on. At every
  entry X starts at VSSA while M7 comes up with PBT, so OUT, left near 0.3 V after the
  VBG select, is driven up before the loop holds it. And at ff_hot, while the Vbe1 gate of
  tmux is still closing, the pair's tail follows OUT and M2's gate capacitance to its well,
  then on TAIL, lifts MUXO from 0.52 to 0.64 V: in a check with M2's gate driven from an
  ideal buffer, outside the design, the Vbe1 peak at ff_hot fell from 245 to 146 mV.
- Attempts, each on the testmode bench, schematic (peaks after the VBG and Vbe1 selects):
  1. CC 2.4 to 4.8 pF alone: 125 and 274 mV at tt. M7 doubled alone: 123 and 302 mV at tt.
  2. A clamp on X after bgr_amp's, biased by one unit of PBT (MR1 32/1 um, MR2 40/2 um,
     MCL 4/2 um): 39 and 53 mV at tt, 25 and 33 at ss_cold, 57 and 112 at ff_hot, with the
     TEST_OUT error 0.2 to 0.6 mV higher. With MCL ten times wider, 7 and 17 mV at tt but a
     TEST_OUT error of 3.4 mV: that clamp conducts at the operating point. The clamp's
     gate follows PBT, which takes about 2 us to settle on M7's gate area, too late for the
     Vbe1 entry.
  3. The same clamp with the pair's wells on VDDA: MUXO no longer lifted, 58 and 50 mV at
     ff_hot.
  4. M7 at a shorter l (5 or 2 um), so that PBT settles sooner: with the wells on TAIL,
     MUXO rose up to 0.86 V at tt (Vbe1 peak 167 to 224 mV); with the wells on VDDA and
     M7 at 48 uA, l = 5 um, 0 mV at tt but 72 mV at ff_hot, M7 driving OUT up before X.
  5. M7's gate fed from PBT through a long PMOS, to power M7 after the clamp: 30 to 41 mV
     at ff_hot, settling up to 12.9 us.
  6. The clamp's gate fed by a starved PMOS on TENL, up within 0.2 us of the header
     instead of with PBT: Vbe1 21 to 23 mV at ff_hot, but the VBG select 29 to 65 mV, X held
     0.15 to 0.25 V under its operating level through the slew, and 1.5 mV of TEST_OUT error
     for the strongest.
- Fix: attempt 6 with CC at 4.8 pF and the pair's wells on VDDA. The tail into CC now
  slews about as fast as M7 pulls OUT up, so X falls little while OUT rises, and the clamp
  lifts X at entry. With MCL 4/2 um the peaks were 0.6 to 7.4 mV but the TEST_OUT error at
  ss_cold 1.58 mV; with MCL 1/2 um 0.62 mV and 25.7 mV at ff_hot. The final clamp has MCL
  4/1 um on MR2 160/1 um and MR1 64/1 um (1/10 to 1/32 of M6's current density), carries
  0.13 to 1.2 nA at the operating point with VBG selected, and MGR holds its gate at VSSA
  with test mode off. On the schematic the worst peak is 14.9 mV (ff_hot, Vbe1 select),
  settling to 0.5 mV takes 4.3 to 8.2 us (8.3 before), the TEST_OUT error is at most
  0.43 mV, and the buffer's phase margin is 77.5 to 81.6 deg (63.6 to 69.0 before). The wells
  cost headroom: the tail source M5 keeps 0.60 V at ss_cold with VBG selected (0.86 V
  before), against its 0.31 V saturation voltage.

## Forced-VBG sweep lost at ss_cold on the extracted core

- Seen: startup_dc at ss_cold stopped at its second point (VBG forced to 1.28 V) with
  "timestep too small" on a Q1 instance; gmin stepping, source stepping and the transient
  operating point all failed.
- Cause: the rppd units' thermal nodes carry nothing and leave the KLU matrix nearly
  singular, as they did for the small-signal decks.
- Fix: the deck gives every node the 1e15 Ohm shunt of the small-signal decks (1 fA at
  1 V). The sweep then runs in 10 s at ss_cold with the same figures as the sparse solver.

## Output current and supply rejection

- Seen: with 2 uA drawn from VBG it moved by 3.0, 9.8 and 1.4 mV at tt, ss_cold and ff_hot
  (load bench, extracted core), and the rejection of VDDA ripple had a trough of 24.5 dB
  near 300 kHz at every corner (psrr bench).
- Cause: at ss_cold MN6 keeps 1.8 of its 3.6 uA under the load, D1 falls to 88 mV above
  GM and the gate clamp MCL sources 36 nA into D1, which the input pair must balance. The
  ripple enters through the output source: PB follows VDDA to within -46 dB at 1 kHz and
  only -31 dB at 316 kHz, and the source's current follows the difference (3.5 uA per volt
  of ripple at 316 kHz, where the loop's output impedance is about 16 kOhm).
- Attempts on the output current (schematic; 2 uA drawn at tt / ss_cold / ff_hot, VBG's
  peak on the release of PD at ss, -40 C, 3.6 V):
  1. Clamp threshold lowered (MR1 16/4 to 64/4 um): 0.75 / 1.43 / 0.80 mV; peak 1.344 V.
  2. Output source 17 to 20 units: 0.52 / 0.58 / 0.79 mV; peak 1.359 V.
  3. Attempt 2 with MPO's gate behind the filter below, which keeps the kick on PB off the
     larger source: the same load figures; peaks 1.234 to 1.252 V.
- Attempts on the rejection (20-unit source; lowest from 10 Hz to 10 MHz, tt / ss_cold /
  ff_hot):
  1. MPO's gate split from PB by 500 kOhm of rppd (body on VSSA) with 5 pF to VDDA:
     30.0 / 29.9 / 29.8 dB; the resistor's body capacitance to VSSA set a floor.
  2. 1 MOhm over an n-well on VDDA, 5 pF: 44.0 / 44.6 / 42.7 dB, but the tc bench lost
     points near the start-up's release at ff_hot and ss_cold: on a slow ramp PB charged the
     MIM through the resistor as if the MIM sat on PB.
  3. 3 MOhm with 0.5 pF, a start-up helper that drives VBG from a PB mirror below a trip
     0.17 to 0.27 V above the release, and a bypass of the resistor while it drives:
     44.1 / 43.6 / 44.0 dB, noise and loop margin as before, peaks under 1.26 V.
- First landing: attempt 3 on the extracted core gave 0.52 to 0.79 mV and 43.5 to 44.0 dB
  where the benches converged, but startup_dc lost its forced-VBG sweep at tt, the model's
  settling block failed at ss_cold and the psrr bench at ff_hot, and the TC at ss_cold rose
  to 20.3 ppm/C, so it did not land.
- Fix: the 20-unit source with its gate GF behind RF (3 MOhm of rppd, 0.5 um wide, over an
  n-well on VDDA) and CG (1.5 pF MIM to VDDA), a corner near 15 kHz with the gates' own
  capacitance, with no helper and no bypass. RF draws at most 0.3 uA from PB while the
  kick pulls it, under a third of the kick, so the slow ramp no longer stalls, and the
  kick reaches the source only through the filter. The start-up is slower for it (below). The benches converge at every corner
  from settled node sets (next note), the TC is restored by the tail and MN6 (note after
  it), and both rows are met on the extracted core (figures in README).
- Once the tail had 8 units, the trough at ff_hot fell to 40.1 dB at 500 kHz with only the
  source filtered: PB's error (-27 dB there) times the tail's transconductance gave a
  ripple current in the pair's common source, which the mirror no longer cancels above
  its pole, so D1 and MN6 carried it. The tail MPT1 now takes its gate from GF as well:
  47.3 dB at ff_hot. A larger CG (2.5 and 3.7 pF) or a MIM on PC had made it worse (39.6,
  39.2 and 39.1 dB) and were dropped.

## Forced-VBG sweep lost at tt with the source's gate filter

- Seen: startup_dc at tt stopped at its first point (VBG forced to 1.3 V) with "Transient
  op failed, timestep too small" once the filter was in, and equally with RF as an ideal
  resistor, with RF shorted, and with the old 17-unit source in the same deck. The
  committed circuit had reached that point only through ngspice's transient fallback.
- Cause: a plain operating point from zero of the extracted core with VBG forced is
  marginal (the rppd units' internal nodes; "the temperature limiting function received
  NaN"), and any change of the amplifier tips it.
- Fix: scripts/startup_dc_bench.tcl settles the same wiring from a VDDA ramp
  (benches/startup_settle.sp) and runs the sweep from its node sets. The sweep then finds
  its crossing again in 20 uV steps over 12 mV, and the bench prints how far that crossing
  lies from the settled VBG (row startup_crossing, at most 0.1 mV; 0.5 uV at tt). A 4 mV
  window missed the crossing at ss_cold, where the 5 mV sweep's interpolated crossing lay
  2.5 mV off. The AC and noise benches and the model's supply-rejection block print the
  same agreement for VBG, MPO's gate, PB and D1 (rows psrr_op, noise_op, loop_op,
  buf_loop_op, model_psrr_op).

## Operating points lost with the new amplifier

- Seen: in the first whole run with the repaired amplifier, psrr at ff_hot found VBG at
  0.73 V from the settled node sets (NaN in its record), and buf_loop's settling transient
  at tt stopped at 20 us with "timestep too small" on an HBT of the extracted core.
- Cause: with the noise bench's 1e15 Ohm shunt, Newton left the node sets (VBG 0.73 V;
  1.05 V with 1e13 Ohm). The HBT stalled in the start-up of a 10 us VDDA ramp, as the tc
  bench's points had before.
- Fix: the AC decks and the model's blocks on KLU shunt every node with 1e12 Ohm (1 pA at
  1 V), which lands on the settled point, and every settling deck ramps VDDA in 50 us and
  ends at 200 us, as the tc bench does. The agreement rows above hold each bench to the
  settled point.

## TC rose with the larger output source

- Seen: with the 20-unit source the TC at ss_cold, 3.0 V rose from 16.0 to 20.4 ppm/C.
- Cause: the tc bench now prints VA - VB, D1 - D2 and the clamp's current at every
  temperature. D1 - D2 moved from -28..-21 mV to +30..+60 mV over -40 to 105 C, because MN6
  carries 5.9 to 9.4 uA instead of 3.6 to 6.0 uA, and the drain conductance of the input
  pair and of the mirror turns D1 - D2 into an input offset of about -1 uV per mV cold and
  -2 uV per mV hot. VA - VB's drift went from +22 to -64 uV, 0.7 mV at VBG (G = 10.7). The
  clamp carries under 1 nA at the operating point and plays no part.
- Attempts (extracted core; ss_cold / ff_hot at 3.0 V unless given):
  1. MN6 32 to 40 um, for equal current densities in MN6 and MN3: D1 - D2 2 to 18 mV,
     18.1 / 13.6 ppm/C (7.0 at tt).
  2. The tail (6 to 8 units), MN6 (32 to 64 um), the source (19 or 20 units) and MR1 (16
     to 28 um) in 19 variants: the offset's drift tilts VBG the same way at every corner,
     so ss_cold and ff_hot trade against each other (6 units with 64 um: 14.9 / 18.6;
     6 with 40 um: 18.1 / 13.6). A wider MN6 lowers D1 towards the clamp: 2 uA moved VBG
     by 1.15 mV at 56 um and 1.41 mV at 64 um at ss_cold. The best balance is the 8-unit
     tail with MN6 at 38 um, where D1 - D2 is -17 to -30 mV and flat over temperature:
     16.48 and 16.57 ppm/C at ss_cold, 16.64 and 16.44 at ff_hot, 9.3 at tt (3.0 and
     3.6 V), against 16.0 and 15.7 before. 19 units balance a little better but leave
     0.83 to 1.04 mV under the load at ss_cold.
  3. R3 re-solved in the core for the new offset: 154 units tilt the wrong way (20.2 /
     11.8 with attempt 1), 150 would balance near 15.9 / 15.5 but the layout script's
     column plan then joins R2's bottom to VB and LVS fails, and it refuses 148, 151 and
     156 units.
- Kept: attempt 2's 8-unit tail and 38 um MN6. The worst TC is 0.14 ppm/C over the
  repair's 16.5 ppm/C aim at ff_hot, 3.0 V in these runs; the specification's 75 and its
  stretch of 35 stand far off. R3 at 150 units needs the column plan to handle a
  resistor with no part column.

## Start-up slowed by the source's gate filter

- Seen: after the release of PD at ss, -40 C, 3.6 V, VBG settled in 28 us instead of 7 us.
- Cause: MPO's gate follows PB only through RF and CG (about 5 us), so VBG climbs on the
  injector alone until the source has followed, and the injector's release comes later.
- Fix: none needed for the specification's 50 us; the benches print the figure at every
  corner and make crossings at the crossings. A bypass of RF during the kick would tie the
  larger source to the kicked PB (1.359 V peak in attempt 2 above) and leave its gate at
  the kicked level when it opens; a helper into VBG adds a state to prove. Neither is
  used.

## Settled-VBG references taken before VBG had settled

- Seen: in the first CI run with the source's gate filter, test_isolation read 1.567 mV at
  ss_cold against its 1 mV row (0 before), and test_vbg_shift 0.26 mV (0.001 before),
  though neither bench changes anything near VBG in those windows.
- Cause: both took their test-off reference 40 to 60 us after the 10 us VDDA ramp. The
  gates of MPO and MPT1 (GF) end the ramp about 0.55 V above PB, since CG holds them to
  VDDA, and follow PB through RF with a time constant of about 11 us (CG and the two
  gates); at tt VBG stood about 0.3 mV off per mV that GF was off (isolation record). At
  ss_cold VBG stood 1.6 mV above its final value at 55 us and within 0.1 mV of it from
  about 90 us (isolation bench). The start-up rows (1 % within 50 us) are not touched.
- Fix: the isolation bench forces the pad from 150 us and takes its reference at 140 to
  150 us; the test-mode bench sends the key at 170 us, its reference at 160 to 170 us.

## False solution of the forced-VBG sweep after an earlier sweep

- Seen: release_above_false read -0.30 V at ss_cold: the sweep without injection found a
  state that holds itself at 1.17 V, 51 mV under the operating point.
- Cause: ngspice starts a sweep from the last solution of the one before, which ended at
  0 V with the kick on. From there Newton settled on a second, false solution of the
  extracted core: VB and Q2's node 6 mV higher at the same forced VBG, where the resistors
  and the diode-connected HBTs allow one solution only. The same sweep with the injector
  on, run again in the same way, crossed at 1.162 V instead of 1.221 V; after `reset` it
  crossed at 1.221 V again, in agreement with the settled transient.
- Fix: benches/startup_dc.sp resets the circuit before the fine sweep and before the sweep
  without injection, so each starts from the node sets of the settled circuit. Without
  injection the drive then stays positive from 0 V up to the operating point at ss_cold:
  with the kick on PB the source alone lifts VBG, and no false state is left.

## Operating point of buf_loop lost at the hot crossings

- Seen: `make crossings` on the circuit of commit bb2066e: buf_loop at ff_hot_lo and
  ff_wcs_hot stopped with VBG at 0.58 V in its AC operating point, against 1.213 V in the
  settled transient of the same wiring; every other bench ran.
- Cause: Newton from the settled node sets failed there, gmin and source stepping failed,
  and ngspice's last resort, a transient of 10 us from zero with the sources at full
  value, ended before the start-up had finished: with the source's gate filter VBG needs
  21 to 26 us to settle.
- Fix: every AC and noise deck (psrr, noise, loop, buf_loop and the model's supply
  rejection block) sets `optran 1 0 0 20n 200u 50u`: Newton from the node sets first, no
  gmin or source stepping, then a 200 us transient in 20 ns steps with every source ramped
  in 50 us, as the settling decks run. With 50 ns steps that transient stalled on an HBT
  in psrr and noise at ff_hot in the CI run of commit e64fc3d (Newton had failed there
  too); with 20 ns steps the same psrr deck found VBG at 1.21344 V, the settled point. buf_loop then found 1.2133 V at ff_hot_lo (1.5 nV from the
  settled point) and met its phase margin at both crossings. The same run printed
  test_out_peak_mv under 1 mV and crossing_err_mv under 1 uV at some crossings, which
  signoff takes for a unit slip; both benches now declare them as printed.

## HBT stall in mismatch samples of the top bench

- Seen: `make mismatch` with the repaired output stage: 6 of 200 samples stopped near 5.3 us
  with "Timestep too small" on an HBT of Q1 or Q2, during the 10 us VDDA ramp of the top
  bench; the 30 samples of CI had all run.
- Cause: the same stall of the kit's HBT in the start-up that the tc bench met, here
  only with some mismatch draws.
- Fix: the top bench ramps VDDA in 50 us, as the settling decks do (tried on sample 59
  against a 50 ns step limit, which also ran but took 2.3 times as long). Sample 1 gave
  the same VBG, VDDA current, offset and dVbe to the printed digits with either ramp, and
  all 200 samples then ran: 8.54 mV.

## First drawings of bgr_amp, bgr_bias and bgr_start

- Seen, bgr_start: the kit's DRC deck flagged NW.e1 (the n-well tie 0.32 um inside the
  well's edge, 0.62 asked), LU.a (MPS's far end over 20 um from the tie) and, after the tie
  ran along MPS, Cnt.j, Cnt.e, Cnt.b and M1.b where MPS's gate contact landed on it.
  Fix: the tie's end in line with MPS's source, the tie along the whole of MPS in two
  pieces with a gap for the gate contact, MPS's drain across the tie on Metal2.
- Seen, bgr_amp: M1.b errors and an LVS mismatch at the mirror's end dummies, whose gate
  strips stopped 0.11 um short of the gate bar, and TGO.e notches between the p-channel
  devices. Fix: the gate bar extends over such strips; the thick-oxide box covers the
  PCells' 0.62 um margin.
- Seen, bgr_bias and bgr_amp configurations: the pd_release and psrr benches stopped at
  once with "unknown subckt sg13g2_buf_1", since a bench that lists only the drawn block
  gets no SPICE for the kit's buffers of the macro's top level. Fix: both configurations
  include the kit's standard-cell SPICE.
- Seen, bgr_amp: in the first drawing GF had 12.7 fF to the substrate (its gate bar
  0.35 um inside the n-well's edge, CG partly outside the well), which cost 1.8 dB of the
  10 kHz rejection and 8.5 dB of the band's minimum at tt. Fix: one n-well 5 um past CG
  and RF and down to the tie ring; 6.5 fF remained.

## Band rejection with the loop blocks drawn

- Seen: with bgr_amp, bgr_bias and bgr_start drawn and extracted beside the core, the
  lowest rejection from 10 Hz to 10 MHz read 39.75 dB at 251 kHz at ff_hot (project row
  psrr_band, 40 dB; 47.3 dB with those blocks from their schematics).
- Cause: GF's 6.5 fF to the substrate in bgr_amp's extraction. With that one capacitor
  set to 1 aF in the extracted netlist the same bench read 44.5 dB. The net lies wholly
  inside the n-well (a trace of its shapes in KLayout), so it is Magic's booking of the
  MIM's top plate and the gate bars, not a piece of GF outside the well.
- Attempts: CG's Metal5 bottom plate widened by 3 um beyond the MIM on two sides moved
  the booking by nothing; CG 36 x 36 um moved RF against PB's route (LVS and V1.c1
  failed) and was not pursued; CG 32 x 40 um (1.9 pF) gave 40.44 dB, 32 x 48 um (2.3 pF)
  41.08 dB at ff_hot and 41.07 dB at tt.
- Kept: CG 32 x 48 um, 2.3 pF, so that the parasitic weighs less against it. The filter's
  corner moves from about 15 to about 11 kHz (est.) and its settling slows in proportion
  (figures in README from the CI run it names).

## Test-mode transient lost at one crossing with the loop blocks drawn

- Seen: `make crossings` at commit dbde3f2: the testmode bench stopped at ff_wcs_cold
  with "Timestep too small" on node vdda at 256.2 us, 0.2 us into the frame that ends
  test mode; it ran at the other five crossings and at the three CI corners.
- Cause: not found yet. The deck co-simulates the logic, so it runs one analysis per
  session and cannot retry with another step as the tc deck does.
- Fix: none yet; the five rows stand unmeasured at that crossing in signoff/pending
  (crossings_testmode_ff_wcs_cold).

## Planted fault's build lost to the kit's PCell library

- Seen: CI on commit 640eb5b failed in fieref's faults group, and so did a rerun on a
  clean clone (SIGNOFF FAIL fieref: faults 2 of 3). The build of no_pc_kick (`make
  netlists pex` in a patched copy) stopped in layout/bgr_bias.py, where the kit's PCell
  library, while loading, could not delete /tmp/rfnmosHV_code_pre.py. An earlier clean-clone
  run of the same commit had passed.
- Cause: the kit's library writes each preprocessed PCell module into the temp folder
  under a fixed name and deletes it once loaded. signoff builds the planted faults side by
  side, and no_pc_kick and model_cluster each redraw a block, so two layout scripts loaded
  the library at once and one deleted the other's file. By hand: four imports of the
  library at once, ten times, failed 10 of 40 with one temp folder and 0 of 40 with a
  folder each.
- Fix: the Makefile starts every layout script with a temp folder of its own (mktemp -d,
  removed after the run). `make -j4 gds` from no GDS then drew all four blocks three times
  out of three.

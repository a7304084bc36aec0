.. ==============================================================================
.. design_review.rst: findings against the plan and their cover
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan of the macro was worked through by concrete cases before any circuit
was drawn, and the faults below were shown on it. Each fix is in the plan in
force, and no limit was eased. The last column names the bench or run that
covers the case and what it showed, and it says so where that run has not been
made yet. Figures in this section come from the clean-clone CI run on commit
848751c (the same as on 4aff20e), on the schematic netlists with the sizes of
netlist/sizes.spice. The same benches ran again in the clean-clone CI run on
commit 207e851 with the sense column and latch extracted, and every row that
they cover was met there; the README's results give those figures.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and what it showed
   * - R1
     - With the legs on and no row selected in cycle 0, every fuse bitline rose
       to vvdd and its leg went into triode. At cycle 1 all 16 legs re-entered
       saturation together and disturbed vbp by about 45%.
     - serious
     - An nfet park holds each bitline at vss until row 0 takes over, so no leg
       leaves saturation from enable to ready.
     - column bench, bitline_max_v at every corner: ran; highest bitline 0.369 V (ff), under 0.4 V at all seven conditions
   * - R2
     - A column bench with one column on the mirror carried 2 legs on vbp and
       vbc where the macro carries 32, so start-up and settling passed in the
       bench and failed in the macro.
     - serious
     - The column bench and make center load vbp and vbc with 15 more
       leg_source pairs. Leg matching is set to 3% sigma (about 5 um^2 a leg).
     - column bench, mirror_start_ns at every corner: ran; 23.8 to 33.2 ns against 40 ns. The comparison with the leg current probed in the wake bench has not been run
   * - R3
     - A cascoded diode stack of two diode-connected PMOS needs 2.6 to 2.9 V
       against 1.59 to 1.95 V of vvdd.
     - serious
     - Low-voltage cascode, vbc from its own branch through a res_high_po,
       lvt cascodes, the ibias pin held at 0.25 V or more.
     - column_dc bench, leg_flatness_pct and ibias_pin_v: ran; flatness 0.23 to 0.27%, pin 0.354 V at sf and 0.933 V at ff
   * - R4
     - A reset released at vdd/2 let the ramp decide the flops' state, and a
       reset that follows the rail missed a short pd pulse.
     - serious
     - rst_n is pulled low by pd at once and released only once vvdd is
       within 10% of vdd and an always-on delay has passed.
     - header bench (pulse_reset_ok, reset_release_ns) and the wake_pd_pulse
       bench, a 5 ns pd pulse during load1 followed by a full read: header ran at all five corners with pulse_reset_ok = 1. wake_pd_pulse ran at tt with 0 bit errors, and at sf with 0 in an earlier run on commit bc33731 with the same netlists. The case with the flops started in unfavourable states is the wake_states bench (rows unfavourable_states_read and unfavourable_states_ready at ss and sf): in the clean-clone CI run on commit 9bb3b2e it read 0 wrong bits at both corners, with ready 325.9 ns after release at ss and 305.7 ns at sf
   * - R5
     - An input pair at L = 0.15 um gives 6.8 mV of pair sigma even at
       W = 10 um.
     - serious
     - Input pair at L = 0.5 um.
     - latch_offset bench, 30 fixed-seed samples: ran; sigma 6.26 mV at pair_width 6.68 um against the 8 mV row. The 5 mV budget of the plan is not met
   * - R6
     - make center and five whole-macro corners in CI would overrun the
       30-minute aim.
     - serious
     - make center runs outside CI and commits its record. CI rebuilds
       sizes.spice from the record alone, and the wake deck saves only the
       nodes that it measures.
     - the rebuilt check on netlist/sizes.spice, and the CI wall time: ran; the rebuilt check passed, and the clean-clone CI run on 848751c took 15 min 58 s on 8 cores (93 CPU-minutes; on 4aff20e the ten wake runs took 70 of 98)
   * - R7
     - The search had no rule for a face reached while feasible, probes could
       fall outside the box, and a refused reset left a stale figure.
     - serious
     - The box is an argument, a face reached while feasible is the plane,
       probes are one-sided at a face, and a stale or missing result raises.
     - tests/test_polytope.py (face, box, stale, missing, start and cap
       cases), and the parameter probes of frafuse/spice.py: ran in pytest. No probe of make center's run fell outside the box
   * - R8
     - The locked corners pair res high with cold and res low with hot. The
       crossings res high hot and res low cold leave 47 to 48 mV at 25 uA.
     - minor
     - make center evaluates both crossings, and the read-current floor is
       28 uA.
     - the project row sense_differential_crossings (ss at 85 C, ff at
       -20 C): ran; 100.4 mV (ss, 85 C) and 75.8 mV (ff, -20 C)
   * - R9
     - The kit's sf section is slow PMOS and fast NMOS, so sf hot and fs cold
       covered neither slow PMOS cold nor slow NMOS hot.
     - minor
     - The locked corners are sf at -20 C and fs at 85 C, both at 1.62 V.
     - every locked row runs at sf and fs: ran; every locked row that runs at every corner and has a bench met at sf and fs
   * - R10
     - An hvt header for 30 mV at ss leaks over its share at ff, and a bench
       clock buffer on vdd adds about 2 uA.
     - minor
     - Header sized at the centred read current, the bench's clock and pd
       buffers on the host supply.
     - header bench (header_drop_mv at ss, header_off_na at ff) and
       pd_current in the wake bench at ff: ran; drop 25.9 mV (sf) and 25.5 mV (ss), header and always-on cells 2.18 nA at ff, pd_current 2.07 nA at ff with the clock running
   * - R11
     - The StrongARM's kickback lands on nodes of unequal load behind unequal
       resistances and can reverse a blown read with a fast strobe edge.
     - minor
     - The reference node carries three off dummy selects and an off park, so
       it is loaded like the bitline. latch_offset prints the mean as well.
     - latch_offset with the fuse side at 0.6 and 5.3 kohm: ran; with the inputs wired to the pair the kick moves the flip point by +26 to +43 mV at 0.6 kohm and -15 to -17 mV at 5.3 kohm, both in the direction that adds to a read's margin. The runs at ss and ff with mismatch have not been made
   * - R12
     - A ready that rises during the rail ramp would give a passing wake time
       for a failed wake.
     - minor
     - The wake bench counts ready only once load3 has fallen.
     - wake bench at every corner: ran; every wake run at every corner counted ready after load3, 305 to 326 ns
   * - R13
     - The host had no deadline for ibias. A sink that settles 200 ns after
       release leaves row 0 without leg current, while ready still rises.
     - serious
     - The ports require ibias settled within 50 ns after pd falls, and the
       reset hold keeps rst_n low for at least 50 ns at every corner. The wake
       benches ramp the sink to its full current exactly at that limit.
     - header bench reset_release_ns at every corner, wake bench: ran; reset release 59.6 ns (sf) to 81.8 ns (fs), and every wake run read without error with the sink ramped to 50 uA at 50 ns
   * - R14
     - With pd low while vdd ramps, the reset hold releases near 1 V and the
       read runs without mirror headroom, leaving wrong bits behind a valid
       ready.
     - serious
     - The ports require pd high until vdd has reached 1.62 V, and the first
       read starts from that release.
     - the wake_power_up bench, supply ramped with pd high and then a full
       read: ran at tt with 0 bit errors, and at ss with 0 in an earlier run on commit bc33731 with the same netlists

2 Review of the landed macro and of the layout plan
---------------------------------------------------

The landed macro was reviewed from its netlists, its waveforms at ss and ff
and its mismatch runs (R15 to R17), and the plan of the drawn core, the model
and the flow was reviewed by reading before any of it was built (R18 to R24).
The last column names the bench or run that covers each case and whether it
ran. Unless another run is named, figures come from the clean-clone CI run on commit 207e851 (2026-12-25), on the extracted
sense column and sense latch.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and what it showed
   * - R15
     - With the 30 fixed seeds at ff (1.98 V, 85 C) the latch's offset sigma
       was 8.14 mV against 8 mV, and the locked row ran at tt only.
     - serious
     - The cross-coupled PMOS and NMOS, whose mismatch reached the input
       through a pair that gains only about three at its overdrive, are wider
       and the NMOS longer; the tail is W = 6 um. The bisection deck finds
       each flip point in ten strobes (see the notes on the latch offset and
       on the latch decks).
     - the project row latch_offset_ff (ff, 30 samples) and the locked
       latch_offset (tt): ran; 5.59 mV at ff and 4.98 mV at tt,
       extracted (4.99 mV at tt in signoff/sense_latch.toml). ss was run once with
       ``signoff sim signoff/sense_latch.toml latch_offset --corner ss
       --samples 30``: 4.38 mV extracted, lower than ff, so no row was added.
   * - R16
     - The precharge's helper followed the supply and the resistor corner, so
       the leg current peaked 58 to 66% over its final value at ff and got no
       help at ss.
     - minor
     - For the precharge cycle the lines leave the diode branch and are held
       by a sixteen-fold copy of it, fed from ibias through a double copy and
       a 1:8 NMOS mirror, so the lines sit at the diode's own current density
       and the boost follows ibias (see the notes on the precharge).
     - project rows precharge_overshoot and precharge_landing at every
       corner: ran; overshoot 4.18% at most (ff), landing 3.03% at
       most (sf).
   * - R17
     - ready, mirror_en and precharge rose to 0.3 to 0.4 V while vvdd ramped,
       and data went to vdd before the first strobe because the SR latches
       powered up set.
     - minor
     - ready and load[3:0] are clamped to vss by NMOS switches that the
       always-on reset drives. The latch's NAND takes enable (ref_sel) as a
       third input, which holds data low outside the read (see the note on
       the latch's power-up).
     - project rows ready_during_ramp, load_during_ramp and
       data_during_ramp at every corner, at most 0.5 V: ran; 3.3 mV,
       3.2 mV and 0.307 V at most (ff, ff and sf); data's level is the
       column latches' output while vvdd is still under the devices'
       thresholds.
   * - R18
     - Under a layout fault signoff reaches only nets labelled in the top
       cell, so a fault could end in an error rather than a caught figure.
     - serious
     - Every port and both probed nets (bl, ref) are labelled on metal in
       sense_column's top cell. The plan's example fault, a reference
       resistor body drawn short, fails LVS as well as DRC here, because
       signoff's LVS compares the resistor's length, so the planted layout
       fault is a slip that leaves out the matching met2 pads on the
       reference side.
     - the fault reference_pads_missing in signoff/sense_column.toml: ran in
       CI, caught by wire_mismatch. Run once outside CI with ``signoff run
       signoff/sense_column.toml --only drc,lvs,spec`` on a patched copy: DRC
       and LVS passed and wire_mismatch read 1.091 fF against 1 fF. The
       extracted column ran at every corner.
   * - R19
     - The drawn latch was judged by the sigma only, which misses an offset
       that every sample shares, such as one from an ABBA strip that gives
       one side both outer drains.
     - serious
     - The input pair is a common-centroid quad in two rows, AABB over BBAA,
       in which each side has one drain region between its own two gates in
       each row, so both halves see the same drain regions and neighbours.
     - the project row column_mismatch_read (column bench, 30 samples at ff
       and ss, extracted): ran; 0 data errors in all 60. The latch's mean
       offset, extracted against schematic, from the sample runs of
       ``signoff sim ... latch_offset --samples 30``: 11.85 against
       12.76 mV at tt, 18.62 against 19.69 mV at ff, 3.10 against 3.73 mV
       at ss. The datasheet gives the mean beside the sigma.
   * - R20
     - The wake runs simulated about 500 ns of idle after ready, and the
       drawn core and its checks would take CI to about 30 minutes.
     - serious
     - Each wake run stops 5 ns after ready, or at its 1 us limit when ready
       never rises.
     - one extracted ss wake run timed before landing: about 3 CPU-minutes
       (``signoff sim signoff/frafuse.toml wake --corner ss,ff``, four runs in
       11.8 CPU-minutes on two cores). CI: make test took 906 s on 8 cores, 78.4 CPU-minutes, of which the ten
       wake runs took 49.3 (4.9 a run, 6.6 at most at sf). Ran.
   * - R21
     - Once the column and the latch have layout keys, a patch to their
       schematics changes nothing that is simulated.
     - serious
     - Circuit faults go into blocks that stay schematic, or into sizes.spice
       with the fault's build remaking the layout.
     - delay_resistor_short (pd_header, schematic) caught by reset_hold, and
       reference_pads_missing (layout) caught by wire_mismatch: ran in CI,
       both caught with the layout in place. mirror_diode_wide (mirror_bias,
       schematic, the diode drawn at twice its width) halves the read current
       and is caught by the model bench's project row model_differential
       (48.05 mV against 50 mV at tt in the fault run of the clean-clone
       CI run on commit 9bb3b2e, with the drawn core in place), and strobe_in_select_cycle (rtl/sequencer.sv)
       by sequencer_bench_failures: both are [[fault]] entries that CI runs.
   * - R22
     - The sequencer's bench around the model had no corner and no block
       runs of its own.
     - serious
     - That bench becomes a command bench at tt that runs the block
       simulations for its parameters before Icarus.
     - sequencer_bench_failures and sequencer_reset_unknowns at tt: the
       command runs the three block decks of the model bench (sense nodes and
       select, leg start-up and row edges, latch) on signoff's header and
       netlist, then the sequencer testbench and a read of the checkerboard
       and its complement through the sequencer RTL and the model. Its log
       holds the block runs. A slip that halves the read current moves both
       benches alike (mirror_diode_wide).
   * - R23
     - If drawn dummy gates hung on vbp or vbc, the macro would start up more
       slowly than the column bench shows.
     - minor
     - Every dummy gate is tied to its rail, and the wake bench prints the
       macro's leg start-up from column 0.
     - mirror_startup (column bench) and mirror_startup_macro (wake bench):
       ran; column 26.25 ns and wake 27.30 ns at ss, column 20.72 ns and
       wake 18.96 ns at ff, within 5 ns of each other. At tt they differ by
       7.6 ns (22.51 and 14.92 ns) and at fs by 4.1 ns. At tt the
       column bench's figure is the leg current's last excursion out of the
       2% band, 2.3 ns after the precharge ends (precharge end 120.25 ns,
       start 122.51 ns), and the wake bench leaves out the 3 ns after each
       clock edge, the one that ends the precharge among them, and reads the
       reference node rather than the leg current. This was not looked into further.
   * - R24
     - The plan claimed that the flow's netlist passing the logic bench showed
       the routed logic behaves as the simulated netlist.
     - minor
     - The claim is dropped, and the datasheet says that the whole-macro
       benches simulate the synthesis netlist.
     - none needed; the datasheet's section on the sequencer netlist says
       so. The routed netlist passes the sequencer testbench on the kit's
       functional cell models (project rows sequencer_final_netlist and
       sequencer_final_unknowns of the sequencer_flow bench): ran, 0 failed
       checks and 0 unknown outputs in the clean-clone CI run on commit
       ceb0d10.

3 Review of the drawn core, the model and the flow
--------------------------------------------------

The landing of the drawn core, the model, the flow and the datasheet was
reviewed from a clean-clone CI run, the waveforms of the column at every
corner and of the wake-up at ss and ff, twelve further wake cases, and by
reading the datasheet writer, the model and the layout (R25 to R29). The plan
of the shorter wake-up was reviewed by reading and hand calculation (R30).
Unless another run is named, figures come from the clean-clone CI run on
commit 0e77e5b (2026-12-25), with the sense column and latch extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and what it showed
   * - R25
     - The datasheet writer took the worst of signoff's values against each
       limit, recomputed the sigma of the offset samples and raised an error
       where its own figures differed from signoff's table, and its tests
       tested those re-derivations.
     - serious
     - The datasheet takes limit, worst, conditions and status from signoff's
       table as printed, and the per-corner values only for the figures that
       it lists at each corner. The cross-checks and their tests are gone.
       The project's own measurements (wake events from the waveform file,
       the latch's mean offset) keep their tests. The writer went from 1,364
       to 909 lines at commit dd3bf44.
     - the datasheet built in CI from the run (make datasheet) and the tests
       of the wake events, the mean offset, and missing or garbled inputs:
       both ran in the CI runs on commits 0e77e5b and fb867f5, and
       doc/datasheet.md was written from the second.
   * - R26
     - With every fuse open, column 0's reference node landed within 2% only
       37.8 and 38.5 ns after mirror enable at ss and ff, because sixteen
       bitlines swinging to vvdd kick the shared bias lines. The datasheet said
       that no leg leaves saturation.
     - minor
     - The range is stated: a fuse over about 20 kohm takes its leg out of
       saturation, and the macro still reads it and starts within 40 ns. A
       bitline clamp was not built. The every-fuse-open case is a wake bench
       with two project rows.
     - wake_open at ss and ff, rows open_fuses_read and open_fuses_startup:
       ran; 0 wrong bits at both corners, and the reference node within 2%
       36.6 ns (ss) and 38.3 ns (ff) after mirror enable.
   * - R27
     - The model settled 57% early at ss and 65% at sf, because it had no
       precharge.
     - minor
     - The model's leg current rises to its precharge level, takes a kick
       when the precharge is released and recovers to its settled value, each
       step a fit to the leg current of the start-up block deck at the
       corner. At ss the transistors' row-0 differential peaks only 0.023 mV
       over the 5 mV band, so the figure there is sensitive to the fit (see
       the design-failure note on the model's precharge kick).
     - model_settling_agreement at tt (locked) and the project row
       model_settling_agreement_corners at every corner: ran; 1.47% at tt,
       6.96% at ss, 4.10% at ff, 6.51% at sf and 4.31% at fs, against 57% and
       65% at ss and sf before. model_differential 93.9 mV and model_read 0
       bits at tt, and mirror_diode_wide still caught at 48.1 mV.
   * - R28
     - bench/latch_offset.sp held an absolute kit path, and frafuse/kit.py
       fell back to one where PDK_ROOT was unset.
     - minor
     - The deck takes the kit from signoff's header, and kit.py stops when
       PDK_ROOT is unset.
     - latch_offset and latch_offset_ff in CI: ran, sigma 4.98 mV at tt and
       5.59 mV at ff, as before. A run with PDK_ROOT unset was not made.
   * - R29
     - The latch's layout kept a table of device sizes beside the
       schematic's, the model's parameter list was written three times, and
       fuse_cell and ref_leg stood in the cell list of frafuse.toml although
       only the extracted column simulates them.
     - minor
     - The layout script reads every width and length from the netlists and
       keeps only its finger counts (layout/schematic.py), and stops on a
       device that the netlist and the drawing do not share. The model's parameters are one package that every module imports, and the model bench compiles a copy with the corner's values, because Icarus's -P does not reach a package's parameters. The two
       cells left the list.
     - KLayout's LayoutDiff of both cells before and after: no difference.
       DRC and LVS of both drawn blocks in CI. The column and column_dc
       benches at tt printed the same figures with and without the two
       cells in the list. In CI both drawn
       blocks had zero DRC errors and an LVS match, and the model bench ran
       at every corner from the one parameter list.
   * - R30
     - Release to ready was the reset hold (59.6 to 81.8 ns), a wait of up
       to a clock period and twelve cycles, 325.5 ns at ss at the bench's
       phase, and a single synchroniser flop alone left 301.8 ns at fs at
       the worst phase.
     - serious
     - One synchroniser flop, whose output raises the first cycle's outputs
       through gates that no other input moves at the same edge. A release
       in its recovery window can leave it metastable, but nothing samples
       it for a whole period, so it resolves long before the next edge, and
       the sequence then starts at that edge or the next, whole. Loads last
       half a cycle, and ready rises with the fall of load[3], at the start
       of cycle 9, when the mirror stops. The reference select and the
       latch enable fall half a cycle later, so data holds while the host's
       latch shuts. The reset hold's detector is an hvt inverter of 3 um
       over 1 um on a 58 um resistor, 54.6 to 69.2 ns at the corners and
       52.5 to 71.9 ns at the crossings. The read energy falls by the one
       cycle in which the mirror no longer runs.
     - wake at every corner (wake_time_stretch), wake_phase at ss and fs
       with the reset released just after a rising edge (rows
       worst_phase_*), reset_hold at every corner, and the header bench at
       the five crossings (``make crossings``, outside CI, on commit
       0e77e5b): ran. Release to ready 245.3 to 265.6 ns over the corners at
       the bench's phase (305.3 to 325.5 ns before). At the worst phase
       269.0 ns at ss and 268.2 ns at fs, with the reset released 0.78 and
       0.87 ns after the edge and 20.4 and 19.9 ns from release to mirror
       enable, so the edge was missed. 0 wrong bits in every wake case,
       including the unfavourable states (265.9 ns at ss), the pd pulse and
       the power-up. Reset hold 54.6 (ff) to 69.2 ns (ss), and 52.5 to
       71.9 ns at the crossings. Read energy 0.535 nJ at tt against 0.593 nJ.
       A release 0.46 ns after the edge at ss was still caught by the
       synchroniser (249.3 ns), hence the row on the wait.

4 Review of the margin-read mode
--------------------------------

The plan of the margin-read mode was reviewed by reading and hand
calculation before it was built (R32 to R34). Figures below come from the
clean-clone CI run on commit ea3642d (2026-12-26), with the sense column and
latch extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and what it showed
   * - R32
     - Margin flops cleared by rst_n and loaded at mirror enable: a release
       of rst_n inside their recovery window lets the synchroniser start the
       read while the flops still hold 00, so an intact-margin screen runs
       against the normal reference with no flag.
     - serious
     - The two mode flops have no reset. They load margin[1:0] at every
       rising edge while mirror_en is low and hold while it is high, and the
       three reference selects are gated by the read, so no select is high
       outside it and exactly one is high during it.
     - sequencer bench (sequencer_bench_failures, 0 checks failed, and
       sequencer_reset_unknowns, 0 outputs): every code held over a read,
       margin moved 1 ns before and 1 ns after the edge that raises
       mirror_en for four code sequences, margin moved around every edge of
       a read in modes 01 and 10 and then taken at the next wake-up, a
       margin read cut by reset. The same bench on the routed netlist
       (sequencer_final_netlist, 0). Ran.
   * - R33
     - Every trip lies between about 0.9 and 4.9 kohm, so 300 ohm and
       5 kohm fuses read alike in all three modes, and the trip bench drives
       the selects itself. A swapped decode of 01 and 10, or two swapped
       select drivers in the top netlist, would pass every bench.
     - serious
     - The sequencer bench checks which select is high for each code. The
       wake bench reads, in each mode at tt, fuses placed midway between the
       measured trips (1.7 kohm, which reads blown only in the intact-margin
       read, and 2.9 kohm, which reads intact only in the blown-margin read)
       beside 300 ohm and 5 kohm fuses in every row and column. The planted
       fault margin_decode_swapped swaps the decode of 01 and 10 in the RTL.
     - wake_margin at tt in modes 00, 01 and 10 (margin_read_normal,
       margin_read_intact, margin_read_blown): 0 bits wrong in each mode.
       In a run of the same deck with signoff sim at tt before it landed,
       the 1.7 kohm fuses sat 30.2 and 30.9 mV from deciding wrong in the
       normal and the intact-margin read, and the 2.9 kohm fuses 22.8 and
       24.2 mV in the normal and the blown-margin read. The sequencer bench
       checked the select lines for every code (0 checks failed). The fault
       margin_decode_swapped is caught by sequencer_bench_failures (752
       checks). Two swapped select drivers in the top netlist were
       not planted or run as a fault. Ran.
   * - R34
     - The trip budget counted the latch's offset as a spread only, and a
       3.7 kohm blown branch would reach about 4.9 kohm at the res-high and
       hot crossing in the worst sample, over the 4.7 kohm budget.
     - minor
     - The blown branch is 3.45 kohm and the intact branch 1.0 kohm, each a
       replica select on its own res_high_po. The trip bench finds the three
       trips of one column in one run, by bisection of a bench-side fuse
       between strobes, and runs at every corner, at the two resistor
       crossings and with the 30 fixed seeds at ff and ss.
     - trip rows at every corner, at the crossings and in 60 samples
       (trip_normal, trip_intact, trip_blown, intact_guard, blown_guard,
       margin_reads and their _crossings and _samples rows): all met.
       Normal trip 2.12 (ff) to 2.62 kohm (ss) over the corners, 2.74 kohm
       at ss and 85 C, 1.88 to 2.93 kohm over the samples. Intact-margin
       trip at least 0.708 kohm (ff sample) and at most 0.472 of the normal
       one (ss sample). Blown-margin trip at most 4.18 kohm (ss sample) and
       at least 1.39 times the normal one (ff sample). 300 ohm and 5 kohm
       read right in all three modes everywhere. The mean latch offset did
       not shift the trips as the plan had budgeted: at the trip both inputs
       sit behind the same resistance and the column flips at about -0.1 mV
       (see the design-failure note on the model's trips). Ran.

5 Review of the drawn mirror bias and header
--------------------------------------------

The plan to draw the mirror bias and the power-down header was reviewed by
reading before they were drawn (R31). Figures below come from the
clean-clone CI run on commit 559f364 (2026-12-26), in which every bench of the
macro simulated all four drawn leaves extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover, and what it showed
   * - R31
     - delay_resistor_short patched the delay resistor in pd_header.spice
       and mirror_diode_wide the diode in mirror_bias.spice. Once both
       blocks are drawn and every bench simulates their extraction, neither
       patch changes a simulated netlist, so both circuit faults would be
       lost or would fail LVS instead of their rows.
     - serious
     - The diode's width and the delay resistor's length are diode_width
       and delay_length in sizes.spice, which the netlists and the layout
       script both read. Both patches change sizes.spice, and both faults
       rebuild the layout (build = "make layout").
     - Both faults as [[fault]] entries with build = "make layout" in the
       CI run: delay_resistor_short caught by reset_hold (18.1 ns at ff,
       four corners under 50 ns) and mirror_diode_wide by model_differential
       (46.1 mV at tt), each on the rebuilt and extracted block. Before,
       each patch was applied by hand to a copy with the layout rebuilt:
       the drawn diode came out as four 12 um fingers (48 um) and the
       delay resistor at l = 5.8, both with an LVS match against the patched
       schematic, and the extracted header's reset released 23.3 ns after pd
       at tt. Ran.

# frafuse

frafuse is a 64-bit eFuse read macro in SKY130 for an image-sensor chip. At every wake-up it reads four rows of sixteen fuses into the host's shadow latches (column-gain and black-level trim), raises ready, and is then powered down completely until the next frame. It runs from 1.62 to 1.98 V over -20 to 85 C. Each column compares its fuse leg against a res_high_po reference leg carrying the same mirrored read current, and a PMOS-input StrongARM latch resolves the two sense nodes, which stay below 0.4 V. The read current, the reference resistance, the row-select width and the latch input-pair width are centred by feasible-region approximation with convex polytopes (`make center`). A margin-read mode (margin[1:0]) reads every fuse against a lower or a higher reference branch, so that production test can screen fuses that are only weakly intact or weakly blown. The sense column, its latch, the mirror bias and the power-down header are drawn with a klayout.db script (`make layout`), DRC and LVS clean, each signed off extracted in its own configuration, and every bench of the macro that holds one of them simulates it extracted.

```
 vdd   pd                      ibias          clk  margin[1:0]
  |     |                        |              |    |
+-+-----+------------------+     |              |    |
| pd_header                |     |              |    |
|  hvt PMOS header, rail   |     |              |    |
|  discharge, reset hold   |     |              |    |
+----+--------------+------+     |              |    |
     | vvdd         | rst_n      |              |    |
     |      +-------+------------+--------------+----+----+
     |      | sequencer (SystemVerilog, kit cells)         |--> load[3:0], ready
     |      +--+---------+----------+----------+----------+
     |         |mirror_en |precharge |row[3:0]  |park, strobe, latch_en,
     |         |          |          |          |ref_sel, ref_sel_low, ref_sel_high
     |   +-----+---------+-+         |          |
     +---+ mirror_bias     | vbp, vbc            |
         | low-voltage     +-------+            |
         | cascode mirror, |       |            |
         | precharge       |  +----+------------+---------------+
         +-----------------+  | sense_column x16                |
                              |  leg_source: fuse and ref legs, |
                              |   bitline park                  |
                              |  fuse_cell x4 --> fuse pins     |--> data[c]
                              |  ref_leg: three replica selects |
                              |   on res_high_po branches       |
                              |  sense_latch: StrongARM, NAND SR|
                              +---------------------------------+
```

## 1 Results

The figures below come from `signoff run` on the five configurations in the clean-clone CI run on commit 559f364 (2026-12-26). The clean-clone CI runs on commits ddb0cda and ceb0d10, which changed only the docs, printed the same figures to the last digit (.ci/run 27 min 48 s and 60 min 58 s). In all three runs sense_column, sense_latch, mirror_bias and pd_header ended SIGNOFF PASS and frafuse SIGNOFF OPEN, with one project row, model_settling_agreement_corners, unmet and listed in signoff/pending. Each figure is the worst over the conditions given. In the Netlist column, "extracted core" means that the bench simulated the drawn leaves that it holds (sense column, sense latch, mirror bias and header) extracted, with every other block and the kit cells as schematics (signoff's table calls such a run "on the schematic", because some of its cells are), "extracted" means the drawn block alone in its own configuration, and "schematic" means no drawn block takes part.

| Row | Limit | Figure | Netlist | Conditions |
|---|---|---|---|---|
| read_typical | 0 bits wrong | 0 | extracted core | tt, checkerboard and complement |
| read_corners | 0 bits wrong | 0 | extracted core | tt, ss, ff, sf, fs, both patterns |
| wake_time | at most 1000 ns | 265.5 ns (ss) | extracted core | every corner, both patterns |
| wake_time_stretch | at most 300 ns | 265.5 ns (ss) | extracted core | every corner, both patterns |
| read_energy | at most 1.1 nJ | 0.525 nJ | extracted core | tt |
| pd_current | at most 200 nA | 4.21 nA (frafuse), 2.38 nA (pd_header) | extracted core, and extracted | ff, 1.98 V, 85 C, clock running |
| sense_differential | at least 50 mV | 81.6 mV (ff), 84.5 mV (sense_column) | extracted core, and extracted | every corner |
| sense_settling | at most 15 ns | 2.45 ns | extracted core | ss at -20 C and 85 C |
| mirror_startup | at most 40 ns | 27.5 ns (ss) | extracted core, and extracted | every corner |
| latch_offset | sigma at most 8 mV | 4.99 mV (extracted), 4.98 mV (extracted core) | extracted, and extracted core | tt, 30 fixed-seed samples |
| model_settling_agreement | at most 15% | 4.79% (model 1.217 ns, transistors 1.278 ns) | model, its block runs extracted core | tt |
| sequencer_bench_failures | 0 checks | 0 | RTL, and RTL driving the model | Icarus, every margin code, with reads through the model at tt |
| sequencer_reset_unknowns | 0 outputs | 0 | RTL | Icarus |
| sequencer_route_violations | 0 violations | 0 | stock flow | routed at the slow and fast corners |
| sequencer_setup_slack | at least 0 ns | 3.23 ns | stock flow | slow and fast corners, 5% derate |
| sequencer_hold_slack | at least 0 ns | 0.175 ns | stock flow | slow and fast corners, 5% derate |

The project's own rows, from the design review, are listed below from the same run. All but one are met.

| Row | Limit | Figure | Netlist | Conditions |
|---|---|---|---|---|
| trip_normal, _crossings, _samples | 1.2 to 3.6 kohm | 2.12 to 2.62 (corners), 2.03 to 2.74 (crossings), 1.87 to 2.80 kohm (samples) | extracted core | every corner, ss and ff at -20 C and 85 C, 30 fixed-seed samples at ff and ss |
| trip_intact, _crossings, _samples | at least 0.6 kohm | 0.887 (ff), 0.863 (ff, -20 C), 0.743 kohm (ff sample) | extracted core | the same |
| intact_guard, _crossings, _samples | at most 0.6 | 0.421 (sf), 0.424 (ff, -20 C), 0.446 (ff sample) | extracted core | the same |
| trip_blown, _crossings, _samples | at most 4.7 kohm | 3.78 (ss), 3.97 (ss, 85 C), 4.00 kohm (ss sample) | extracted core | the same |
| blown_guard, _crossings, _samples | at least 1.3 | 1.44 (sf), 1.44 (ff, -20 C), 1.37 (ss sample) | extracted core | the same |
| margin_reads, _crossings, _samples | 0 reads wrong | 0 | extracted core | 300 ohm and 5 kohm in all three modes, the same conditions |
| margin_read_normal, _intact, _blown | 0 bits wrong | 0 | extracted core | tt, margin 00, 01 and 10, fuses of 300 ohm, 1.7, 2.9 and 5 kohm |
| model_trip_agreement | at most 15% | 1.50% (fs) | model, its block runs extracted core | every corner |
| leg_flatness | at most 1% | 0.266% (fs) | extracted core | every corner |
| ibias_pin | at least 0.25 V | 0.356 V (sf) | extracted core | every corner |
| sense_differential_crossings | at least 50 mV | 76.7 mV (ff, -20 C) | extracted core | ss and ff at -20 C and 85 C |
| precharge_overshoot | at most 10% | 6.17% (ff) | extracted core | every corner |
| precharge_landing | at most 10% | 3.62% (ff) | extracted core | every corner |
| latch_offset_ff | sigma at most 8 mV | 5.59 mV | extracted core | ff, 30 fixed-seed samples |
| column_mismatch_read | 0 data errors | 0 in 60 samples | extracted core | ff and ss, 30 fixed-seed samples each |
| wire_mismatch | at most 1 fF | 0.721 fF (bl 18.87, ref 18.15 fF) | extracted | every corner |
| header_drop | at most 30 mV | 25.5 mV | extracted core | ss |
| header_off_current | at most 180 nA | 2.38 nA | extracted core | ff |
| rail_up | at most 10 ns | 8.47 ns (ss) | extracted core | every corner |
| reset_hold | at least 50 ns | 56.7 ns (ff), at most 75.4 ns (ss) | extracted core | every corner |
| pd_pulse_reset | reset and full hold | met | extracted core | every corner |
| latch_decision | at most 2 ns | 1.49 ns (ss) | extracted core | every corner |
| pd_pulse_read, power_up_read | 0 bits wrong | 0 | extracted core | tt |
| ready_during_ramp, load_during_ramp | at most 0.5 V | 4.7 and 4.7 mV (ff) | extracted core | every corner, both patterns |
| data_during_ramp | at most 0.5 V | 0.322 V (ss) | extracted core | every corner, both patterns |
| mirror_startup_macro | at most 40 ns | 27.7 ns (ss) | extracted core | every corner, both patterns |
| unfavourable_states_read, unfavourable_states_ready | 0 bits, at most 1000 ns | 0, 265.9 ns (ss) | extracted core | ss and sf |
| worst_phase_ready_ss, worst_phase_ready_fs | at most 285 ns | 274.9 and 271.4 ns | extracted core | ss and fs, reset released 1.01 and 0.99 ns after a rising clock edge |
| worst_phase_read_ss, worst_phase_read_fs | 0 bits wrong | 0 | extracted core | the same runs |
| worst_phase_release_ss, worst_phase_release_fs | at most 1.5 ns | 1.01 and 0.99 ns | extracted core | the same runs |
| worst_phase_wait_ss, worst_phase_wait_fs | at least 18 ns | 20.1 and 19.8 ns | extracted core | the same runs, reset release to mirror enable |
| open_fuses_read, open_fuses_startup | 0 bits, at most 40 ns | 0, 37.9 ns (ff) | extracted core | ss and ff, every fuse 1 Mohm |
| model_settling_agreement_corners | at most 15% | 216% (sf), unmet | model, its block runs extracted core | every corner |
| model_differential | at least 50 mV | 91.8 mV | model, its block runs extracted core | tt |
| model_read | 0 bits wrong | 0 | model, its block runs extracted core | tt, checkerboard |
| sequencer_final_netlist, sequencer_final_unknowns | 0 checks, 0 outputs | 0, 0 | routed netlist on the kit's functional cell models | Icarus |

All four drawn blocks have zero DRC errors in KLayout's and Magic's decks and an LVS match, and their configurations end SIGNOFF PASS. The sense column takes 1376 um2, the latch 501 um2, the mirror bias 4396 um2 and the header 6486 um2. The header's vvdd strap measures 0.419 ohm from its drawn squares (3.35 squares of met2 at 0.125 ohm a square, from the kit's Magic technology file), 0.34 mV at the bench's 1.64 mA fed along the strap, as printed by `make layout`. Five planted faults are caught in the same run: delay_resistor_short (the header's delay resistor at a tenth of its length in sizes.spice, the layout rebuilt) by reset_hold (18.1 ns at ff), reference_pads_missing (the column's layout) by wire_mismatch (1.035 fF), mirror_diode_wide (the mirror's diode at twice its width in sizes.spice, the layout rebuilt, which halves the read current) by the model's model_differential (46.1 mV), and strobe_in_select_cycle and margin_decode_swapped (the decode of margin codes 01 and 10 swapped, which reads 300 ohm and 5 kohm fuses right in every mode) in the sequencer's RTL by sequencer_bench_failures (877 and 752 checks). In that run .ci/run took 27 min 0 s on 8 cores (1614 s for `make all`, `make test` and `make datasheet`). doc/datasheet.md and its plots were written by `make datasheet` from the folders of the run on ceb0d10. The worst-phase wake cases were placed again for the drawn header's longer hold (releases at 30.6 ns at ss and 34.0 ns at fs).

The figures that moved when the macro's benches took the drawn mirror and header are listed below, with the schematic mirror and header from the clean-clone CI run on commit ea3642d (.ci/run 24 min 24 s, the same verdicts) and the drawn ones from the run on 559f364.

| Figure | Schematic mirror and header | Drawn mirror and header |
|---|---|---|
| sense_differential, ff | 84.5 mV | 81.6 mV |
| sense_settling, ss | 1.18 ns (85 C) | 2.45 ns (-20 C) |
| mirror_startup, worst | 26.8 ns (sf) | 27.5 ns (ss) |
| precharge_overshoot, precharge_landing | 4.11% (ff), 3.03% (sf) | 6.17%, 3.62% (ff) |
| open_fuses_startup, ff | 38.5 ns | 37.9 ns |
| reset_hold | 54.6 (ff) to 69.2 ns (ss) | 56.7 (ff) to 75.4 ns (ss) |
| rail_up, ss | 6.73 ns | 8.47 ns |
| header_off_current, ff | 2.23 nA | 2.38 nA |
| read_energy, tt | 0.534 nJ | 0.525 nJ |
| worst_phase_ready_ss, worst_phase_ready_fs | 269.0, 268.3 ns | 274.9, 271.4 ns |
| model_differential, tt | 93.9 mV | 91.8 mV |
| model_settling_agreement_corners, worst | 15.2% (ss) | 216% (sf) |
| trip_normal_samples | 1.88 to 2.93 kohm | 1.87 to 2.80 kohm |
| trip_intact_samples, intact_guard_samples | 0.708 kohm, 0.472 | 0.743 kohm, 0.446 |
| trip_blown_samples, blown_guard_samples | 4.18 kohm, 1.39 | 4.00 kohm, 1.37 |

The drawn mirror's diode and copy are 12 um fingers and its legs' current is about 2% lower than the schematic's, and the drawn header's wiring on its slow reset-hold nodes lengthens the hold by up to 6 ns at ss. The trips at the corners and crossings came out the same to four digits in both runs.

Release to ready is the reset hold, a wait for the next rising clock edge, and nine cycles from mirror enable to ready, which rises with the fall of load[3]. The stretch row is met at the bench's clock phase at every corner (245.3 to 265.5 ns), and at the worst phase, with the reset released just after a rising edge that the one synchroniser flop misses, ready comes 274.9 ns after release at ss and 271.4 ns at fs. The wake decks are integrated by Gear since a host shadow latch flipped under the trapezoidal rule (see the design-failure note on it), which moved release to ready by hundredths of a nanosecond.

The margin-read mode reads every fuse against a branch of about 1.0 kohm (intact margin, margin 01) or about 3.45 kohm (blown margin, margin 10) in place of the normal 2.39 kohm one. The trip bench finds the fuse resistance at which one column's read changes in each mode by a bisection of a bench-side fuse between strobes, to 0.08%. Its trips at each corner in the run on 559f364 are listed below (kohm). At tt they lie within 0.3% of the branch resistances. At the trip the column flips at a bitline-to-reference difference of about -0.1 mV, because both inputs then sit behind the same resistance, so the 12 mV mean offset that the latch offset bench measures behind a 600 ohm and a 2.4 kohm source does not move them. Over the 60 fixed-seed samples the trips spread by about 0.4 kohm, from the latch's offset and the legs' mismatch.

| Corner | Normal | Intact margin | Blown margin | Intact over normal | Blown over normal |
|---|---|---|---|---|---|
| tt | 2.380 | 0.997 | 3.441 | 0.419 | 1.446 |
| ss | 2.620 | 1.101 | 3.784 | 0.420 | 1.444 |
| ff | 2.121 | 0.887 | 3.078 | 0.418 | 1.451 |
| sf | 2.343 | 0.986 | 3.382 | 0.421 | 1.443 |
| fs | 2.449 | 1.016 | 3.543 | 0.415 | 1.447 |
| ss, 85 C | 2.742 | 1.135 | 3.970 | 0.414 | 1.448 |
| ff, -20 C | 2.034 | 0.863 | 2.936 | 0.424 | 1.443 |

The model's trips agree with these within 1.5% at every corner. Its settling agreement, locked at tt and held by a project row at every corner, is 4.8% at tt, 1.9% at ss, 2.5% at ff and 6.3% at fs, and 216% at sf, where the transistors' row 0 settles inside the 5 mV band from the start (0.62 ns) while the model's row 0 sits on the plateau just outside it (1.98 ns). With the schematic mirror (run on ea3642d) the same edge fell at ss instead (15.2%). The row stands in signoff/pending after three recorded attempts (see the design-failure note on the model's settling at ss).

The schematic and the extracted core differ as below. The schematic figures come from `signoff sim signoff/frafuse.toml column latch_timing --corner tt,ss,ff,sf,fs --schematic` and from `signoff sim signoff/sense_latch.toml latch_offset --corner C --samples 30`, with and without `--schematic`, on commit 207e851; the extracted ones from the clean-clone CI run on commit 0e77e5b, except the latch's at ff and ss, which come from those latch runs.

| Figure | Schematic | Extracted |
|---|---|---|
| sense_differential, tt and ff | 91.1 and 80.4 mV | 93.5 and 83.6 mV |
| sense_settling, ss at -20 C and 85 C | 1.40 and 0.58 ns | 1.31 and 1.18 ns |
| mirror_startup, sf | 26.8 ns | 26.8 ns |
| latch_offset sigma, tt, ff, ss | 5.16, 5.61, 4.83 mV | 4.99, 5.55, 4.38 mV |
| latch mean offset, tt, ff, ss | 12.8, 19.7, 3.7 mV | 11.9, 18.6, 3.1 mV |
| latch_decision, ss | 1.15 ns | 1.49 ns |

The read current rises 2.7% in the drawn legs, whose fingers lie in another model bin than the schematic's single device (see the design-failure note on narrow leg fingers), and the drawn latch decides about 30% more slowly because of its wiring. The wake benches were not run on the schematic netlists for this table. Every part of the specification is built. signoff/pending holds the listed test miss of the centering tests, the whole-macro configuration whose locked limits are copied but not built yet (frafuse_macro), with the figure that the drawn core gives for its row, and the model's settling agreement at ss with its best figure after three recorded attempts.

## 2 Ports

The macro's pins are listed below. Every output comes from the gated domain and is low whenever it carries nothing. From pd's rise until the reset hold ends after pd falls, ready and load[3:0] are clamped to vss by NMOS switches that the always-on reset drives, so they stay low while vvdd ramps. data[15:0] are held low by each column's latch while latch_en is low, that is outside the read and through the rail ramp; during the read data[c] holds the result of the last row strobed, and it is valid for the host while that row's load is high. The highest levels of ready, each load and data between release and the reset's end are printed by the wake bench and held below 0.5 V, under the host's low input threshold of 0.35 vdd at 1.62 V.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| pd | input | power-down, high turns the macro off. It must be held high until vdd has reached 1.62 V, and the first read starts from its release |
| clk | input | 50 MHz, 200 ps edges, may run in power-down |
| margin[1:0] | input | read mode. 00 and 11 read normally, 01 is the margin read of intact fuses and 10 the margin read of blown fuses. It is sampled at the rising clock edge that starts the read and must be stable from pd's fall until ready. A change during a read takes effect at the next wake-up |
| ibias | input | 50 uA drawn out of the pin by the host's sink, which is off in power-down. The sink must be settled within 50 ns after pd falls. The pin sits at 0.25 V or more |
| fuse[63:0] | analog | fuse of row r, column c at index 16r+c, between the pin and vss (300 ohm intact, 5 kohm or more blown, open included). A fuse over about 20 kohm takes its leg out of saturation, and the macro still reads it and starts within 40 ns |
| data[15:0] | output | column results of the row being loaded, 1 for a blown fuse and 0 for an intact one (in a margin read, 1 for a fuse above that mode's trip resistance) |
| load[3:0] | output | one-hot load strobe of row r for the host's transparent shadow latches, high for the second half of the row's strobe cycle (10 ns) |
| ready | output | high once all four rows are loaded, rising as load[3] falls, low in power-down |

## 3 Use

A wake-up read of the whole macro as transistors, at the typical corner with the checkerboard pattern:

    make wake CORNER=tt PATTERN=0

The tests and the sign-off:

    make test

`make column CORNER=ss` runs the single-column bench, `signoff sim signoff/frafuse.toml trip --corner ss` finds the column's three trip resistances, and `make center` re-centres the sizes (tens of minutes, outside CI). `make model CORNER=tt` runs the block simulations that give the real-number model of the read path (model/read_path.sv) its parameters, reads a pattern through the sequencer and the model in Icarus, and compares the model's sense settling with the transistor column's. `make flow` takes the sequencer through the stock OpenROAD flow (flow/stock_flow.sh) in build/flow in about a minute and prints the route violations and the worst setup and hold slack over the slow and fast corners with a 5% derate. `make datasheet`, after `make test`, writes doc/datasheet.md and its plots from the sign-off runs in build/signoff (frafuse/datasheet.py). CORNER is one of tt, ss, ff, sf and fs. `make layout` draws the sense latch, the sense column, the mirror bias and the header into build/layout/ (GDS, never committed) and prints the header's vvdd strap resistance, `make pictures` renders them into doc/sense_latch.png, doc/sense_column.png, doc/mirror_bias.png and doc/pd_header.png, which are committed and made by layout/picture.py, and `make crossings` runs the header, column_dc and column benches at the crossings of the ranges (outside CI, recorded in the note on corner crossings in doc/).

## 4 Tools

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice, Yosys with read_slang, Icarus Verilog, Magic and netgen (which signoff runs for DRC, extraction and LVS), OpenROAD with the stock OpenROAD flow scripts in `$FLOW_HOME`, Python 3.11 with numpy, matplotlib and pytest, a Python with KLayout's klayout module named by `$PYTHON_EXE`, and the SKY130 kit under `$PDK_ROOT`. Each of the five configurations in signoff/ (frafuse, and sense_column, sense_latch, mirror_bias and pd_header for the drawn blocks) prints a verdict on the last line of `signoff run`, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## 5 Repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a file, and sizes.spice with its record from make center |
| rtl/ | the wake-up sequencer |
| model/ | the real-number model of the read path and its read testbench |
| layout/ | the klayout.db script that draws the sense latch, the sense column, the mirror bias and the power-down header, and the picture writer |
| flow/ | the synthesis script, and the stock OpenROAD flow's script, configuration and constraints |
| bench/ | ngspice decks, the model's block decks, the sequencer testbench and flow bench, and the generator of the wake decks |
| frafuse/ | make center, the polytope search, the sequencer netlist writer, the crossings runner, the wire-capacitance reader of the extracted column, the model bench and its block simulations, waveform measurements, the trip bench's measurement, the flow report reader and the datasheet writer |
| tests/ | pytest, with cases/ and faults/ |
| signoff/ | the configurations of the macro and of the four drawn blocks, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review, the corner crossings, the notes on design failures, and the layout pictures |

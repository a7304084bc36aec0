# frafuse

frafuse is a 64-bit eFuse read macro in SKY130 for an image-sensor chip. At every wake-up it reads four rows of sixteen fuses into the host's shadow latches (column-gain and black-level trim), raises ready, and is then powered down completely until the next frame. It runs from 1.62 to 1.98 V over -20 to 85 C. Each column compares its fuse leg against a res_high_po reference leg carrying the same mirrored read current, and a PMOS-input StrongARM latch resolves the two sense nodes, which stay below 0.4 V. The read current, the reference resistance, the row-select width and the latch input-pair width are centred by feasible-region approximation with convex polytopes (`make center`).

```
 vdd   pd                      ibias          clk
  |     |                        |              |
+-+-----+------------------+     |              |
| pd_header                |     |              |
|  hvt PMOS header, rail   |     |              |
|  discharge, reset hold   |     |              |
+----+--------------+------+     |              |
     | vvdd         | rst_n      |              |
     |      +-------+------------+--------------+---------+
     |      | sequencer (SystemVerilog, kit cells)         |--> load[3:0], ready
     |      +--+---------+----------+----------+----------+
     |         |mirror_en |precharge |row[3:0]  |park, ref_sel, strobe
     |   +-----+---------+-+         |          |
     +---+ mirror_bias     | vbp, vbc            |
         | low-voltage     +-------+            |
         | cascode mirror, |       |            |
         | precharge       |  +----+------------+---------------+
         +-----------------+  | sense_column x16                |
                              |  leg_source: fuse and ref legs, |
                              |   bitline park                  |
                              |  fuse_cell x4 --> fuse pins     |--> data[c]
                              |  ref_leg: replica, res_high_po  |
                              |  sense_latch: StrongARM, NAND SR|
                              +---------------------------------+
```

## 1 Results

The figures below come from `signoff run signoff/frafuse.toml` in the clean-clone CI run on commit 848751c (2026-12-25), which printed the same figures as the runs on 4aff20e and c21bc6b. Every figure is from the schematic netlists with the sizes of netlist/sizes.spice, and none yet from an extracted layout. Each is the worst over the conditions given.

| Row | Limit | Figure | Conditions |
|---|---|---|---|
| read_typical | 0 bits wrong | 0 | tt, checkerboard and complement |
| read_corners | 0 bits wrong | 0 | tt, ss, ff, sf, fs, both patterns |
| wake_time | at most 1000 ns | 325.5 ns (ss) | every corner, both patterns |
| wake_time_stretch | at most 300 ns | 325.5 ns (ss), missed | stretch row, gates nothing |
| read_energy | at most 1.1 nJ | 0.560 nJ | tt |
| pd_current | at most 200 nA | 2.07 nA | ff, 1.98 V, 85 C, clock running |
| sense_differential | at least 50 mV | 80.4 mV (ff) | every corner |
| sense_settling | at most 15 ns | 2.29 ns | ss at -20 C and 85 C |
| mirror_startup | at most 40 ns | 33.2 ns (ff) | every corner |
| latch_offset | sigma at most 8 mV | 6.26 mV | tt, 30 fixed-seed samples |
| model_settling_agreement | at most 15% | not built yet | tt |
| sequencer_bench_failures | 0 checks | 0 | Icarus, RTL |
| sequencer_reset_unknowns | 0 outputs | 0 | Icarus, RTL |
| sequencer_route_violations, sequencer_setup_slack, sequencer_hold_slack | 0, at least 0 ns | not built yet | stock flow |

The rows of the design review that the project adds are met in the same run. They cover the leg current's flatness (0.27% at most), the bias pin (0.354 V at sf), the differential at the resistor crossings (75.8 mV at ff and -20 C), the header's drop (25.9 mV at sf) and off current (2.18 nA at ff), the rail and reset timing, the latch's decision (1.09 ns at ss), and a read after a 5 ns pd pulse and after a supply ramp (0 bits wrong at tt). The parts not built yet are listed in signoff/pending.

## 2 Ports

The macro's pins are listed below. Every output comes from the gated domain, is forced low by the reset as soon as pd rises, and then sits at 0 V.

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| pd | input | power-down, high turns the macro off. It must be held high until vdd has reached 1.62 V, and the first read starts from its release |
| clk | input | 50 MHz, 200 ps edges, may run in power-down |
| ibias | input | 50 uA drawn out of the pin by the host's sink, which is off in power-down. The sink must be settled within 50 ns after pd falls. The pin sits at 0.25 V or more |
| fuse[63:0] | analog | fuse of row r, column c at index 16r+c, between the pin and vss (300 ohm intact, 5 kohm or more blown) |
| data[15:0] | output | column results of the row being loaded |
| load[3:0] | output | one-hot load strobe of row r for the host's transparent shadow latches |
| ready | output | high once all four rows are loaded, low in power-down |

## 3 Use

A wake-up read of the whole macro as transistors, at the typical corner with the checkerboard pattern:

    make wake CORNER=tt PATTERN=0

The tests and the sign-off:

    make test

`make column CORNER=ss` runs the single-column bench, and `make center` re-centres the sizes (tens of minutes, outside CI). CORNER is one of tt, ss, ff, sf and fs.

## 4 Tools

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice, Yosys with read_slang, Icarus Verilog, Python 3.11 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/frafuse.toml` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## 5 Repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a file, and sizes.spice with its record from make center |
| rtl/ | the wake-up sequencer |
| flow/ | the synthesis script |
| bench/ | ngspice decks, the sequencer testbench, and the generator of the wake decks |
| frafuse/ | make center, the polytope search, the sequencer netlist writer |
| tests/ | pytest, with cases/ and faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review and the notes on design failures |

#!/usr/bin/env python3
# ==============================================================================
# wake_deck.py: types out the whole-macro wake-up decks
# ==============================================================================
"""Writes bench/wake*.sp. The decks are regular (64 fuses, 64 host latches, 64 checks), so they are typed out here."""

import argparse
from pathlib import Path

ROWS, COLUMNS = 4, 16
PD_RUN_NS = 130.0
PD_WINDOW_NS = (45.0, 125.0)
READ_NS = 1050.0

# nodes of the read case's waveform file, the macro's pins and inner nodes
WAVEFORM_PINS = ["pd", "load0", "load1", "load2", "load3", "ready"]
WAVEFORM_NODES = ["pd", "vvdd", "rst_n", "mirror_en", "precharge", "row0", "row1", "row2", "row3", "strobe",
                  "load0", "load1", "load2", "load3", "ready"]

# Each case: title, supply ramp (ns, 0 for none), power-down release, and an
# optional pd pulse (start after release, width) that must restart the read.
# The operating point is the power-down state, so release can come early.
CASES = {
    "read":     ("frafuse wake-up read, whole macro as transistors", 0, 20.0, None),
    "pd_pulse": ("frafuse wake-up read restarted by a 5 ns pd pulse during load1", 0, 20.0, (158.0, 5.0)),
    "power_up": ("frafuse first read after the supply ramps with pd high", 1000.0, 1300.0, None),
    "states":   ("frafuse read from sequencer flops held in unfavourable states at release", 0, 0.0, None),
    "phase":    ("frafuse wake-up read, reset released just after a rising clock edge", 0, 20.0, None),
    "open":     ("frafuse wake-up read with every fuse open", 0, 20.0, None),
    "margin":   ("frafuse wake-up read in the mode set by margin, fuses between the trips", 0, 20.0, None),
}

# Fuses of the margin case: name, resistance and the codes of margin[1:0] in
# which it reads blown. Bit 16r+c holds entry (r+c) mod 4, so every row and
# every column holds each value.
MARGIN_FUSES = [
    ("300",          "300",                 ()),
    ("between_low",  "{fuse_between_low}",  (1,)),
    ("between_high", "{fuse_between_high}", (0, 1, 3)),
    ("5k",           "5k",                  (0, 1, 2, 3)),
]

# resistance of an open fuse
OPEN_FUSE = "1meg"

# Flop outputs of the sequencer at the start of the states case: the step
# counter in its halt state with ready, every row, the strobe and every load
# set, and the synchroniser already active. Without the reset hold this
# raises ready with no read.
UNFAVOURABLE = {
    "armed": 1, "step_0": 1, "step_1": 0, "step_2": 0, "step_3": 1, "started": 0, "started_park": 0,
    "ready": 1, "deselected": 0, "row0": 1, "row1": 1, "row2": 1, "row3": 1, "strobe_rise": 1,
    "strobe_fall": 0, "load_open_0": 1, "load_open_1": 1, "load_open_2": 1, "load_open_3": 1,
    "load_shut_0": 0, "load_shut_1": 0, "load_shut_2": 0, "load_shut_3": 0,
}

# Storage nodes of the kit's dfrtp and dfrtn flops, as levels for q = 1
FLOP_NODES = {"a_543_47#": 0, "a_761_289#": 1, "a_1108_47#": 1, "a_1283_21#": 0}


def fuse_parity(bit):
    row, column = divmod(bit, COLUMNS)
    return (row + column) % 2


def margin_fuse(bit):
    row, column = divmod(bit, COLUMNS)
    return (row + column) % len(MARGIN_FUSES)


def margin_blown(bit):
    """Control-section expression, 1 where the margin case's fuse reads blown in the measured mode."""
    modes = MARGIN_FUSES[margin_fuse(bit)][2]
    if not modes:
        return "0"
    if len(modes) == 4:
        return "1"
    terms = [f"(mode eq {mode})" for mode in modes]
    return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"


def pd_source(pulse):
    points = ["0 {vdd}", "{release_time} {vdd}", "{release_time + 0.2n} 0"]
    if pulse:
        start, width = pulse
        points += [f"{{release_time + {start:g}n}} 0", f"{{release_time + {start + 0.2:g}n}} {{vdd}}",
                   f"{{release_time + {start + width:g}n}} {{vdd}}", f"{{release_time + {start + width + 0.2:g}n}} 0"]
    return "Vpd_source pd_source 0 PWL(" + " ".join(points) + ")"


def running_maximum(name, nodes):
    lines = []
    for node in nodes:
        lines += [f"let level = vecmax(v({node}) * ramp_window)", f"if level gt {name}", f"  let {name} = level", "end"]
    return lines


def flop_states(sequencer):
    """.ic lines that hold every flop of the synthesised sequencer in its unfavourable state."""
    levels = []
    for line in Path(sequencer).read_text().split("\n"):
        words = line.split()
        if not words or not words[-1].startswith(("sky130_fd_sc_hd__dfrtp", "sky130_fd_sc_hd__dfrtn")):
            continue
        instance, output = words[0].lower(), words[-2]
        if output not in UNFAVOURABLE:
            raise ValueError(f"flop {instance} drives {output}, which has no unfavourable state")
        state = UNFAVOURABLE[output]
        levels += [f"v(xmacro.xsequencer.{instance}.{node})={{{'vdd' if level == state else '0'}}}"
                   for node, level in FLOP_NODES.items()]
    if len(levels) != 4 * len(UNFAVOURABLE):
        raise ValueError(f"{sequencer} holds {len(levels) // 4} of the {len(UNFAVOURABLE)} flops")
    return [".ic " + " ".join(levels[index:index + 4]) for index in range(0, len(levels), 4)]


def waveform_probe(node):
    return f"v({node})" if node in WAVEFORM_PINS else f"v(xmacro.{node})"


def waveforms():
    """Lines that write the read's control signals on a 0.5 ns grid into the run folder."""
    vectors = [f"let {node} = interpolate({{$waveform_plot}}.{waveform_probe(node)})" for node in WAVEFORM_NODES]
    return [
        "",
        "* Waveforms for the datasheet, thinned onto a grid in a plot of their own,",
        "* after which the read's plot and wrdata's defaults are restored.",
        "set waveform_plot = $curplot",
        "let waveform_end = time[length(time) - 1]",
        "compose waveform_time start=0 stop=$&waveform_end step=0.5n",
        "setplot new",
        "let time = {$waveform_plot}.waveform_time",
        "setscale time",
        *vectors,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata wake_waveforms.txt {' '.join(WAVEFORM_NODES)}",
        "unset wr_singlescale",
        "unset wr_vecnames",
        "setplot $waveform_plot",
    ]


def margin_checks():
    """Control lines of the margin case: shadow latches against the mode's word, and the sense differentials."""
    bits = range(ROWS * COLUMNS)
    lines = [
        "* shadow latches against the word of the mode, 1 for blown",
        "let mode = floor(margin_used + 0.5)",
        'echo "margin_mode = $&mode"',
        "let bit_errors = 0",
    ]
    for bit in bits:
        lines += [
            f"meas tran shadow_q{bit} find v(shadow{bit}) at=$&t_check",
            f"let read{bit} = shadow_q{bit} gt half",
            f"let expected{bit} = {margin_blown(bit)}",
            f"let bit_errors = bit_errors + abs(read{bit} - expected{bit})",
        ]
    lines.append('echo "bit_errors = $&bit_errors"')
    for row in range(ROWS):
        for word in ("expected", "read"):
            digits = "".join(f"$&{word}{COLUMNS * row + column}" for column in reversed(range(COLUMNS)))
            lines.append(f'echo "row {row} {word:<8} {digits}"')
    lines += [
        "",
        "* Sense differential bl - ref at each row's strobe, turned to the sign of",
        "* the expected decision. The smallest over the sixteen fuses of each value",
        "* is how near that value came to reading wrong, before the latch's offset.",
    ]
    for row in range(ROWS):
        lines.append(f"meas tran t_strobe{row} when v(xmacro.strobe)=$&half rise={row + 1}")
    for column in range(COLUMNS):
        lines.append(f"let sense{column} = v(xmacro.xcolumn{column}.bl) - v(xmacro.xcolumn{column}.ref)")
    for name, _, _ in MARGIN_FUSES:
        lines.append(f"let sense_{name}_mv = 1e6")
    for bit in bits:
        row, column = divmod(bit, COLUMNS)
        name = MARGIN_FUSES[margin_fuse(bit)][0]
        lines += [
            f"meas tran sense_at{bit} find sense{column} at=$&t_strobe{row}",
            f"let toward = 1000 * sense_at{bit} * (2 * expected{bit} - 1)",
            f"if toward lt sense_{name}_mv",
            f"  let sense_{name}_mv = toward",
            "end",
        ]
    lines += [f'echo "sense_{name}_mv = $&sense_{name}_mv"' for name, _, _ in MARGIN_FUSES]
    return lines


def deck(case="read", sequencer=None):
    title, ramp, release, pulse = CASES[case]
    last_release = release + pulse[0] + pulse[1] if pulse else release
    stop = last_release + READ_NS
    bits = range(ROWS * COLUMNS)
    fuse_pins = " ".join(f"fuse{bit}" for bit in bits)
    data_pins = " ".join(f"data{column}" for column in range(COLUMNS))
    load_pins = " ".join(f"load{row}" for row in range(ROWS))
    lines = [
        title,
        f"* Generated by bench/wake_deck.py ({case}); edit the generator, not this file.",
        "",
        ".include ../netlist/sizes.spice",
        ".include ../build/sequencer/sequencer.spice",
        ".include ../netlist/sense_column.spice",
        ".include ../netlist/frafuse.spice",
        "",
        *([
            "* pattern 0 blows every fuse whose row plus column is even, pattern 1 the others",
            ".param pattern = 0",
        ] if case != "margin" else [
            "* Fuses midway between the trips of the trip bench at tt (0.997, 2.380 and",
            "* 3.441 kohm), about 30 and 23 mV from each trip at 44 uA",
            ".param fuse_between_low  = 1.7k",
            ".param fuse_between_high = 2.9k",
        ]),
        "* read mode, margin1 margin0 as a code from 0 to 3, steady over the run",
        ".param margin = 0",
        f".param release_time = {release:g}n",
        ".csparam half_supply = {vdd/2}",
        "",
        "* Gear integration. The kit's cell netlists carry no parasitics, and with the",
        "* trapezoidal rule a host shadow latch holding with its gate low flipped at a",
        "* later strobe (at sf), so the run is integrated by Gear.",
        ".option method=gear",
        "",
        "* " + "=" * 78,
        "* Supplies and host drivers",
        "* " + "=" * 78,
        "",
        *(["Vdd_macro vdd   0 {vdd}", "Vdd_host  vhost 0 {vdd}"] if not ramp else [
            "* host and macro supplies ramp together while the host holds pd high",
            f"Vdd_macro vdd   0 PWL(0 0 {ramp:g}n {{vdd}})",
            f"Vdd_host  vhost 0 PWL(0 0 {ramp:g}n {{vdd}})"]),
        "Vpattern  pattern_level 0 {pattern}" if case != "margin" else "Vmargin   margin_level  0 {margin}",
        "",
        pd_source(pulse) if case != "states" else "Vpd_source pd_source 0 0",
        "Xpd_driver pd_source 0 0 vhost vhost pd sky130_fd_sc_hd__buf_4",
        "Vclk_source clk_source 0 PULSE(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)",
        "Xclk_driver clk_source 0 0 vhost vhost clk sky130_fd_sc_hd__buf_4",
        "Vmargin0_source margin0_source 0 {margin == 1 || margin == 3 ? vdd : 0}",
        "Vmargin1_source margin1_source 0 {margin >= 2 ? vdd : 0}",
        "Xmargin0_driver margin0_source 0 0 vhost vhost margin0 sky130_fd_sc_hd__buf_4",
        "Xmargin1_driver margin1_source 0 0 vhost vhost margin1 sky130_fd_sc_hd__buf_4",
        "",
        "* host bias sink, off in power-down, settled 50 ns after release",
        "Ibias_reference vhost sink_gate PWL(0 0 {release_time + 10n} 0 {release_time + 50n} 50u)",
        "XMsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XMsink       ibias     sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* " + "=" * 78,
        "* Macro, fuse models and host shadow latches",
        "* " + "=" * 78,
        "",
        f"Xmacro vdd 0 pd clk margin0 margin1 ibias {fuse_pins} {data_pins} {load_pins} ready frafuse",
        "Xready_receiver ready 0 0 vhost vhost ready_host sky130_fd_sc_hd__buf_1",
        "",
    ]
    for bit in bits:
        if case == "open":
            resistance = OPEN_FUSE
        elif case == "margin":
            resistance = MARGIN_FUSES[margin_fuse(bit)][1]
        else:
            resistance = f"{{pattern == {fuse_parity(bit)} ? 5k : 300}}"
        lines.append(f"Rfuse{bit} fuse{bit} 0 {resistance}")
    lines.append("")
    for bit in bits:
        row, column = divmod(bit, COLUMNS)
        lines.append(f"Xshadow{bit} data{column} load{row} 0 0 vhost vhost shadow{bit} sky130_fd_sc_hd__dlxtp_1")
    if case == "states":
        lines += [
            "",
            "* The operating point is taken with the rail up, the reset hold just begun",
            "* (rst_n low, release delay empty) and every flop in its unfavourable state.",
            ".ic v(xmacro.rst_n)=0 v(xmacro.xheader.delay)=0",
            *flop_states(sequencer),
        ]

    outputs = ["ready"] + [f"load{row}" for row in range(ROWS)] + [f"data{column}" for column in range(COLUMNS)]
    level = "v(margin_level)" if case == "margin" else "v(pattern_level)"
    probes = ["v(vdd)", "v(pd)", level, "i(vdd_macro)", "v(xmacro.rst_n)", "v(xmacro.mirror_en)",
              "v(xmacro.strobe)", "v(xmacro.xcolumn0.ref)"]
    probes += [f"v({name})" for name in outputs] + [f"v(shadow{bit})" for bit in bits]
    if case == "margin":
        sense = [f"v(xmacro.xcolumn{column}.{node})" for column in range(COLUMNS) for node in ("bl", "ref")]
        probes += [probe for probe in sense if probe not in probes]
    if case == "read":
        probes += [probe for probe in map(waveform_probe, WAVEFORM_NODES) if probe not in probes]
    if case == "phase":
        probes.append("v(clk)")
    saved = " ".join(probes)
    lines += [
        "",
        "* " + "=" * 78,
        "* Run and figures",
        "* " + "=" * 78,
        "",
        ".control",
        f"save {saved}",
        "",
        "* Read, stopped 5 ns after ready rises. The watch on ready starts 50 ns",
        f"* after the last release, and a wake that never raises ready runs to {stop:g} ns",
        "* and prints its failure below.",
        "let threshold = half_supply",
        'set threshold = "$&threshold"',
        f"stop when time > {last_release + 50:g}n",
        f"tran 0.05n {stop:g}n 0 0.5n",
        "delete all",
        f"if time[length(time) - 1] lt {stop - 1:g}n",
        "  stop when v(ready) > $threshold",
        "  resume",
        "  delete all",
        "end",
        f"if time[length(time) - 1] lt {stop - 1:g}n",
        "  let t_end = time[length(time) - 1] + 5n",
        '  set t_end = "$&t_end"',
        "  stop when time > $t_end",
        "  resume",
        "  delete all",
        "end",
        "let half = v(vdd)[length(v(vdd)) - 1] / 2",
        "let t_check = time[length(time) - 1] - 0.5n",
        "meas tran pattern_used find v(pattern_level) at=1n" if case != "margin" else
        "meas tran margin_used find v(margin_level) at=1n",
        "",
        "* ready counts only once load3 has risen, and with load3 low at the end",
        "meas tran t_release when v(pd)=$&half fall=last" if case != "states" else "let t_release = 0",
        "meas tran t_load3_rise when v(load3)=$&half rise=last",
        "meas tran t_ready when v(ready)=$&half rise=last",
        "meas tran ready_end find v(ready) at=$&t_check",
        "meas tran load3_end find v(load3) at=$&t_check",
        "if (t_ready gt t_load3_rise) and (ready_end gt half) and (load3_end lt half)",
        "  let release_to_ready_ns = (t_ready - t_release) * 1e9",
        '  echo "release_to_ready_ns = $&release_to_ready_ns"',
        "else",
        '  echo "release_to_ready_ns = failed"',
        "end",
        "",
        "* energy drawn from vdd, release to ready",
        "meas tran supply_charge integ i(vdd_macro) from=$&t_release to=$&t_ready",
        "let read_energy_nj = -supply_charge * 2 * half * 1e9",
        'echo "read_energy_nj = $&read_energy_nj"',
        "",
        "* outputs while the rail ramps, release to reset release",
        "meas tran t_reset_release when v(xmacro.rst_n)=$&half rise=last",
        "let ramp_window = (time ge t_release) * (time le t_reset_release)",
        "let ready_ramp_max_v = vecmax(v(ready) * ramp_window)",
        "let load_ramp_max_v = 0",
        "let data_ramp_max_v = 0",
        *running_maximum("load_ramp_max_v", [f"load{row}" for row in range(ROWS)]),
        *running_maximum("data_ramp_max_v", [f"data{column}" for column in range(COLUMNS)]),
        'echo "ready_ramp_max_v = $&ready_ramp_max_v"',
        'echo "load_ramp_max_v = $&load_ramp_max_v"',
        'echo "data_ramp_max_v = $&data_ramp_max_v"',
        "",
    ]
    if case == "phase":
        lines += [
        "* Reset release after the last rising clock edge at the macro's pin, and",
        "* the wait to mirror enable, near a whole period when the edge was missed",
        "meas tran t_clock_first when v(clk)=$&half rise=1",
        "let since_clock = t_reset_release - t_clock_first",
        "let release_phase_ns = 1e9 * (since_clock - 20n * floor(since_clock / 20n))",
        'echo "release_phase_ns = $&release_phase_ns"',
        "meas tran t_enable when v(xmacro.mirror_en)=$&half rise=last",
        "let release_wait_ns = 1e9 * (t_enable - t_reset_release)",
        'echo "release_wait_ns = $&release_wait_ns"',
        "",
        ]
    if case in ("read", "open"):
        lines += [
        "* Leg start-up on the reference node of column 0, whose level is the leg",
        "* current times the reference leg's resistance. Clock edges and strobes",
        "* kick the node for a few ns, so the search runs up to the first strobe",
        "* and leaves out 3 ns after each clock edge.",
        "meas tran t_enable when v(xmacro.mirror_en)=$&half rise=last",
        "meas tran t_disable when v(xmacro.mirror_en)=$&half fall=last",
        "meas tran t_first_strobe when v(xmacro.strobe)=$&half rise=1",
        "let t_final = t_disable - 1n",
        "meas tran reference_final find v(xmacro.xcolumn0.ref) at=$&t_final",
        "let clock_phase = time - 5n - 10n * floor((time - 5n) / 10n)",
        "let quiet = (time ge t_enable) * (time le t_first_strobe - 0.2n) * (clock_phase gt 3n)",
        "let reference_outside = abs(v(xmacro.xcolumn0.ref) / reference_final - 1) gt 0.02",
        "let mirror_start_ns = 1e9 * (vecmax(reference_outside * quiet * time) - t_enable)",
        'echo "mirror_start_ns = $&mirror_start_ns"',
        "",
        ]
    if case == "margin":
        lines += margin_checks()
    else:
        lines += [
            "* shadow latches against the pattern",
            "let bit_errors = 0",
        ]
        for bit in bits:
            lines.append(f"meas tran shadow_q{bit} find v(shadow{bit}) at=$&t_check")
            blown = "1" if case == "open" else f"(pattern_used eq {fuse_parity(bit)})"
            lines.append(f"let bit_errors = bit_errors + abs((shadow_q{bit} gt half) - {blown})")
        lines.append('echo "bit_errors = $&bit_errors"')
    if case == "read":
        lines += waveforms()
        lines += [
            "",
            "* Power-down current, in a run of its own with pd held high. With the",
            "* default tolerances the clock's coupling currents integrate to tens of nA",
            "* of false supply current, of either sign, against about 2 nA of leakage,",
            "* so this run tightens them. The window is four whole clock periods.",
            "alterparam release_time = 1u",
            "reset",
            "option abstol=1e-14 chgtol=1e-17",
            f"tran 0.05n {PD_RUN_NS:g}n 0 0.5n",
            f"meas tran supply_pd avg i(vdd_macro) from={PD_WINDOW_NS[0]:g}n to={PD_WINDOW_NS[1]:g}n",
            "let pd_current_na = -supply_pd * 1e9",
            'echo "pd_current_na = $&pd_current_na"',
        ]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=CASES)
    parser.add_argument("target", type=Path)
    parser.add_argument("--sequencer", type=Path, default=Path("build/sequencer/sequencer.spice"),
                        help="synthesised sequencer, whose flops the states case holds")
    args = parser.parse_args()
    args.target.write_text(deck(args.case, args.sequencer))

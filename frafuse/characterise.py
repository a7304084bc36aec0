# ==============================================================================
# characterise.py: block simulations for the read-path model
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from frafuse.measure import (MeasureError, crossing, crossings, fall_time, read_waveform,
                             rise_time, start_time_constant, value_at)
from frafuse.spice import ERROR, VALUE, SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
LATCH_SWEEP = ROOT / "bench" / "latch_sweep.spice"

# probe frequency of the node admittances
FREQUENCY = 100e6

# the blown fuse on row 1 of the nodes deck
BLOWN_FUSE = 5e3

# Release of the precharge. The recovery is fitted over RECOVERY_WINDOW after
# the release, where the read's first row settles, rather than to the row's end,
# because the first nanoseconds of the recovery are slower than its tail. At ff
# the current rings through its final level there and the fit ends on the
# slowest of SETTLE_TIMES with a small amplitude.
RECOVERY_WINDOW = (2e-9, 8e-9)
FIT_GRID        = 5e-12
SETTLE_TIMES    = np.arange(0.2e-9, 40e-9, 10e-12)
KICK_TIMES      = np.arange(5e-12, 1e-9, 5e-12)

# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def signoff_files():
    """The corner's header and the cells' netlist that signoff hands a command."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"no file {path}")
    return header, netlist


def run_deck(name, body, folder, header, netlist):
    """Run one deck in folder and return the figures that it echoes."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}: block simulation for the read-path model\n"
                    f".include {header}\n.include {netlist}\n.include {body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text().splitlines()
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if status != 0 or errors:
        raise SimulationError(f"{name} failed ({errors[0] if errors else f'exit {status}'}), see {log}")
    figures = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: {line.strip()!r} is not a figure") from None
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# ------------------------------------------------------------------------------
# Parameters from the figures
# ------------------------------------------------------------------------------

def node_capacitance(real, imaginary):
    """Capacitance and conductance of a node from its impedance at FREQUENCY."""
    impedance = complex(real, imaginary)
    if impedance == 0:
        raise MeasureError("zero node impedance")
    admittance = 1 / impedance
    capacitance = admittance.imag / (2 * math.pi * FREQUENCY)
    if capacitance <= 0:
        raise MeasureError(f"node impedance {real:g}{imaginary:+g}j is not capacitive")
    return capacitance, admittance.real


def coupling_capacitance(transfer, node_impedance):
    """Capacitance from a driven line into a node, from the node's response to a
    unit line voltage and the node's own impedance."""
    current = transfer / node_impedance
    return current.imag / (2 * math.pi * FREQUENCY)


def select_threshold(on_resistance, overdrive, low_resistance, low_overdrive):
    """Threshold of G = k (v_gs - v_t) through two gate-to-source voltages."""
    high, low = 1 / on_resistance, 1 / low_resistance
    if not (high > low > 0 and overdrive > low_overdrive):
        raise MeasureError("the select does not conduct more with more gate drive")
    return overdrive - high * (overdrive - low_overdrive) / (high - low)


def exponential_fit(time, deviation, constants):
    """Time constant, from the candidates in constants, and initial value a of the
    decay a exp(-t / tau) that fits deviation best in least squares, t from time[0]."""
    time = np.asarray(time, dtype=float) - time[0]
    deviation = np.asarray(deviation, dtype=float)
    decays = np.exp(-time[None, :] / np.asarray(constants, dtype=float)[:, None])
    amplitudes = decays @ deviation / np.sum(decays ** 2, axis=1)
    errors = np.sum((deviation - amplitudes[:, None] * decays) ** 2, axis=1)
    best = int(np.argmin(errors))
    return float(constants[best]), float(amplitudes[best])


def precharge_release(time, current, released, end):
    """The leg current across the precharge's release, as fractions of its level at end.

    From its precharge level p the current is kicked, 'delay' after the release,
    onto a first-order recovery r(t) = 1 + (kick - 1) exp(-t / tau_settle), and
    follows it with a lag, i = r(t) + (p - kick) exp(-t / tau_kick), t from the
    kick. Both parts are least-squares fits on a grid: the recovery over
    RECOVERY_WINDOW, and the delay and tau_kick from the moment the current is
    half-way from p to the recovery up to the window's start.
    Returns p, the delay, the kick, tau_kick and tau_settle.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    first, last = RECOVERY_WINDOW
    if not released + last < end:
        raise MeasureError(f"the recovery window ends after {end:g} s")
    settled = value_at(time, current, end)
    if not settled > 0:
        raise MeasureError(f"leg current {settled:g} A at the end of the recovery")

    # recovery
    after = np.arange(first, last, FIT_GRID)
    deviation = np.interp(released + after, time, current) / settled - 1
    settle_time, initial = exponential_fit(after, deviation, SETTLE_TIMES)

    def recovery(moment):
        return 1 + initial * np.exp(-(moment - first) / settle_time)

    # Kick. The switches' own spike comes before the current is half-way to
    # the recovery, and is left out of the fit.
    after = np.arange(0, first, FIT_GRID)
    level = np.interp(released + after, time, current) / settled
    precharge = level[0]
    if precharge == recovery(0.0):
        raise MeasureError("the release does not move the leg current")
    halfway = crossings(after, (level - recovery(after)) / (precharge - recovery(0.0)), 0.5,
                        rising=False)
    if not halfway:
        raise MeasureError(f"the kick is not half done {first:g} s after the release")
    fitted = after >= halfway[-1]
    best = None
    for delay in after:
        since = np.clip(after - delay, 0, None)
        model = np.where(after < delay, precharge,
                         recovery(after) + (precharge - recovery(delay)) * np.exp(-since / KICK_TIMES[:, None]))
        errors = np.sum((model - level)[:, fitted] ** 2, axis=1)
        pick = int(np.argmin(errors))
        if best is None or errors[pick] < best[0]:
            best = (errors[pick], delay, KICK_TIMES[pick])
    _, delay, kick_time = best
    if not delay < after[-1]:
        raise MeasureError(f"no kick within {first:g} s of the release")
    return precharge, delay, float(recovery(delay)), float(kick_time), settle_time


def balanced_latch_body(folder):
    """The latch sweep with both inputs behind the reference resistance, written
    into folder.

    The sweep's own cases put the fuse side at 0.6 and 5.3 kohm, where the
    tail's kick moves the flip point by tens of mV, and their mean is not the
    flip point of a trip, where both sense nodes sit behind nearly the same
    resistance.
    """
    text = LATCH_SWEEP.read_text()
    for value in ("600", "5300"):
        text, count = re.subn(rf"^(\s*alterparam fuse_res = ){value}\s*$", r"\1$&balanced_res", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{LATCH_SWEEP} has no single 'alterparam fuse_res = {value}' line")
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "latch_balanced.spice"
    path.write_text(".csparam balanced_res = {ref_resistance}\n" + "\n".join(lines) + "\n")
    return path


def parameters_from(nodes, startup, latch, balanced, vdd):
    bitline_v, fuse_v, reference_v = need(nodes, ["bitline_v", "fuse_v", "reference_v"], "nodes")
    leg_current = fuse_v / BLOWN_FUSE
    if not leg_current > 0:
        raise MeasureError(f"leg current {leg_current:g} A")
    on_resistance = (bitline_v - fuse_v) / leg_current
    low_bitline, low_fuse = need(nodes, ["gate_low_bitline_v", "gate_low_fuse_v"], "nodes")
    threshold = select_threshold(on_resistance, vdd - fuse_v,
                                 (low_bitline - low_fuse) / (low_fuse / BLOWN_FUSE), 0.75 * vdd - low_fuse)

    bitline_z = complex(*need(nodes, ["bitline_z_real", "bitline_z_imag"], "nodes"))
    reference_z = complex(*need(nodes, ["reference_z_real", "reference_z_imag"], "nodes"))
    bitline_cap, _ = node_capacitance(bitline_z.real, bitline_z.imag)
    reference_cap, _ = node_capacitance(reference_z.real, reference_z.imag)
    transfer = complex(*need(nodes, ["row_bitline_real", "row_bitline_imag"], "nodes"))
    coupling = coupling_capacitance(transfer, bitline_z)
    park_v, = need(nodes, ["park_bitline_v"], "nodes")

    # each margin branch over the leg current of its own operating point
    low_v, low_fuse_v, high_v, high_fuse_v = need(
        nodes, ["reference_low_v", "reference_low_fuse_v", "reference_high_v", "reference_high_fuse_v"],
        "nodes")
    if not (low_fuse_v > 0 and high_fuse_v > 0):
        raise MeasureError("no leg current with a margin branch selected")

    wave = read_waveform(startup, ["mirror_en", "precharge_in", "row0", "leg", "row0_in"])
    time = wave["time"]
    enabled = crossing(time, wave["mirror_en"], vdd / 2)
    released = crossing(time, wave["precharge_in"], vdd / 2, rising=False, after=enabled)
    mirror_time, _ = start_time_constant(time, wave["leg"], enabled, released, 0.02)
    row_ended = crossing(time, wave["row0_in"], vdd / 2, rising=False)
    precharge, release_delay, kick, kick_time, settle_time = precharge_release(
        time, wave["leg"], released, row_ended)
    rise = rise_time(time, wave["row0"], 0.0, vdd) / 0.8
    selected = crossing(time, wave["row0"], vdd / 2)
    nine_tenths = crossing(time, wave["row0"], 0.9 * vdd, after=selected)
    tail = (crossing(time, wave["row0"], 0.99 * vdd, after=nine_tenths) - nine_tenths) / math.log(10)
    fall = fall_time(time, wave["row0"], 0.0, vdd, after=selected) / 0.8
    deselected = crossing(time, wave["row0"], vdd / 2, rising=False, after=selected)
    rise_delay = selected - crossing(time, wave["row0_in"], vdd / 2)
    fall_delay = deselected - crossing(time, wave["row0_in"], vdd / 2, rising=False)

    decision_ns, = need(latch, ["decision_ns"], "latch")
    offset_mv, = need(balanced, ["offset_mv"], "latch_balanced")

    return {
        "VDD": vdd,
        "LEG_CURRENT": leg_current,
        "PRECHARGE_CURRENT": precharge * leg_current,
        "MIRROR_TIME": mirror_time,
        "RELEASE_DELAY": release_delay,
        "KICK_CURRENT": kick * leg_current,
        "KICK_TIME": kick_time,
        "SETTLE_TIME": settle_time,
        "SELECT_RESISTANCE": on_resistance,
        "SELECT_THRESHOLD": threshold,
        "SELECT_SOURCE": fuse_v,
        "SELECT_COUPLING": coupling,
        "ROW_RISE": rise,
        "ROW_TAIL": tail,
        "ROW_FALL": fall,
        "ROW_RISE_DELAY": rise_delay,
        "ROW_FALL_DELAY": fall_delay,
        "PARK_RESISTANCE": park_v / leg_current,
        "REFERENCE_PATH": reference_v / leg_current,
        "REFERENCE_PATH_LOW": low_v / (low_fuse_v / BLOWN_FUSE),
        "REFERENCE_PATH_HIGH": high_v / (high_fuse_v / BLOWN_FUSE),
        "BITLINE_CAP": bitline_cap,
        "REFERENCE_CAP": reference_cap,
        "LATCH_OFFSET": offset_mv * 1e-3,
        "LATCH_DECISION": decision_ns * 1e-9,
    }


# ------------------------------------------------------------------------------
# Block simulations at signoff's corner
# ------------------------------------------------------------------------------

def characterise(folder):
    """Run the block decks in folder and return the model's parameters."""
    header, netlist = signoff_files()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SimulationError("SIGNOFF_VDD is not a supply voltage")
    folder = Path(folder)
    nodes = run_deck("nodes", DECKS / "nodes.spice", folder, header, netlist)
    run_deck("startup", DECKS / "startup.spice", folder, header, netlist)
    latch = run_deck("latch", LATCH_SWEEP, folder, header, netlist)
    balanced = run_deck("latch_balanced", balanced_latch_body(folder), folder, header, netlist)
    return parameters_from(nodes, folder / "startup.txt", latch, balanced, vdd)

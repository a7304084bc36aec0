# ==============================================================================
# schematic.py: device sizes of the drawn blocks, read from their netlists
# ==============================================================================
# Names in a size ({pair_width}) come from the .param lines of sizes.spice.

import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from frafuse.units import evaluate, read_sizes  # noqa: E402

KIT = "sky130_fd_pr__"

# Instance parameters that the drawing follows (w, l) or that only the
# schematic's simulation reads (areas and perimeters of the drain and source).
# Any other, such as m or nf, would change the device that LVS compares, and
# is refused.
SIZED = ("w", "l")
IGNORED = ("ad", "as", "pd", "ps")

# Sizes of the netlists are in micrometres; a scale suffix (w=1u) or a typo
# that leaves a size outside this span is refused.
SPAN_UM = (0.01, 1000.0)

# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    kind: str         # model without the kit's prefix, as pfet_01v8
    w: float          # um
    l: float          # um


@dataclass
class Subckt:
    name: str
    path: Path
    devices: dict     # name: Device, for each kit device
    instances: dict   # name: subcircuit, for each instance of another subcircuit


def logical_lines(text):
    """Lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")


def size(device, key, parameters, sizes, where):
    if key not in parameters:
        raise ValueError(f"{where}: {device} has no {key}=")
    text = parameters[key]
    try:
        value = evaluate(text, sizes)
    except ValueError as error:
        raise ValueError(f"{where}: {device} {key}={text}: {error}") from error
    if not SPAN_UM[0] <= value <= SPAN_UM[1]:
        raise ValueError(f"{where}: {device} {key}={text} is {value:g} um, outside "
                         f"{SPAN_UM[0]:g} to {SPAN_UM[1]:g} um (sizes are in um, without a scale suffix)")
    return value


def read_subckt(path, name, sizes):
    """Kit devices and subcircuit instances of subcircuit name in path."""
    path = Path(path)
    lines = logical_lines(path.read_text())
    starts = [i for i, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} definitions of subcircuit {name}, not one")
    devices, instances = {}, {}
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        where = f"{path.name} ({name})"
        if line.startswith("."):
            raise ValueError(f"{where}: {line.split()[0]} inside the subcircuit is not read: {line!r}")
        if line[0] not in "xX":
            raise ValueError(f"{where}: only X lines are read, not {line!r}")
        first = PARAMETER.search(line)
        words = (line[:first.start()] if first else line).split()
        rest = line[first.start():] if first else ""
        pairs = PARAMETER.findall(rest)
        parameters = {key.lower(): value for key, value in pairs}
        if PARAMETER.sub("", rest).strip():
            raise ValueError(f"{where}: garbled parameters {PARAMETER.sub('', rest).strip()!r} in {line!r}")
        if len(pairs) != len(parameters):
            raise ValueError(f"{where}: a parameter is given twice in {line!r}")
        if len(words) < 3:
            raise ValueError(f"{where}: no nodes or model in {line!r}")
        element, model = words[0], words[-1]
        if element in devices or element in instances:
            raise ValueError(f"{where}: {element} is defined twice")
        if not model.lower().startswith(KIT):
            if parameters:
                raise ValueError(f"{where}: instance {element} of {model} has parameters, which are not read")
            instances[element] = model
            continue
        others = sorted(set(parameters) - set(SIZED) - set(IGNORED))
        if others:
            raise ValueError(f"{where}: {element} has {', '.join(others)}, which the layout doesn't draw")
        devices[element] = Device(element, model[len(KIT):],
                                  size(element, "w", parameters, sizes, where),
                                  size(element, "l", parameters, sizes, where))
    else:
        raise ValueError(f"{path}: subcircuit {name} has no .ends")
    if not devices and not instances:
        raise ValueError(f"{path}: subcircuit {name} holds nothing")
    return Subckt(name, path, devices, instances)


# ------------------------------------------------------------------------------
# What the layout draws of a subcircuit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drawn:
    devices: tuple    # schematic devices drawn alike in it
    kind: str
    w: float          # um, of each device
    l: float
    fingers: int      # of each device, the layout's choice


def claim(subckt, plan):
    """Sizes of each part of the layout from the schematic devices it draws.

    plan maps a part of the layout to (device names, fingers of each). Every
    kit device of the subcircuit must be in exactly one part, every name of
    the plan must be in the subcircuit, and the devices of one part must agree
    in model, width and length, since the layout draws them alike.
    """
    where = f"{subckt.path.name} ({subckt.name})"
    named = [device for names, _ in plan.values() for device in names]
    twice = sorted({device for device in named if named.count(device) > 1})
    if twice:
        raise ValueError(f"{where}: the layout draws {', '.join(twice)} more than once")
    missing = sorted(set(named) - set(subckt.devices))
    if missing:
        raise ValueError(f"{where}: the layout draws {', '.join(missing)}, which the netlist doesn't hold")
    undrawn = sorted(set(subckt.devices) - set(named))
    if undrawn:
        raise ValueError(f"{where}: the layout doesn't draw {', '.join(undrawn)}")
    parts = {}
    for part, (names, fingers) in plan.items():
        if not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"{part}: {fingers!r} is not a finger count")
        devices = [subckt.devices[name] for name in names]
        first = devices[0]
        for other in devices[1:]:
            if (other.kind, other.w, other.l) != (first.kind, first.w, first.l):
                raise ValueError(f"{where}: {part} draws {first.name} and {other.name} alike, but the netlist "
                                 f"has {first.kind} {first.w:g}/{first.l:g} and {other.kind} {other.w:g}/{other.l:g}")
        parts[part] = Drawn(tuple(names), first.kind, first.w, first.l, fingers)
    return parts


def count_instances(subckt, expected):
    """Checks that subckt instantiates each subcircuit as often as the layout
    draws it (expected: subcircuit -> count) and nothing else."""
    where = f"{subckt.path.name} ({subckt.name})"
    found = {}
    for model in subckt.instances.values():
        found[model] = found.get(model, 0) + 1
    if found != expected:
        raise ValueError(f"{where}: the netlist instantiates {found}, the layout draws {expected}")
    if subckt.devices:
        raise ValueError(f"{where}: the layout doesn't draw {', '.join(sorted(subckt.devices))}")


class Netlist:
    """The subcircuits of a netlist folder, one to a file as NAME.spice, with
    the sizes of sizes.spice in the same folder."""

    def __init__(self, folder, sizes=None):
        self.folder = Path(folder)
        self.sizes = read_sizes(self.folder / "sizes.spice") if sizes is None else sizes

    def subckt(self, name):
        return read_subckt(self.folder / f"{name}.spice", name, self.sizes)

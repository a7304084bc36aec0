# ==============================================================================
# kit.py: SKY130 model lines and evaluation conditions
# ==============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"


# Locked corners, then the two resistor crossings (res high and hot, res low and cold)
CONDITIONS = (
    Condition("tt", "tt", 1.80, 27),
    Condition("ss", "ss", 1.62, -20, "high"),
    Condition("ff", "ff", 1.98, 85, "low"),
    Condition("sf", "sf", 1.62, -20),
    Condition("fs", "fs", 1.62, 85),
    Condition("ss_hot", "ss", 1.62, 85, "high"),
    Condition("ff_cold", "ff", 1.98, -20, "low"),
)

CORNER_NAMES = tuple(condition.name for condition in CONDITIONS[:5])


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set: it must name the folder that holds sky130A")
    return Path(os.environ["PDK_ROOT"], "sky130A")


def library_path():
    return kit_root() / "libs.tech/combined/sky130.lib.spice"


def model_lines(process, res="typ"):
    """The cards of the kit's section for a process, with the passive corner swapped in where asked."""
    path = library_path()
    section = re.search(rf"(?ms)^\.lib {process}[ \t]*$(.*?)^\.endl", path.read_text())
    if section is None:
        raise ValueError(f"no section {process} in {path}")
    lines = []
    for line in section[1].split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {path.parent / line.split()[1]}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    if res != "typ":
        if "res_nom" not in text:
            raise ValueError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    return text.split("\n")


def cell_library():
    return kit_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def header(condition):
    """Models, the kit's logic cells, temperature and supply of one condition."""
    lines = [*model_lines(condition.process, condition.res), f".include {cell_library()}"]
    return "\n".join(lines + [f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}"])

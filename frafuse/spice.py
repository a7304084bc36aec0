# ==============================================================================
# spice.py: kept ngspice processes for searches
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(?i)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|failed!?\s*$")


class SimulationError(RuntimeError):
    pass


def flatten(path, seen=None):
    """The deck with the project's own includes read in once each; kit includes stay as they are."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    seen.add(path)
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
        if match and "/libs.tech/" not in match[1] and "/libs.ref/" not in match[1]:
            other = (path.parent / match[1]).resolve()
            if other not in seen:
                lines += flatten(other, seen)
        else:
            lines.append(line)
    return lines


def split_control(lines):
    """Netlist lines, and the control block split at its analysis: commands before, the analysis, commands after."""
    netlist, before, analysis, after, inside = [], [], None, [], False
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            if analysis is None and (word == "run" or word.startswith("tran ")):
                analysis = line.strip()
            else:
                (before if analysis is None else after).append(line)
        elif word != ".end":
            netlist.append(line)
    if analysis is None:
        raise SimulationError("the deck's control block has no analysis (run or tran)")
    return netlist, before, analysis, after


class KeptSimulator:
    """One ngspice process at one condition. Each run alters the parameters, resets, and reads fresh figures."""

    def __init__(self, deck, condition, cells, folder, parameters):
        self.condition = condition
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = list(parameters)
        self.runs = 0
        seen = set()
        netlist, self.before, self.analysis, self.measures = split_control(flatten(deck, seen))
        # ngspice stops at a y/n prompt on an undefined parameter, so refuse it here
        defined = {word.lower() for line in netlist for word in re.findall(r"(?i)^\.param\s+(\w+)", line.strip())}
        if unknown := [name for name in self.parameters if name.lower() not in defined]:
            raise SimulationError(f"{Path(deck).name} defines no parameter {', '.join(unknown)}")
        probes = [f"Vprobe_{name} probe_{name} 0 {{{name}}}" for name in self.parameters]
        body = [f"* {Path(deck).name} at {condition.name}", kit.header(condition)]
        body += [line for cell in cells for line in flatten(cell, seen)]
        body += netlist[1:] + probes + [".end"]
        self.deck = self.folder / f"{condition.name}.sp"
        self.deck.write_text("\n".join(body) + "\n")
        self.log = open(self.folder / f"{condition.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, cwd=self.folder, bufsize=1)
        self._command(["set num_threads=1", f"source {self.deck.name}"])

    def _command(self, commands):
        self.runs += 1
        marker = f"end_of_batch_{self.runs}"
        self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return output
            output.append(line.rstrip("\n"))
        raise SimulationError(f"ngspice at {self.condition.name} ended; see {self.log.name}")

    def run(self, values, saves=(), extra=()):
        """Figures of one fresh run with the parameters set to values (a dict in the parameters' units)."""
        commands = [f"alterparam {name}={values[name]:.9g}" for name in self.parameters]
        probes = " ".join(f"v(probe_{name})" for name in self.parameters)
        commands += ["reset", "destroy all", *self.before, f"save {probes} {' '.join(saves)}", self.analysis]
        commands += [f"meas tran probe_{name} find v(probe_{name}) at=0" for name in self.parameters]
        output = self._command(commands + self.measures + list(extra))
        errors = [line for line in output if ERROR.search(line)]
        if errors:
            raise SimulationError(f"ngspice at {self.condition.name}: {errors[0].strip()}")
        figures = {}
        for line in output:
            match = VALUE.match(line)
            if match:
                try:
                    figures[match[1].lower()] = float(match[2])
                except ValueError:
                    figures[match[1].lower()] = math.nan
        for name in self.parameters:
            seen = figures.get(f"probe_{name}")
            if seen is None or not math.isclose(seen, values[name], rel_tol=1e-6):
                raise SimulationError(f"ngspice at {self.condition.name} ran with {name} = {seen}, not {values[name]}: a stale result")
        return figures

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=30)
        self.log.close()

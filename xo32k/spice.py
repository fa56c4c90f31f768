"""ngspice runs for the command benches, on the corner that signoff hands over."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 32768.0
PERIOD = 1.0 / FREQUENCY
BOLTZMANN_OVER_Q = 8.617333e-5

ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such vector|could not find a valid modelname|"
                   r"^\s*\.model envelope\b.*\n\s*unrecognized parameter")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def typical(self):
        """Typical process at 1.8 V and 27 C, where the specification gives the supply current."""
        return self.name == "tt" and self.vdd == 1.8 and self.temp == 27

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this through signoff, or set the SIGNOFF_ variables") from None


def workers(most):
    """Threads for side-by-side runs: no more than the cores this process may use."""
    return max(1, min(most, len(os.sched_getaffinity(0))))


def run(corner, name, body, kit=True):
    """Run one deck in the corner's folder and return its log. Any ngspice error raises.

    A deck of the envelope model alone needs no kit models or cells (kit=False), only the header's
    options, temperature and parameters.
    """
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    if kit:
        included = f".include \"{corner.header}\"\n.include \"{corner.netlist}\""
    else:
        included = "\n".join(line for line in corner.header.read_text().splitlines()
                              if line.lower().startswith((".option", ".temp", ".param")))
    deck.write_text(f"* {name} at {corner.name}\n{included}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found[0] if found else f'exit {done.returncode}'}); see {log}")
    return text


def render(template, **params):
    """Body of a deck from bench/, with the named .param lines set and its includes made absolute."""
    path = ROOT / "bench" / template
    wanted = {name.lower(): value for name, value in params.items()}
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if not words or words[0].lower() == ".end":
            lines.append(line)
            continue
        if words[0].lower() == ".include":
            lines.append(f'.include "{(path.parent / line.split(None, 1)[1].strip().strip(chr(34))).resolve()}"')
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+", line.strip(), re.IGNORECASE)
        if match and match[1].lower() in wanted:
            lines.append(f".param {match[1]}={wanted.pop(match[1].lower()):.9g}")
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    if wanted:
        raise SimulationError(f"bench/{template} has no .param line for {', '.join(sorted(wanted))}")
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines)


def values(text):
    """{name: value} of the 'name = number' lines that print and meas write."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found


def need(found, *names):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]

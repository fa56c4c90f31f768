"""Icarus runs of the calibration logic's self-checking testbench and reset test."""

import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "xo_cal.sv"
FAILURES = re.compile(r"(?m)^\s*failures\s*=(.*)$")


class LogicError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    source: str
    top: str
    parameters: tuple = ()
    plusargs: tuple = ()


# every case at a short dwell, then the main cases at the real 16384 and 256
BENCHES = (
    Bench("search", "bench/xo_cal_tb.sv", "xo_cal_tb", (("DWELL", 512), ("WINDOW", 8))),
    Bench("search_full_dwell", "bench/xo_cal_tb.sv", "xo_cal_tb", plusargs=("+subset",)),
    Bench("reset", "bench/xo_cal_reset.sv", "xo_cal_reset"),
)


def failures(log):
    """The count on the log's one 'failures = N' line."""
    found = FAILURES.findall(log)
    if len(found) != 1:
        raise LogicError(f"the bench printed {len(found)} 'failures =' lines, not one")
    count = found[0].strip()
    if not re.fullmatch(r"[0-9]+", count):
        raise LogicError(f"unreadable failure count {count!r}")
    return int(count)


def folder_from_environment():
    try:
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        raise LogicError("SIGNOFF_DIR is not set: run this through signoff, or set it to a scratch folder") from None


def call(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with log.open("a") as file:
        file.write(f"$ {' '.join(command)}\n{text}")
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def run(bench, folder):
    """Compile and run one bench in the folder, and return its failure count and output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the PATH")
    image = folder / f"{bench.name}.vvp"
    log = folder / f"{bench.name}.log"
    log.write_text("")
    overrides = [f"-P{bench.top}.{name}={value}" for name, value in bench.parameters]
    call(["iverilog", "-g2012", "-o", str(image), "-s", bench.top, *overrides, str(RTL), str(ROOT / bench.source)], folder, log)
    output = call(["vvp", "-n", str(image), *bench.plusargs], folder, log)
    try:
        return failures(output), output
    except LogicError as error:
        raise LogicError(f"{bench.name}: {error}; see {log}") from None


def main():
    try:
        folder = folder_from_environment()
        folder.mkdir(parents=True, exist_ok=True)
        total = 0
        for bench in BENCHES:
            count, output = run(bench, folder)
            for line in output.splitlines():
                if line.startswith("FAIL"):
                    print(f"{bench.name}: {line}", file=sys.stderr)
            print(f"{bench.name}: {count} failures", file=sys.stderr)
            total += count
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

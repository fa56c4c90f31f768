#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/*.png except the layout) from the folder of a signoff run.

    python3 doc/plots.py build/signoff/xo32k/spec "CI run of commit abc1234"
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from xo32k import fit, physics  # noqa: E402
from xo32k.measure import cycle_amplitudes, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
DOC = Path(__file__).resolve().parent


def printed(log):
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(log).read_text()))
    if not found:
        raise SystemExit(f"{log} holds no printed figures")
    return {name: float(value) for name, value in found.items()}


def core_of(figures):
    return fit.CoreFit(figures["fit_unit_current_na"] * 1e-9, figures["fit_slope_n_mv"] * 1e-3, figures["fit_slope_p_mv"] * 1e-3)


def finish(figure, name, source):
    figure.text(0.99, 0.01, f"doc/plots.py, {source}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def rneg_plot(folder, source):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    codes = np.arange(1, 32)
    for corner in CORNERS:
        figures = printed(folder / "model" / corner / "command.log")
        core = core_of(figures)
        line, = axes.plot(codes, [core.rneg(code, 1e-4) / 1e3 for code in codes], label=f"{corner}, small signal")
        axes.plot(codes, [core.rneg(code, figures["a_th_mv"] * 1e-3) / 1e3 for code in codes], "--", color=line.get_color(),
                  label=f"{corner}, at A_th")
        alternating = printed(folder / "rneg" / corner / "run.log")["rneg_kohm"]
        axes.plot([31], [alternating], "o", color=line.get_color(), label=f"{corner}, AC on the extracted core")
    axes.axhline(physics.RM / 1e3, color="0.3", linewidth=0.8)
    axes.axhline(350, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("code")
    axes.set_ylabel("|Rneg|, kOhm")
    axes.set_title("|Rneg| against code, fitted model and AC analysis", fontsize=10)
    axes.legend(fontsize=6, ncol=1, loc="upper left")
    finish(figure, "rneg_code.png", source)


def envelope_plot(folder, source):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    figures = printed(folder / "model" / "tt" / "command.log")
    core = core_of(figures)
    code = int(figures["k_s"]) + 2
    for name in ("grow", "decay"):
        time, xin, _ = read_wrdata(folder / "model" / "tt" / f"{name}.txt", 2)
        centres, amplitudes = cycle_amplitudes(time, xin)
        axes.plot(centres * 1e3, amplitudes * 1e3, linewidth=0.8, label=f"{name}, extracted core")
        amplitude, modelled = amplitudes[20], []
        step = centres[21] - centres[20]
        for _ in centres[20:]:
            modelled.append(amplitude)
            amplitude *= math.exp((core.rneg(code, amplitude) - physics.RM) / (2 * physics.LM) * step)
        axes.plot(centres[20:] * 1e3, np.array(modelled) * 1e3, "k--", linewidth=0.8)
    axes.plot([], [], "k--", linewidth=0.8, label="fitted model")
    axes.axhline(figures["a_zero_mv"], color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time, ms")
    axes.set_ylabel("XIN peak, mV")
    axes.set_title(f"envelope at code {code} (k_s + 2) at tt", fontsize=10)
    axes.legend(fontsize=7)
    finish(figure, "envelope.png", source)


def search_plot(folder, source):
    figure, (codes, amplitudes) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for corner in CORNERS:
        time, code, _, amplitude, _, _ = np.loadtxt(folder / "model" / corner / "search.txt", unpack=True)
        codes.plot(time, code, linewidth=0.9, label=corner)
        amplitudes.plot(time, amplitude * 1e3, linewidth=0.9, label=corner)
    codes.set_ylabel("code")
    codes.legend(fontsize=7)
    codes.set_title("calibration on the envelope model with the logic", fontsize=10)
    amplitudes.set_ylabel("XIN peak, mV")
    amplitudes.set_xlabel("time, s")
    finish(figure, "search.png", source)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    folder, source = Path(sys.argv[1]), sys.argv[2]
    rneg_plot(folder, source)
    envelope_plot(folder, source)
    search_plot(folder, source)


if __name__ == "__main__":
    main()

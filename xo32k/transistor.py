"""Transistor runs shared by the envelope and model benches: A_th, the core's bias, envelope runs and k_s."""

import dataclasses
import math

from xo32k import physics
from xo32k.measure import MeasureError, envelope_change_pct, level_crossing, lowest_passing, read_wrdata
from xo32k.spice import PERIOD, ROOT, SimulationError, code_sources, need, run, values

THRESHOLD = 0.060
CYCLES = 400
SKIP = 20
STEPS_PER_CYCLE = 100
AMPLITUDES = (0.08, 0.10, 0.12, 0.14, 0.16)


def detector_threshold(corner, xin_bias):
    """A_th: XIN peak amplitude at which VREP - VDET reaches 60 mV, by interpolation between held amplitudes."""
    lines = [f".include \"{ROOT}/bench/bias.spice\"", "vsupply vdd 0 {vdd}", "vreset reset 0 pwl(0 0 100u 0 100.1u {vdd})",
             "rreset reset rst_n 1k", "vdet_en det_en 0 {vdd}", "xbias vdd 0 vbp bias_ref"]
    for index, amplitude in enumerate(AMPLITUDES):
        lines += [f"vxin{index} xs{index} 0 sin({xin_bias} {amplitude} 32768 150u)", f"rxin{index} xs{index} xin{index} 10k",
                  f"cxin{index} xin{index} 0 22p",
                  f"xdetector{index} vdd 0 vbp xin{index} rst_n det_en vdet{index} vrep{index} amp_det"]
    stop = 150e-6 + 120 * PERIOD
    lines += [".control", f"tran {PERIOD / 100:.6g} {stop:.6g} 0 {PERIOD / 100:.6g}"]
    for index in range(len(AMPLITUDES)):
        lines += [f"let difference{index} = v(vrep{index}) - v(vdet{index})",
                  f"meas tran split{index} avg difference{index} from={stop - 16 * PERIOD:.6g} to={stop:.6g}"]
    lines += [".endc"]
    found = values(run(corner, "detector_threshold", "\n".join(lines)))
    splits = [abs(value) for value in need(found, *(f"split{index}" for index in range(len(AMPLITUDES))))]
    return level_crossing(AMPLITUDES, splits, THRESHOLD), splits


@dataclasses.dataclass
class CoreBias:
    xin: float
    vs: float
    slope_n: float
    slope_p: float

    def at(self, amplitude):
        """XIN mean and VS once the swing has settled at this amplitude."""
        xin = self.xin - physics.mean_shift(amplitude, self.slope_n)
        return xin, self.vs + (xin - self.xin) - physics.mean_shift(amplitude, self.slope_p)


def core_bias(corner, code):
    """Small-signal bias of the core, and each device's n UT from a doubling of the current."""
    low, high = max(code // 2, 1), max(code // 2, 1) * 2
    body = "\n".join([
        "vsupply vdd 0 {vdd}", "ibias ibias 0 15n", "vreset rst_n 0 {vdd}", code_sources(low),
        "xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core", "cpins xin xout 2.8p",
        ".control", "op", "let xin_low = v(xin)", "let vs_low = v(xdut.vs)", "print xin_low vs_low",
        *(f"alter vcode{bit} dc={corner.vdd if high >> bit & 1 else 0}" for bit in range(5)),
        "op", "let xin_high = v(xin)", "let vs_high = v(xdut.vs)", "print xin_high vs_high",
        *(f"alter vcode{bit} dc={corner.vdd if code >> bit & 1 else 0}" for bit in range(5)),
        "op", "let xin_code = v(xin)", "let vs_code = v(xdut.vs)", "print xin_code vs_code", ".endc"])
    found = values(run(corner, f"core_bias_{code}", body))
    xin_low, vs_low, xin_high, vs_high, xin, vs = need(found, "xin_low", "vs_low", "xin_high", "vs_high", "xin_code", "vs_code")
    slope_n = (xin_high - xin_low) / math.log(high / low)
    slope_p = (vs_high - vs_low - (xin_high - xin_low)) / math.log(high / low)
    if not (0.5 < slope_n / corner.thermal_voltage < 3 and 0.5 < slope_p / corner.thermal_voltage < 3):
        raise SimulationError(f"the core's slopes of {slope_n * 1e3:.1f} and {slope_p * 1e3:.1f} mV are not those of weak inversion")
    return CoreBias(xin, vs, slope_n, slope_p)


def envelope(corner, code, amplitude, bias, name):
    """XIN envelope change over 400 cycles at a code from a preset amplitude, and the uncoupled crystal's numerical loss."""
    xin, vs = bias.at(amplitude)
    stop = (SKIP + CYCLES + 5) * PERIOD
    step = PERIOD / STEPS_PER_CYCLE
    body = "\n".join([
        f".include \"{ROOT}/bench/crystal.spice\"",
        "vsupply vdd 0 {vdd}", "ibias ibias 0 15n", "vreset rst_n 0 {vdd}", code_sources(code),
        "xdut vdd 0 ibias xin xout vbp rst_n d0 d1 d2 d3 d4 xo_core",
        f"xcrystal xin xout crystal preset={amplitude} kick=5u",
        f"xreference reference 0 crystal preset={amplitude} kick=5u", "creference reference 0 11p",
        "rreference reference 0 1e14",
        f".ic v(xin)={xin:.6f} v(xout)={xin:.6f} v(xdut.vs)={vs:.6f}",
        ".control", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {name}.txt v(xin) v(reference)", ".endc"])
    run(corner, name, body)
    time, xin_wave, reference = read_wrdata(corner.folder / f"{name}.txt", 2)
    change = envelope_change_pct(time, xin_wave, CYCLES, SKIP)
    exact = 100 * math.expm1(-physics.RM / (2 * physics.LM) * CYCLES * PERIOD)
    loss = envelope_change_pct(time, reference, CYCLES, SKIP) - exact
    return change, loss


def threshold_code(corner, a_th, bias_of, start):
    """k_s: the lowest code whose XIN envelope grows at A_th. Returns (k_s, {code: change})."""
    changes = {}

    def grows(code):
        changes[code], _ = envelope(corner, code, a_th, bias_of(code), f"ks_code{code}")
        return changes[code] > 0

    k_s, _ = lowest_passing(grows, start, 1, 31)
    return k_s, changes


def calibration_point(corner):
    """A_th, then k_s searched from its prediction. Returns (a_th, predicted, k_s, {code: change at A_th})."""
    middle = core_bias(corner, 6)
    a_th, _ = detector_threshold(corner, middle.at(0.11)[0])
    predicted = predicted_code(a_th, middle)
    k_s, changes = threshold_code(corner, a_th, lambda code: core_bias(corner, code), predicted)
    return a_th, predicted, k_s, changes


def trip_amplitude(corner):
    """Worst-phase XIN peak amplitude at which the comparator flags amplitude-OK, by the threshold bench's deck."""
    lines = (ROOT / "bench" / "threshold.sp").read_text().splitlines()[1:]
    body = "\n".join(f".include \"{ROOT}/bench/bias.spice\"" if line.strip() == ".include bias.spice" else line
                     for line in lines if line.strip().lower() != ".end")
    found = values(run(corner, "trip_amplitude", body))
    return need(found, "threshold_mv")[0] * 1e-3


def locked_current(corner, code, amplitude):
    """Mean supply current of the whole macro at a held code with the detector off, crystal ringing near its amplitude."""
    start, stop = 2.3e-3, 2.3e-3 + 64 * PERIOD
    body = "\n".join([
        f".include \"{ROOT}/ip/xo32k.spice\"", f".include \"{ROOT}/bench/crystal.spice\"",
        "vsupply vdd 0 {vdd}", "ibias ibias 0 15n", "vreference vref 0 60m", "vclock clk 0 0",
        "vreset reset 0 pwl(0 0 1m 0 1.0001m {vdd})", "rreset reset rst_n 1k", "vdet_en det_en 0 0",
        "vclk_en clk_en 0 {vdd}", code_sources(code),
        "xmacro vdd 0 ibias xin xout vref clk rst_n det_en clk_en d0 d1 d2 d3 d4 amp_raw clk_out xo32k",
        f"xcrystal xin xout crystal preset={amplitude} kick=1.01m", "cload clk_out 0 50f",
        ".control", "save i(vsupply) v(clk_out)", f"tran {PERIOD / 100:.6g} {stop:.6g} 0 {PERIOD / 100:.6g}",
        f"meas tran supply avg i(vsupply) from={start:.6g} to={stop:.6g}",
        f"meas tran clock_high max v(clk_out) from={start:.6g} to={stop:.6g}",
        f"meas tran clock_low min v(clk_out) from={start:.6g} to={stop:.6g}", ".endc"])
    found = values(run(corner, f"locked_current_{code}", body))
    supply, high, low = need(found, "supply", "clock_high", "clock_low")
    if high < 0.9 * corner.vdd or low > 0.1 * corner.vdd:
        raise SimulationError(f"CLK_OUT swings only from {low:.3f} to {high:.3f} V at code {code}, so the current is not that of a running macro")
    return -supply


def predicted_code(a_th, bias, unit=15e-9):
    """k_s from Vittoz's relation with the large-signal Gm of both devices at A_th."""
    per_code = unit * (physics.large_signal_ratio(a_th, bias.slope_n) / bias.slope_n
                       + physics.large_signal_ratio(a_th, bias.slope_p) / bias.slope_p)
    for code in range(1, 32):
        if -physics.negative_resistance(code * per_code) > physics.RM:
            return code
    raise MeasureError("no code reaches the crystal's loss by the prediction")

"""Frequency noise of the locked loop, estimated from the .noise and .ac runs of the noise bench.

The comparator's output noise comes referred to a current drawn beside the converter's DC
equivalent, which is where a change of f shows: at lock a relative change of that current is the
same relative change of f.
"""

import argparse
import math
import re
import sys
import traceback
from pathlib import Path

import numpy as np

from kuttle_tick import freq

BOLTZMANN = 1.380649e-23
SCALARS = ("i_out", "f_lock_mhz", "cs_pf", "kvco_mhz_per_v")
HOLD_LIMIT_PA = 1.0  # current left in the hold once REQ balances the comparator


class NoiseError(ValueError):
    """An input file is missing, garbled or does not describe a locked loop."""


# INPUT FILES

def load_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) whose columns are frequency and names."""
    try:
        table = freq.load(path, "frequency")
    except freq.ExtractError as error:
        raise NoiseError(str(error)) from None
    expected = ["frequency", *names]
    if list(table) != expected:
        raise NoiseError(f"{path}: columns {' '.join(table)!r}, expected {' '.join(expected)!r}")
    if table["frequency"].size < 2:
        raise NoiseError(f"{path}: fewer than two data rows")
    if table["frequency"][0] <= 0:
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    return table


def read_scalars(path, names=SCALARS, signed=()):
    """The values that the deck echoed as 'name = number', each exactly once, those not in signed positive."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror or error}") from None
    scalars = {}
    for name in (*names, *signed):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise NoiseError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value) or (name not in signed and value <= 0):
            raise NoiseError(f"{path}: {name} must be a positive number, found {found[0]}")
        scalars[name] = value
    return scalars


# ARITHMETIC

def sampling_noise(f_clock, cs, temp_c):
    """One-sided current noise of a capacitor switched at f_clock: 2 f (2 kT Cs) = 4 kT f Cs.

    Each period leaves two independent kT/C samples on Cs, one as sw2 opens and one as sw1 opens,
    so the charge drawn from the MP2 node varies by 2 kT Cs per period, at a rate of f periods a second.
    """
    return 4 * BOLTZMANN * (temp_c + 273.15) * f_clock * cs


def closed_loop(h, kvco, i_out, f_clock):
    """|L / (1 + L)|^2 of the loop, with L = kvco (I / f) H and H from a current drawn at the MP2 node to VCTRL."""
    loop = kvco * i_out / f_clock * np.asarray(h)
    return np.abs(loop / (1 + loop)) ** 2, loop


def unity_gain(frequency, loop):
    """The lowest frequency where |L| falls through 1, by log interpolation, and the phase margin there."""
    magnitude = np.abs(loop)
    below = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not below.size:
        raise NoiseError("the loop gain never falls through 1 in the swept range")
    k = int(below[0])
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    f_u = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
    phase = np.unwrap(np.angle(loop))
    phase_u = phase[k] + share * (phase[k + 1] - phase[k])
    return f_u, 180 + math.degrees(phase_u)


def _grid(f_low, f_high, window):
    """Log points for the smooth spectrum, and linear points fine enough for the window's ripple."""
    decades = math.log10(f_high / f_low)
    logs = np.logspace(math.log10(f_low), math.log10(f_high), int(200 * decades) + 2)
    step = 1 / (16 * window)
    linear = np.arange(step, f_high, step)
    return np.union1d(logs, linear[linear > f_low])


def _interpolate(frequency, spectrum, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(spectrum)))


def window_variance(frequency, s_y, window, f_low, f_high, kind="mean"):
    """Variance of y = df/f seen through a window of length `window`, from its one-sided spectrum s_y.

    kind "mean": the mean of y over the window, weight sinc^2(pi F T).
    kind "allan": half the mean square difference of two adjacent means, weight 2 sin^4(pi F T) / (pi F T)^2.
    The spectrum is interpolated log-log and integrated from f_low to f_high.
    """
    frequency = np.asarray(frequency, dtype=float)
    s_y = np.asarray(s_y, dtype=float)
    if window <= 0:
        raise NoiseError("the window must be positive")
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise NoiseError(f"{f_low:g} to {f_high:g} Hz lies outside the spectrum, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    if (s_y <= 0).any():
        raise NoiseError("the spectrum must be positive")
    points = _grid(f_low, f_high, window)
    x = math.pi * points * window
    if kind == "mean":
        weight = np.sinc(points * window) ** 2
    elif kind == "allan":
        weight = 2 * np.sin(x) ** 4 / x ** 2
    else:
        raise NoiseError(f"unknown window kind {kind!r}")
    return float(np.trapezoid(_interpolate(frequency, s_y, points) * weight, points))


def estimate(spectrum, gain, scalars, temp_c, f_low=1.0, intervals=(4, 10)):
    """Figures of the frequency noise, as (name, value) pairs."""
    frequency = spectrum["frequency"]
    if gain["frequency"].shape != frequency.shape or not np.allclose(gain["frequency"], frequency, rtol=1e-9):
        raise NoiseError("the noise and gain runs were swept over different frequencies")
    if (spectrum["inoise_spectrum"] <= 0).any():
        raise NoiseError("the input-referred noise must be positive")

    i_out = scalars["i_out"]
    f_clock = 1e6 * scalars["f_lock_mhz"]
    cs = 1e-12 * scalars["cs_pf"]
    kvco = 1e6 * scalars["kvco_mhz_per_v"]
    f_high = 0.5 * f_clock

    s_devices = spectrum["inoise_spectrum"] ** 2
    s_sampling = sampling_noise(f_clock, cs, temp_c)
    shaping, loop = closed_loop(gain["h_re"] + 1j * gain["h_im"], kvco, i_out, f_clock)
    s_y = (s_devices + s_sampling) / i_out ** 2 * shaping
    f_u, margin = unity_gain(frequency, loop)

    at_10k = float(np.exp(np.interp(math.log(1e4), np.log(frequency), np.log(s_devices))))
    period = 1 / f_clock
    figures = [
        ("loop_fu_khz", 1e-3 * f_u),
        ("phase_margin_deg", margin),
        ("i_noise_pa_rthz_10khz", 1e12 * math.sqrt(at_10k)),
        ("sampling_noise_pa_rthz", 1e12 * math.sqrt(s_sampling)),
        ("y_noise_ppm_rthz_10khz", 1e6 * math.sqrt((at_10k + s_sampling) / i_out ** 2)),
        ("period_jitter_ps", 1e12 * period * math.sqrt(
            window_variance(frequency, s_y, period, f_low, f_high))),
    ]
    for n in intervals:
        window = 2 ** n * period
        mean = math.sqrt(window_variance(frequency, s_y, window, f_low, f_high))
        allan = math.sqrt(window_variance(frequency, s_y, window, frequency[0], f_high, kind="allan"))
        figures += [
            (f"noise_ppm_rms_n{n}", 1e6 * mean),
            (f"wake_jitter_ns_n{n}", 1e9 * window * mean),
            (f"allan_ppm_n{n}", 1e6 * allan),
        ]
    if frequency[0] < f_low:
        window = 2 ** max(intervals) * period
        deep = math.sqrt(window_variance(frequency, s_y, window, frequency[0], f_high))
        figures.append((f"noise_ppm_rms_n{max(intervals)}_from_{frequency[0]:g}hz".replace(".", "p"), 1e6 * deep))
    return figures


# COMMAND LINE

def _format(value):
    return np.format_float_positional(float(value), precision=5, unique=False, fractional=False, trim="0")


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m kuttle_tick.noise",
        description="Frequency noise of the locked loop from the noise bench's files.")
    parser.add_argument("folder", help="run folder holding noise_spectrum.dat, noise_gain.dat and run.log")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C, for the sampling noise")
    parser.add_argument("--f-low", type=float, default=1.0, help="lowest frequency integrated under a mean, Hz")
    parser.add_argument("--n", type=int, action="append", help="WAKE interval exponent, repeatable (default 4 and 10)")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    folder = Path(args.folder)
    intervals = tuple(args.n) if args.n else (4, 10)
    try:
        if any(not 1 <= n <= 20 for n in intervals):
            raise NoiseError("N must lie between 1 and 20")
        spectrum = load_table(folder / "noise_spectrum.dat", ("inoise_spectrum", "onoise_spectrum"))
        gain = load_table(folder / "noise_gain.dat", ("h_re", "h_im"))
        scalars = read_scalars(folder / "run.log", signed=("hold_pa",))
        if abs(scalars["hold_pa"]) > HOLD_LIMIT_PA:
            raise NoiseError(f"REQ left {scalars['hold_pa']:g} pA in the hold, so the comparator is not at lock")
        figures = estimate(spectrum, gain, scalars, args.temp, args.f_low, intervals)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 1
    sys.stdout.write("".join(f"{name} = {_format(value)}\n" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

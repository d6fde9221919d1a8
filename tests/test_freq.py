import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kuttle_tick import freq  # noqa: E402

VDD = 1.2
RAMP = 20e-9
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d+)?)$")


# SYNTHETIC WAVEFORMS

def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(f"{name:<14}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .8e", delimiter="  ")
    return path


def pulse_wave(pulses, t_end, ramp=RAMP, glitches=(), step=None):
    """Piecewise-linear 0/VDD wave whose mid crossings are the given (rise, fall) times."""
    times, values = [0.0], [0.0]
    for rise, fall in pulses:
        times += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        values += [0.0, VDD, VDD, 0.0]
    times.append(t_end)
    values.append(0.0)
    times, values = np.array(times), np.array(values)

    extra_times, extra_values = [], []
    for centre, peak, half_width in glitches:
        level = np.interp(centre, times, values)
        extra_times += [centre - half_width, centre, centre + half_width]
        extra_values += [level, peak, level]
    if extra_times:
        times = np.concatenate((times, extra_times))
        values = np.concatenate((values, extra_values))
        order = np.argsort(times, kind="stable")
        times, values = times[order], values[order]

    if step is not None:
        grid = np.union1d(times, np.arange(0.0, t_end, step))
        values = np.interp(grid, times, values)
        times = grid
    return times, values


def clock_wave(rise_times, duty=0.5, glitches=False, step=None):
    rise_times = np.asarray(rise_times, dtype=float)
    lengths = np.diff(rise_times)
    lengths = np.append(lengths, lengths[-1])
    falls = rise_times + duty * lengths
    ripple = []
    if glitches:
        for rise, fall, length in zip(rise_times, falls, lengths):
            ripple.append(((rise + fall) / 2, 0.50, 5e-9))
            ripple.append((fall + (1 - duty) * length / 2, 0.75, 5e-9))
            ripple.append((fall + (1 - duty) * length / 4, 0.40, 3e-9))
    return pulse_wave(list(zip(rise_times, falls)), falls[-1] + 0.3 * lengths[-1],
                      glitches=ripple, step=step)


def rises_from_periods(lengths, first=2e-6):
    return first + np.concatenate(([0.0], np.cumsum(lengths)))


def settling_periods(count=200, amplitude=0.08, tau=10.0, length=1e-6):
    return length * (1 + amplitude * np.exp(-np.arange(count) / tau))


def run_cli(*args):
    # One BLAS thread per run to avoid every short numpy start spinning up a
    # thread per core.
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "kuttle_tick.freq", *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def settling_file(tmp_path):
    lengths = settling_periods()
    rises = rises_from_periods(lengths)
    t, v = clock_wave(rises)
    write_wrdata(tmp_path / "settle.txt", {"time": t, "v(clk)": v})
    return tmp_path / "settle.txt", rises


# LOADING

def test_load_reads_wrdata_and_drops_repeated_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(
        " time            v(clk)          v(wake)        \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-09  6.00000000e-01  0.00000000e+00 \n"
        " 1.00000000e-09  6.00000000e-01  0.00000000e+00 \n"
        " 2.00000000e-09  1.20000000e+00  1.00000000e-03 \n"
        "\n")
    data = freq.load(path)
    assert list(data) == ["time", "v(clk)", "v(wake)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(data["v(clk)"], [0.0, 0.6, 1.2])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("v(clk) time\n0 0\n", "time"),
    ("0.0 1.2\n1e-9 1.2\n", "time"),
    ("time v(clk)\n", "no data"),
    ("time v(clk)\n0 0\n1e-9 abc\n", "not a number"),
    ("time v(clk)\n0 0\n1e-9\n", "fields"),
    ("time v(clk)\n0 0\n1e-9 0 0\n", "fields"),
    ("time v(clk)\n0 0\n1e-9 nan\n", "finite"),
    ("time v(clk)\n0 0\n1e-9 inf\n", "finite"),
    ("time v(clk)\n0 0\n2e-9 0\n1e-9 0\n", "backwards"),
    ("time v(clk) time v(wake)\n0 0 0 0\n", "repeated"),
])
def test_load_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(freq.ExtractError, match=message):
        freq.load(path)


def test_load_rejects_missing_file(tmp_path):
    with pytest.raises(freq.ExtractError):
        freq.load(tmp_path / "absent.txt")
    assert issubclass(freq.ExtractError, ValueError)
    assert issubclass(freq.NoLock, freq.ExtractError)


# EDGES

def test_edges_use_last_midpoint_crossing_and_ignore_ripple():
    t = np.arange(12.0)
    v = np.array([0.0, 0.7, 0.5, 0.9, 1.2, 0.5, 1.2, 0.3, 0.0, 0.7, 0.1, 1.0])
    rising = freq.edges(t, v, 0.36, 0.84)
    falling = freq.edges(t, v, 0.36, 0.84, rising=False)
    np.testing.assert_allclose(rising, [2.25, 10 + 0.5 / 0.9])
    np.testing.assert_allclose(falling, [6 + 0.6 / 0.9])


def test_edges_need_both_thresholds():
    t = np.arange(6.0)
    assert freq.edges(t, [1.2, 0.5, 1.2, 0.5, 1.2, 0.5], 0.36, 0.84).size == 0
    assert freq.edges(t, [0.0, 0.7, 0.0, 0.7, 0.0, 0.7], 0.36, 0.84).size == 0
    assert freq.edges(t, [1.2, 1.2, 0.0, 0.0, 1.2, 1.2], 0.36, 0.84).size == 1


def test_square_wave_with_ripple_gives_known_edges_and_frequency(tmp_path):
    length = 1.0123e-6
    rises = 1e-6 + length * np.arange(81)
    t, v = clock_wave(rises, duty=0.4, glitches=True, step=5e-9)

    rising = freq.edges(t, v, 0.3 * VDD, 0.7 * VDD)
    falling = freq.edges(t, v, 0.3 * VDD, 0.7 * VDD, rising=False)
    np.testing.assert_allclose(rising, rises, rtol=0, atol=1e-12)
    np.testing.assert_allclose(falling, rises + 0.4 * length, rtol=0, atol=1e-12)

    middles, lengths = freq.periods(rising)
    np.testing.assert_allclose(middles, rises[:-1] + length / 2, rtol=0, atol=1e-12)
    np.testing.assert_allclose(lengths, length, rtol=1e-9)

    result = freq.measure(t, v, VDD, start=0.0)
    assert result["cycles"] == 80
    assert result["f_mhz"] == pytest.approx(1 / 1.0123, rel=1e-4)

    path = write_wrdata(tmp_path / "square.txt", {"time": t, "v(clk)": v})
    run = run_cli(path, "--vdd", VDD)
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert figures["f_mhz"] == pytest.approx(1 / 1.0123, rel=1e-4)
    assert figures["cycles"] == 80


# LOCK

def test_settling_clock_lock_time(settling_file):
    path, rises = settling_file
    data = freq.load(path)
    middles = (rises[:-1] + rises[1:]) / 2

    # Period 28 is the first within 0.5% (8% * exp(-2.8) = 0.49%, period 27 is 0.54%).
    result = freq.measure(data["time"], data["v(clk)"], VDD, start=40e-6)
    assert result["lock_us"] == pytest.approx(middles[28] * 1e6, abs=1e-3)
    assert result["locked_cycles"] == 200 - 28
    assert result["cycles"] == np.count_nonzero(rises[:-1] >= 40e-6)
    assert result["f_mhz"] == pytest.approx(1.0, rel=2e-4)

    lengths = np.diff(rises)
    assert freq.lock_time(middles, lengths, 0.5, 50) == pytest.approx(middles[28])

    run = run_cli(path, "--vdd", VDD, "--start", 40e-6, "--lock-flag")
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert set(figures) == {"f_mhz", "lock_us", "locked_cycles", "locked"}
    assert figures["locked"] == 1
    assert figures["lock_us"] == pytest.approx(middles[28] * 1e6, abs=1e-3)


def test_lock_time_uses_final_run():
    lengths = np.array([1.0] * 5 + [1.02] * 3 + [1.0] * 60) * 1e-6
    middles, _ = freq.periods(rises_from_periods(lengths))
    assert freq.lock_time(middles, lengths, 0.5, 50) == pytest.approx(middles[8])

    with pytest.raises(freq.NoLock):
        freq.lock_time(middles, np.append(lengths[:-1], 1.03e-6), 0.5, 50)
    with pytest.raises(freq.NoLock):
        freq.lock_time(middles[:40], lengths[:40], 0.5, 50)


def test_settling_clock_too_early_start_is_no_lock(settling_file):
    path, _ = settling_file
    data = freq.load(path)
    with pytest.raises(freq.NoLock):
        freq.measure(data["time"], data["v(clk)"], VDD, start=5e-6)

    run = run_cli(path, "--vdd", VDD, "--start", 5e-6)
    assert run.returncode == 2
    assert run.stdout == ""

    run = run_cli(path, "--vdd", VDD, "--start", 5e-6, "--lock-flag")
    assert run.returncode == 0
    assert run.stdout == "locked = 0\n"


def test_fewer_than_min_cycles_is_no_lock(settling_file):
    path, _ = settling_file
    data = freq.load(path)
    with pytest.raises(freq.NoLock, match="at least 50"):
        freq.measure(data["time"], data["v(clk)"], VDD, start=40e-6, stop=80e-6)
    result = freq.measure(data["time"], data["v(clk)"], VDD, start=40e-6, stop=80e-6,
                          min_cycles=30)
    assert result["cycles"] < 50

    run = run_cli(path, "--vdd", VDD, "--start", 40e-6, "--stop", 80e-6)
    assert run.returncode == 2
    assert run.stdout == ""


def test_periods_option_takes_last_periods_before_stop(settling_file):
    path, rises = settling_file
    data = freq.load(path)
    result = freq.measure(data["time"], data["v(clk)"], VDD, start=0.0, stop=150e-6,
                          periods=60)
    assert result["cycles"] == 60
    last = np.flatnonzero(rises <= 150e-6)[-1]
    expected = 1e-6 * 60 / (rises[last] - rises[last - 60])
    assert result["f_mhz"] == pytest.approx(expected, rel=1e-6)

    with pytest.raises(freq.NoLock):
        freq.measure(data["time"], data["v(clk)"], VDD, start=100e-6, stop=150e-6,
                     periods=60)


def test_chirp_never_locks(tmp_path):
    lengths = np.linspace(1.0e-6, 1.4e-6, 150)
    rises = rises_from_periods(lengths)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "chirp.txt", {"time": t, "v(clk)": v})

    middles = (rises[:-1] + rises[1:]) / 2
    with pytest.raises(freq.NoLock):
        freq.lock_time(middles, lengths, 0.5, 50)

    run = run_cli(path, "--vdd", VDD, "--lock-flag")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "locked = 0\n"
    assert "f_mhz" not in run.stdout

    run = run_cli(path, "--vdd", VDD, "--start", 100e-6, "--lock-flag")
    assert run.stdout == "locked = 0\n"

    run = run_cli(path, "--vdd", VDD)
    assert run.returncode == 2
    assert run.stdout == ""


def test_dead_oscillator_is_not_locked(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    path = write_wrdata(tmp_path / "dead.txt", {"time": t, "v(clk)": np.full_like(t, 0.6)})
    run = run_cli(path, "--vdd", VDD, "--lock-flag")
    assert run.returncode == 0
    assert run.stdout == "locked = 0\n"


# PLATEAU FIGURES

@pytest.mark.parametrize("plateaus", [
    {"v1p1": 0.9965, "v1p2": 1.0000, "v1p3": 1.0035},
    {"v1p3": 0.9965, "v1p2": 1.0000, "v1p1": 1.0035},
    {"v1p2": 1.0000, "v1p3": 1.0035, "v1p1": 0.9965},
])
def test_line_pct_is_full_spread(plateaus):
    assert freq.line_pct(plateaus, "v1p2") == pytest.approx(0.70, abs=1e-9)


def test_line_pct_relative_to_reference():
    assert freq.line_pct({"a": 2.0, "b": 2.02, "c": 1.99}, "a") == pytest.approx(1.5)
    with pytest.raises(freq.ExtractError):
        freq.line_pct({"a": 1.0}, "b")


@pytest.mark.parametrize("f_by_temp", [
    {0: 1.004, 27: 1.000, 70: 0.993},
    {0: 0.993, 27: 1.000, 70: 1.004},
    {0: 1.007, 27: 1.000, 70: 0.996},
    {0: 0.996, 27: 1.000, 70: 1.007},
    {27: 1.000, 70: 1.004, 0: 0.993},
    {70: 0.996, 0: 1.007, 27: 1.000},
])
def test_drift_pct_is_largest_deviation(f_by_temp):
    assert freq.drift_pct(f_by_temp, 27) == pytest.approx(0.70, abs=1e-9)


def test_window_mode_reports_line_pct(tmp_path):
    plateau_f = {"v1p1": 0.9965, "v1p2": 1.0000, "v1p3": 1.0035}
    lengths = np.concatenate([np.full(70, 1e-6 / f) for f in plateau_f.values()])
    rises = rises_from_periods(lengths)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "supply.txt", {"time": t, "v(clk)": v})

    args = [path, "--vdd", VDD, "--ref", "v1p2"]
    for index, name in enumerate(plateau_f):
        args += ["--window", f"{name}:{rises[70 * index + 5]:.9e}:{rises[70 * index + 65]:.9e}"]
    run = run_cli(*args)
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert set(figures) == {"f_mhz_v1p1", "f_mhz_v1p2", "f_mhz_v1p3", "line_pct"}
    for name, f in plateau_f.items():
        assert figures[f"f_mhz_{name}"] == pytest.approx(f, rel=1e-5)
    assert figures["line_pct"] == pytest.approx(0.70, abs=1e-3)


# TRANSIENT RESPONSE

def step_response(before, after):
    frequencies = np.concatenate((np.full(40, before), after))
    rises = rises_from_periods(1e-6 / frequencies)
    middles, lengths = freq.periods(rises)
    return middles, lengths, rises[40]


@pytest.mark.parametrize("before, after", [
    (1.00, [1.02, 1.04, 1.0625, 1.058, 1.054] + [1.05] * 40),
    (1.05, [1.03, 1.01, 0.9875, 0.992, 0.996] + [1.00] * 40),
])
def test_overshoot_known_value(before, after):
    middles, lengths, t_step = step_response(before, after)
    assert freq.overshoot_pct(middles, lengths, t_step) == pytest.approx(25.0, abs=1e-6)


def test_overshoot_floored_and_needs_a_step():
    middles, lengths, t_step = step_response(1.00, [1.01, 1.03, 1.045] + [1.05] * 40)
    assert freq.overshoot_pct(middles, lengths, t_step) == pytest.approx(0.0, abs=1e-6)
    middles, lengths, t_step = step_response(1.00, [1.01, 1.03, 1.045, 1.048] + [1.049] * 40)
    assert freq.overshoot_pct(middles, lengths, t_step) == pytest.approx(0.0, abs=1e-6)
    middles, lengths, t_step = step_response(1.00, [1.002] * 40)
    with pytest.raises(freq.ExtractError, match="too little"):
        freq.overshoot_pct(middles, lengths, t_step)


def test_step_mode_prints_overshoot(tmp_path):
    frequencies = np.concatenate((np.full(40, 1.0), [1.02, 1.04, 1.0625, 1.058, 1.054],
                                  np.full(40, 1.05)))
    rises = rises_from_periods(1e-6 / frequencies)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "trim_step.txt", {"time": t, "v(clk)": v})
    run = run_cli(path, "--vdd", VDD, "--step", f"{rises[40]:.9e}")
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout) == {"overshoot_pct": pytest.approx(25.0, abs=0.01)}


def test_settle_time_known_value(tmp_path):
    # Period 30 is the first within 1% (19.1% * exp(-3.0) = 0.95%, period 29 is 1.05%).
    lengths = settling_periods(count=150, amplitude=0.191)
    rises = rises_from_periods(lengths, first=3e-6)
    middles, _ = freq.periods(rises)
    expected = (middles[30] - 1e-6) * 1e6
    assert freq.settle_time(middles, lengths, 1e-6) == pytest.approx(expected)
    assert freq.settle_time(middles, lengths, 1e-6, tol_pct=1.0, final_periods=20) \
        == pytest.approx(expected)

    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "startup.txt", {"time": t, "v(clk)": v})
    run = run_cli(path, "--vdd", VDD, "--settle", "--t0", 1e-6)
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout) == {"settle_us": pytest.approx(expected, abs=1e-3)}


def supply_step(sign, count=80, before=40, depth=0.2, tau=5.0):
    """Periods at 1 MHz, then a supply step that moves f by depth and decays over tau periods."""
    after = 1.0 - sign * depth * np.exp(-np.arange(count) / tau)
    frequencies = np.concatenate((np.full(before, 1.0), after))
    rises = rises_from_periods(1e-6 / frequencies)
    middles, lengths = freq.periods(rises)
    # 0.2 exp(-k / 5) is above 1 % for k up to 14, so period 14 after the step is the last outside.
    last = before + 14
    expected = (middles[last] + lengths[last] / 2 - rises[before]) * 1e6 if last < middles.size else None
    return rises, middles, lengths, expected


@pytest.mark.parametrize("sign", [1, -1], ids=["dip", "rise"])
def test_recovery_time_known_value(sign):
    rises, middles, lengths, expected = supply_step(sign)
    t0 = rises[40]
    assert freq.recovery_time(middles, lengths, t0, rises[-1], 1e6) == pytest.approx(expected)
    assert freq.recovery_time(middles, lengths, t0, rises[-1], 1e6, tol_pct=50) == 0.0


def test_recovery_time_never_settled_or_empty():
    rises, middles, lengths, _ = supply_step(1, count=10)
    with pytest.raises(freq.NoLock):
        freq.recovery_time(middles, lengths, rises[40], rises[-1], 1e6)
    with pytest.raises(freq.ExtractError):
        freq.recovery_time(middles, lengths, rises[-1] + 1e-6, rises[-1] + 2e-6, 1e6)
    with pytest.raises(freq.ExtractError):
        freq.recovery_time(middles, lengths, rises[40], rises[-1], 0.0)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_recover_mode_prints_largest(tmp_path, order):
    taus = {"slow": 5.0, "fast": 2.0}
    frequencies, starts = [np.full(40, 1.0)], {}
    for name in order:
        starts[name] = sum(len(part) for part in frequencies)
        frequencies.append(1.0 - 0.2 * np.exp(-np.arange(120) / taus[name]))
    rises = rises_from_periods(1e-6 / np.concatenate(frequencies))
    middles, lengths = freq.periods(rises)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "supply.txt", {"time": t, "v(clk)": v})

    args = [path, "--vdd", VDD]
    expected = {}
    for name in order:
        first = starts[name]
        args += ["--window", f"{name}:{rises[first + 50]:.9e}:{rises[first + 119]:.9e}",
                 "--recover", f"{name}:{rises[first]:.9e}"]
        outside = np.flatnonzero(0.2 * np.exp(-np.arange(120) / taus[name]) > 0.01)[-1]
        last = first + outside
        expected[name] = (middles[last] + lengths[last] / 2 - rises[first]) * 1e6
    run = run_cli(*args)
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert figures["recover_us_slow"] == pytest.approx(expected["slow"], abs=1e-3)
    assert figures["recover_us_fast"] == pytest.approx(expected["fast"], abs=1e-3)
    assert figures["recover_us"] == pytest.approx(expected["slow"], abs=1e-3)
    assert expected["slow"] > expected["fast"] + 5


# WAKE

CLOCK = 1e-6
TICKS = 1e-6 + CLOCK * np.arange(120)


def wake_file(tmp_path, pulse_starts, width=1):
    clock_t, clock_v = clock_wave(TICKS)
    delay = 5e-9
    pulses = [(TICKS[k] + delay, TICKS[k + width] + delay) for k in pulse_starts]
    wake_v = pulse_wave(pulses, clock_t[-1])[1] if pulses else np.zeros(2)
    wake_t = pulse_wave(pulses, clock_t[-1])[0] if pulses else np.array([0.0, clock_t[-1]])
    t = np.union1d(clock_t, wake_t)
    columns = {"time": t, "v(clk)": np.interp(t, clock_t, clock_v),
               "v(wake)": np.interp(t, wake_t, wake_v)}
    return write_wrdata(tmp_path / "wake.txt", columns)


def check_wake(path, interval=16, start=0.0):
    data = freq.load(path)
    return freq.wake_check(data["time"], data["v(clk)"], data["v(wake)"], VDD, start, interval)


def test_wake_every_16_periods_passes(tmp_path):
    assert check_wake(wake_file(tmp_path, range(8, 110, 16))) is True


@pytest.mark.parametrize("spacing", [15, 17])
def test_wake_wrong_spacing_fails(tmp_path, spacing):
    assert check_wake(wake_file(tmp_path, range(8, 110, spacing))) is False


def test_wake_two_periods_wide_fails(tmp_path):
    assert check_wake(wake_file(tmp_path, range(8, 110, 16), width=2)) is False


def test_wake_gated_half_period_fails(tmp_path):
    clock_t, clock_v = clock_wave(TICKS)
    pulses = [(TICKS[k] - 0.25e-6, TICKS[k] + 0.25e-6) for k in range(8, 110, 16)]
    wake_t, wake_v = pulse_wave(pulses, clock_t[-1])
    t = np.union1d(clock_t, wake_t)
    assert freq.wake_check(t, np.interp(t, clock_t, clock_v), np.interp(t, wake_t, wake_v),
                           VDD, 0.0, 16) is False


def test_wake_missing_or_too_few_pulses_fails(tmp_path):
    assert check_wake(wake_file(tmp_path, [])) is False
    assert check_wake(wake_file(tmp_path, [8, 24])) is False


def test_wake_ignores_pulses_before_start(tmp_path):
    path = wake_file(tmp_path, [3] + list(range(8, 110, 16)))
    assert check_wake(path) is False
    assert check_wake(path, start=6e-6) is True


def test_lock_flag_with_wake(tmp_path):
    path = wake_file(tmp_path, range(8, 110, 16))
    run = run_cli(path, "--vdd", VDD, "--lock-flag", "--wake", "v(wake)", "--wake-interval", 16)
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert figures["locked"] == 1
    assert figures["f_mhz"] == pytest.approx(1.0, rel=1e-5)

    run = run_cli(path, "--vdd", VDD, "--lock-flag", "--wake", "v(wake)", "--wake-interval", 15)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "locked = 0\n"
    assert "apart" in run.stderr


# COMMAND LINE

def test_per_period_csv(tmp_path):
    rises = 1e-6 + 1.0123e-6 * np.arange(61)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "clk.txt", {"time": t, "v(clk)": v})
    table_path = tmp_path / "periods.csv"
    run = run_cli(path, "--vdd", VDD, "--per-period", table_path)
    assert run.returncode == 0, run.stderr
    lines = table_path.read_text().splitlines()
    assert lines[0] == "t_mid_s,f_mhz"
    table = np.loadtxt(lines[1:], delimiter=",")
    assert table.shape == (60, 2)
    np.testing.assert_allclose(table[:, 0], rises[:-1] + 1.0123e-6 / 2, rtol=1e-8)
    np.testing.assert_allclose(table[:, 1], 1 / 1.0123, rtol=1e-6)


def test_other_signal_name(tmp_path):
    rises = 1e-6 + 0.5e-6 * np.arange(61)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "clk.txt", {"time": t, "v(xosc.out)": v})
    run = run_cli(path, "--vdd", VDD, "--signal", "v(xosc.out)")
    assert run.returncode == 0, run.stderr
    assert parse_figures(run.stdout)["f_mhz"] == pytest.approx(2.0, rel=1e-6)


GOOD = " time v(clk)\n 0 0\n 1e-9 1.2\n"


@pytest.mark.parametrize("text, extra", [
    (None, []),
    ("", []),
    (" time v(clk)\n 0 0\n 1e-9 1.2x\n", []),
    (" time v(clk)\n 0 0\n 1e-9\n 2e-9 0\n", []),
    (GOOD, ["--signal", "v(nothing)"]),
    (GOOD, ["--signal", "time"]),
    (" v(clk) time\n 0 0\n", []),
    (" time v(clk)\n 0 0\n 1e-9 nan\n", []),
    (" time v(clk)\n 0 0\n 2e-9 0\n 1e-9 0\n", []),
], ids=["missing", "empty", "garbled", "missing-field", "unknown-signal", "time-as-signal",
        "no-time-header", "non-finite", "time-backwards"])
def test_cli_bad_input_exits_2(tmp_path, text, extra):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    for mode in ([], ["--lock-flag"]):
        run = run_cli(path, "--vdd", VDD, *extra, *mode)
        assert run.returncode == 2, run.stderr
        assert run.stdout == ""
        assert run.stderr


@pytest.mark.parametrize("options", [
    [],
    ["--vdd", "zero"],
    ["--vdd", "nan"],
    ["--vdd", "-1.2"],
    ["--vdd", VDD, "--bogus"],
    ["--vdd", VDD, "--window", "lo:1e-6"],
    ["--vdd", VDD, "--window", "lo:2e-6:1e-6"],
    ["--vdd", VDD, "--window", "lo:1e-6:2e-6", "--ref", "hi"],
    ["--vdd", VDD, "--settle"],
    ["--vdd", VDD, "--wake", "v(wake)"],
    ["--vdd", VDD, "--wake", "v(wake)", "--wake-interval", 16],
    ["--vdd", VDD, "--min-cycles", "many"],
    ["--vdd", VDD, "--window", "lo:1e-6:2e-6", "--recover", "hi:0.5e-6"],
    ["--vdd", VDD, "--window", "lo:1e-6:2e-6", "--recover", "lo:1.5e-6"],
    ["--vdd", VDD, "--window", "lo:1e-6:2e-6", "--recover", "lo"],
])
def test_cli_bad_option_exits_2(tmp_path, options):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD)
    run = run_cli(path, *options)
    assert run.returncode == 2
    assert run.stdout == ""


def test_cli_number_format():
    assert freq._format(1.002134567) == "1.002135"
    assert freq._format(0.7) == "0.7"
    assert freq._format(0.0) == "0.0"
    assert freq._format(1e-5) == "0.00001"
    assert freq._format(172) == "172"
    assert not math.isnan(float(freq._format(12345678.9)))


# START FROM A SET STATE

GOOD_OP_LOG = "Circuit: run\n\nInitial Transient Solution\n--------------------------\nNode  Voltage\nvctrl 0.61\n"
FALLBACK_OP_LOG = ("Warning: source stepping failed\nNote: Transient op started\n"
                   "Note: Transient op finished successfully\n\nInitial Transient Solution\n")


def held_file(tmp_path, vctrl_at_1us):
    lengths = np.full(80, 1e-6)
    t, v = clock_wave(rises_from_periods(lengths))
    ramp = np.full(t.size, vctrl_at_1us)
    write_wrdata(tmp_path / "held.txt", {"time": t, "v(clk)": v, "v(vctrl)": ramp})
    return tmp_path / "held.txt"


def test_operating_point_converged_reads_the_log():
    assert freq.operating_point_converged(GOOD_OP_LOG)
    assert not freq.operating_point_converged(FALLBACK_OP_LOG)
    with pytest.raises(freq.ExtractError):
        freq.operating_point_converged("Operating point simulation skipped by 'uic'\n")


def test_held_error_known_value():
    t = np.array([0.0, 1e-6, 2e-6])
    v = np.array([0.600, 0.602, 0.610])
    assert freq.held_error_mv(t, v, 1e-6, 0.6005) == pytest.approx(1.5)
    assert freq.held_error_mv(t, v, 0.5e-6, 0.6) == pytest.approx(1.0)
    with pytest.raises(freq.ExtractError):
        freq.held_error_mv(t, v, 3e-6, 0.6)


def test_cli_prints_op_and_held(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(GOOD_OP_LOG)
    path = held_file(tmp_path, 0.6104)
    run = run_cli(path, "--vdd", VDD, "--periods", 60, "--op-log", log, "--held", "v(vctrl)=0.610")
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert figures["op_converged"] == 1
    assert figures["held_error_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["f_mhz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("log_text, vctrl_at_1us", [
    (FALLBACK_OP_LOG, 0.610),
    (None, 0.610),
    ("", 0.610),
    (GOOD_OP_LOG, 0.612),
    (GOOD_OP_LOG, 0.608),
], ids=["transient-op", "missing-log", "empty-log", "drifted-up", "drifted-down"])
def test_cli_op_or_held_failure_exits_2(tmp_path, log_text, vctrl_at_1us):
    log = tmp_path / "run.log"
    if log_text is not None:
        log.write_text(log_text)
    path = held_file(tmp_path, vctrl_at_1us)
    run = run_cli(path, "--vdd", VDD, "--periods", 60, "--op-log", log, "--held", "v(vctrl)=0.610")
    assert run.returncode == 2
    assert run.stdout == ""
    assert run.stderr


@pytest.mark.parametrize("options", [
    ["--held", "v(vctrl)"],
    ["--held", "v(vctrl)=high"],
    ["--held", "v(vctrl)=0.6", "--held", "v(vctrl)=0.6"],
    ["--held", "v(vctrl)=0.6", "--held-tol-mv", "0"],
])
def test_cli_bad_held_option_exits_2(tmp_path, options):
    path = held_file(tmp_path, 0.610)
    run = run_cli(path, "--vdd", VDD, *options)
    assert run.returncode == 2
    assert run.stdout == ""


def test_cli_held_unknown_vector_exits_2(tmp_path):
    path = held_file(tmp_path, 0.610)
    run = run_cli(path, "--vdd", VDD, "--held", "v(nothing)=0.6")
    assert run.returncode == 2
    assert run.stdout == ""


def test_lock_flag_with_missing_wake_vector_exits_2(tmp_path):
    rises = 1e-6 + 1e-6 * np.arange(120)
    t, v = clock_wave(rises)
    path = write_wrdata(tmp_path / "clk.txt", {"time": t, "v(clk)": v})
    run = run_cli(path, "--vdd", VDD, "--lock-flag", "--wake", "v(wake)", "--wake-interval", 16)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "v(wake)" in run.stderr

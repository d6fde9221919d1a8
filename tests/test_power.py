"""The power bench's CLK replay: the simplified path and the shifted copy of the first run's CLK."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402
from kuttle_tick import freq  # noqa: E402

VDD = 1.2


def replay_error(time, value, kept):
    return np.max(np.abs(value - np.interp(time, time[kept], value[kept])))


def write_wrdata(path, time, clk):
    with open(path, "w") as handle:
        handle.write(" time  v(clk)\n")
        np.savetxt(handle, np.column_stack([time, clk]), fmt="% .12e")
    return path


def clock(period=1e-6, edge=2e-9, cycles=10, step=1e-10):
    """A square wave of equal halves, rising first at a quarter period, sampled every step."""
    time = np.arange(0, cycles * period, step)
    phase = (time / period - 0.25) % 1.0
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return time, VDD * (rise - fall)


def test_trapezoid_keeps_its_four_corners():
    time = np.linspace(0, 10e-9, 10001)
    value = np.interp(time, [0, 2e-9, 3e-9, 7e-9, 8e-9, 10e-9], [0, 0, VDD, VDD, 0, 0])
    kept = power.simplify(time, value, 1e-3)
    assert set(np.round(time[kept] * 1e9, 6)) == {0, 2, 3, 7, 8, 10}
    assert replay_error(time, value, kept) < 1e-9


@pytest.mark.parametrize("tol", [1e-2, 1e-3])
def test_sine_stays_within_the_tolerance(tol):
    time = np.linspace(0, 1e-6, 20001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 3e6 * time)
    kept = power.simplify(time, value, tol)
    assert replay_error(time, value, kept) <= tol
    # A factor of 2 looser must not be needed: the path is not made of every sample.
    assert len(kept) < 2000


def test_clk_is_shifted_to_the_middle_of_a_low_phase(tmp_path):
    time, clk = clock()
    data = write_wrdata(tmp_path / "core.dat", time, clk)
    out = tmp_path / "clk_pwl.sp"
    points, length = power.write_clk(data, out, VDD, 3.1e-6)
    # The first fall after 3.1 us is at 3.75 us, the next rise at 4.25 us.
    pairs = np.array([[float(word) for word in line[1:].split()] for line in out.read_text().splitlines()
                      if line.startswith("+ ") and len(line.split()) == 3])
    assert pairs[0, 0] == 0 and abs(pairs[0, 1]) < 1e-3
    assert length == pytest.approx(time[-1] - 4.0e-6, abs=2e-9)
    shifted_rise = freq.edges(pairs[:, 0], pairs[:, 1], 0.3 * VDD, 0.7 * VDD)[0]
    assert shifted_rise == pytest.approx(0.25e-6, abs=2e-9)
    assert points == len(pairs)


def test_no_low_phase_after_the_start_fails(tmp_path):
    time, clk = clock(cycles=3)
    data = write_wrdata(tmp_path / "core.dat", time, clk)
    with pytest.raises(SystemExit, match="no whole low phase"):
        power.write_clk(data, tmp_path / "clk_pwl.sp", VDD, 2.9e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit):
        power.write_clk(tmp_path / "none.dat", tmp_path / "clk_pwl.sp", VDD, 0)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time  v(clk)\n 0 0.0\n 1e-9 oops\n")
    with pytest.raises(SystemExit):
        power.write_clk(garbled, tmp_path / "clk_pwl.sp", VDD, 0)
    other = write_wrdata(tmp_path / "other.dat", *clock(cycles=2))
    other.write_text(other.read_text().replace("v(clk)", "v(wake)", 1))
    with pytest.raises(SystemExit, match="v\\(clk\\)"):
        power.write_clk(other, tmp_path / "clk_pwl.sp", VDD, 0)

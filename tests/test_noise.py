import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kuttle_tick import noise  # noqa: E402

WHITE = ROOT / "tests" / "cases" / "noise_white"
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d+)?(e-?\d+)?)$")


def figures(capsys, folder, *extra):
    status = noise.main([str(folder), "--temp", "27", *extra])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        match = FIGURE.match(line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return status, values, captured.err


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(WHITE, folder)
    return folder


# WINDOWS

@pytest.mark.parametrize("kind", ["mean", "allan"])
@pytest.mark.parametrize("window", [16e-6, 1.024e-3])
def test_white_noise_through_either_window_is_h0_over_2t(kind, window):
    frequency = np.logspace(-2, 8, 201)
    h0 = 3e-12
    variance = noise.window_variance(frequency, np.full(frequency.size, h0), window, 1e-2, 1e8, kind)
    assert variance == pytest.approx(h0 / (2 * window), rel=2e-3)


def test_mean_window_leaves_out_what_lies_under_its_lowest_frequency():
    frequency = np.logspace(-2, 8, 201)
    window = 1.024e-3
    full = noise.window_variance(frequency, np.ones(frequency.size), window, 1e-2, 1e8)
    cut = noise.window_variance(frequency, np.ones(frequency.size), window, 10.0, 1e8)
    assert full - cut == pytest.approx(10.0 - 1e-2, rel=1e-2)


def test_flicker_converges_under_allan_and_not_under_the_mean():
    frequency = np.logspace(-4, 7, 221)
    s_y = 1e-12 / frequency
    window = 1e-3
    allan = [noise.window_variance(frequency, s_y, window, low, 1e7, "allan") for low in (1e-4, 1e-2)]
    mean = [noise.window_variance(frequency, s_y, window, low, 1e7) for low in (1e-4, 1e-2)]
    assert allan[0] == pytest.approx(allan[1], rel=1e-3)
    assert allan[1] == pytest.approx(2 * math.log(2) * 1e-12, rel=1e-2)
    assert mean[0] - mean[1] == pytest.approx(1e-12 * math.log(100), rel=1e-2)


def test_window_outside_the_spectrum_fails():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(noise.NoiseError):
        noise.window_variance(frequency, np.ones(51), 1e-3, 0.1, 1e5)


def test_sampling_noise_is_that_of_the_equivalent_resistor():
    f_clock, cs, temp_c = 1.07e6, 1.01e-12, 27.0
    resistor = 1 / (f_clock * cs)
    assert noise.sampling_noise(f_clock, cs, temp_c) == pytest.approx(
        4 * noise.BOLTZMANN * (temp_c + 273.15) / resistor)


# LOOP

def test_unity_gain_of_an_integrator_with_a_pole():
    frequency = np.logspace(0, 6, 121)
    s = 2j * math.pi * frequency
    loop = 2 * math.pi * 1e4 / s / (1 + s / (2 * math.pi * 1e5))
    f_u, margin = noise.unity_gain(frequency, loop)
    assert f_u == pytest.approx(9.95e3, rel=1e-2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(f_u / 1e5)), abs=0.5)


# COMMAND LINE ON A KNOWN CASE

def test_white_case_gives_the_known_answer(capsys):
    status, values, _ = figures(capsys, WHITE)
    assert status == 0
    window = 1024 / 1e6
    h0 = (1e-12 / 1e-6) ** 2
    expected = h0 * (1 / (2 * window) - 1.0)
    assert values["noise_ppm_rms_n10"] == pytest.approx(1e6 * math.sqrt(expected), rel=2e-3)
    assert values["allan_ppm_n10"] == pytest.approx(1e6 * math.sqrt(h0 / (2 * window)), rel=2e-3)
    assert values["wake_jitter_ns_n10"] == pytest.approx(1e9 * window * math.sqrt(expected), rel=2e-3)
    assert values["loop_fu_khz"] == pytest.approx(400, rel=1e-2)
    assert values["i_noise_pa_rthz_10khz"] == pytest.approx(1.0, rel=1e-6)
    assert {"period_jitter_ps", "noise_ppm_rms_n4", "allan_ppm_n4"} <= set(values)


def test_missing_spectrum_fails(capsys, case):
    (case / "noise_spectrum.dat").unlink()
    status, values, err = figures(capsys, case)
    assert status == 2 and not values
    assert "noise_spectrum.dat" in err


def test_garbled_number_fails(capsys, case):
    path = case / "noise_spectrum.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("1.0000000000e-12", "1.00000O0000e-12")
    path.write_text("\n".join(lines) + "\n")
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values


def test_short_row_fails(capsys, case):
    path = case / "noise_gain.dat"
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values


@pytest.mark.parametrize("name", [*noise.SCALARS, "hold_pa"])
def test_scalar_missing_from_the_log_fails(capsys, case, name):
    path = case / "run.log"
    path.write_text(re.sub(rf"^{name} = .*\n", "", path.read_text(), flags=re.M))
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values


def test_comparator_off_balance_fails(capsys, case):
    path = case / "run.log"
    path.write_text(path.read_text().replace("hold_pa = -0.003", "hold_pa = 47"))
    status, values, err = figures(capsys, case)
    assert status == 2 and not values
    assert "not at lock" in err


def test_empty_scalar_fails(capsys, case):
    path = case / "run.log"
    path.write_text(path.read_text().replace("kvco_mhz_per_v = 10", "kvco_mhz_per_v = "))
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values


def test_different_grids_fail(capsys, case):
    path = case / "noise_gain.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values


def test_loop_that_never_crosses_fails(capsys, case):
    path = case / "noise_gain.dat"
    lines = path.read_text().splitlines()
    rows = [lines[0]] + [f" {row.split()[0]}  0.0  -1e20" for row in lines[1:]]
    path.write_text("\n".join(rows) + "\n")
    status, values, _ = figures(capsys, case)
    assert status == 2 and not values

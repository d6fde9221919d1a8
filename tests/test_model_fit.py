"""The model's fit from block runs, and the model bench's reading of ngspice tables."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from kuttle_tick import model_fit  # noqa: E402

TEMPS = (0, 27, 50, 70)
VDD = 1.2
LAW = {"BETA_A": 4.0e-6, "BETA_EXP": -1.2, "VT_V": 0.33, "VT_TC": -0.7e-3, "VT_TC2": -1.1e-6}


def array(r0=700e3, rlsb=6e3, tc1=-8e-5, tc2=1.3e-6):
    return {(code, temp): (r0 + code * rlsb) * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)
            for code in (0, 32, 63) for temp in TEMPS}


def test_resistor_returns_the_law_it_was_given():
    params = model_fit.resistor(array())
    assert params["R0_OHM"] == pytest.approx(700e3)
    assert params["RLSB_OHM"] == pytest.approx(6e3)
    assert params["R_TC1"] == pytest.approx(-8e-5, rel=1e-6)
    assert params["R_TC2"] == pytest.approx(1.3e-6, rel=1e-6)


def test_resistor_refuses_a_falling_array_and_a_missing_code():
    falling = array(rlsb=-6e3)
    with pytest.raises(model_fit.FitError):
        model_fit.resistor(falling)
    missing = array()
    del missing[(63, 27)]
    with pytest.raises(model_fit.FitError):
        model_fit.resistor(missing)
    garbled = array()
    garbled[(32, 50)] = float("nan")
    with pytest.raises(model_fit.FitError):
        model_fit.resistor(garbled)


def law_points():
    return {temp: [(vsg, model_fit.diode_current(LAW, vsg, temp)) for vsg in (0.67, 0.70, 0.73)] for temp in TEMPS}


def test_diode_returns_the_law_it_was_given():
    params = model_fit.diode(law_points())
    for key, value in LAW.items():
        assert params[key] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_bias_solves_both_equations():
    current, v_r = model_fit.bias(LAW, VDD, 890e3, 27)
    assert current == pytest.approx(v_r / 890e3, rel=1e-9)
    assert current == pytest.approx(model_fit.diode_current(LAW, VDD - v_r, 27), rel=1e-9)


def test_diode_refuses_one_point_and_a_negative_current():
    points = law_points()
    points[50] = points[50][:1]
    with pytest.raises(model_fit.FitError):
        model_fit.diode(points)
    points = law_points()
    points[0] = [(0.67, -1e-7), (0.70, 5e-7)]
    with pytest.raises(model_fit.FitError):
        model_fit.diode(points)


def converter_runs(params, cs=1.05e-12, km=0.25, rho=1.002, offsets=(-0.01, 0.01)):
    """kt_core runs made from the model's own equations, at a lock that depends on temperature."""
    runs = {}
    for temp in TEMPS:
        r = model_fit.resistance(params, 32, temp)
        i_bias, _ = model_fit.bias(params, VDD, r, temp)
        points = []
        for offset in offsets:
            f = (1 + offset) / (r * cs)
            # I_OUT = f Cs (VDD - VSG(I_OUT)) solved by fixed point
            i_out = i_bias
            for _ in range(200):
                i_out = f * cs * (VDD - model_fit.diode_vsg(params, i_out, temp))
            v_nc = VDD - model_fit.diode_vsg(params, i_out, temp)
            points.append((f, v_nc, km * (i_out - rho * i_bias)))
        runs[temp] = points
    return runs


def test_converter_returns_cs_km_rho_and_the_lock():
    params = dict(model_fit.resistor(array()), **LAW)
    params.update(model_fit.converter(converter_runs(params), params, VDD))
    assert params["CS_F"] == pytest.approx(1.05e-12, rel=1e-6)
    assert params["CS_TC1"] == pytest.approx(0, abs=1e-9)
    assert params["KM"] == pytest.approx(0.25, rel=1e-6)
    assert params["RHO"] == pytest.approx(1.002, rel=1e-6)
    # At balance I_OUT = RHO I_BIAS, so the lock sits RHO times above 1/(R Cs) less the V(NC) shift.
    for temp in TEMPS:
        r = model_fit.resistance(params, 32, temp)
        i_bias, _ = model_fit.bias(params, VDD, r, temp)
        i_out = 1.002 * i_bias
        expected = i_out / (1.05e-12 * (VDD - model_fit.diode_vsg(params, i_out, temp)))
        assert model_fit.lock_hz(params, VDD, 32, temp) == pytest.approx(expected, rel=1e-9)


def test_converter_refuses_a_comparator_of_the_wrong_sign():
    params = dict(model_fit.resistor(array()), **LAW)
    with pytest.raises(model_fit.FitError):
        model_fit.converter(converter_runs(params, km=-0.25), params, VDD)


def test_vco_line_through_the_bracketing_points():
    curves = {temp: [(0.45, 0.4e6), (0.50, 0.8e6 + 1e3 * temp), (0.55, 1.3e6 + 1e3 * temp), (0.60, 1.8e6)]
              for temp in TEMPS}
    target = {temp: 1.0e6 for temp in TEMPS}
    supply = [(0.50, 0.827e6 * 1.17), (0.55, 1.327e6 * 1.17)]
    params = model_fit.vco(curves, target, supply, 0.1, 2.8e6)
    assert params["KV_HZ"] == pytest.approx(0.5e6 / 0.05)
    assert params["VSGX_V"] == pytest.approx(0.50 - 0.827e6 / 10e6)
    assert params["KSUP"] == pytest.approx(1.7)
    assert params["FMAX_HZ"] == 2.8e6
    assert model_fit.vco_hz(params, 0.55, VDD, 27) == pytest.approx(1.327e6)
    # Points given in the other order give the same line.
    reverse = {temp: list(reversed(points)) for temp, points in curves.items()}
    assert model_fit.vco(reverse, target)["KV_HZ"] == pytest.approx(params["KV_HZ"])


def test_agreement_takes_the_worst_temperature_in_either_direction():
    transistors = {0: 1.0e6, 27: 1.0e6, 70: 1.0e6}
    assert model_fit.agreement_pct({0: 1.001e6, 27: 0.996e6, 70: 1.0e6}, transistors) == pytest.approx(0.4)
    assert model_fit.agreement_pct({0: 0.996e6, 27: 1.001e6, 70: 1.0e6}, transistors) == pytest.approx(0.4)
    with pytest.raises(model_fit.FitError):
        model_fit.agreement_pct({0: 1.0e6, 27: 1.0e6}, transistors)
    with pytest.raises(model_fit.FitError):
        model_fit.agreement_pct({0: math.nan, 27: 1.0e6, 70: 1.0e6}, transistors)


def test_load_table_reads_named_columns_and_fails_on_bad_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" v-sweep  v(nr32)  i(va32)\n 1.1 0.4 4e-7\n 1.2 0.5 5e-7\n")
    table = model.load_table(good, ["i(va32)"], "v-sweep")
    assert np.allclose(table["i(va32)"], [4e-7, 5e-7])
    with pytest.raises(SystemExit):
        model.load_table(tmp_path / "missing.dat", [], "v-sweep")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" v-sweep  v(nr32)\n 1.1 zero\n")
    with pytest.raises(SystemExit):
        model.load_table(garbled, [], "v-sweep")
    with pytest.raises(SystemExit):
        model.load_table(good, ["v(nc)"], "v-sweep")
    with pytest.raises(SystemExit):
        model.load_table(good, ["i(va32)"])


def test_echoed_figures_must_be_printed_and_finite():
    assert model.echoed("i_vctrl = 1.5e-10\nv_nc = 0.49\n", ("i_vctrl", "v_nc"), "run") == \
        {"i_vctrl": 1.5e-10, "v_nc": 0.49}
    with pytest.raises(SystemExit):
        model.echoed("i_vctrl = 1.5e-10\n", ("i_vctrl", "v_nc"), "run")
    with pytest.raises(SystemExit):
        model.echoed("i_vctrl = nan\nv_nc = 0.49\n", ("i_vctrl", "v_nc"), "run")

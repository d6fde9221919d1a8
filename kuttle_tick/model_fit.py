"""Parameters of the real-number model (rtl/kuttle_tick_model.sv) from block runs.

Each function takes measured points and returns the model's parameters by their names in the
SystemVerilog module. Temperatures are in C, and every temperature law is taken about 27 C.
"""

import math

import numpy as np

REFERENCE_C = 27.0


class FitError(ValueError):
    """The block runs cannot give the parameter asked for."""


def _finite(name, *values):
    for value in values:
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise FitError(f"{name}: {value!r} is not a finite number")


def _temps(points, name, least=2):
    temps = sorted(points)
    if len(temps) < least:
        raise FitError(f"{name}: {len(temps)} temperatures, at least {least} needed")
    if REFERENCE_C not in temps:
        raise FitError(f"{name}: no point at {REFERENCE_C:g} C")
    return temps


def _relative_law(temps, values, order, name):
    """value(T) = value(27) * (1 + c1 dT + ... + cn dT^n), least squares with value(27) held."""
    reference = values[temps.index(REFERENCE_C)]
    if reference == 0:
        raise FitError(f"{name}: zero at {REFERENCE_C:g} C")
    delta = np.array(temps, dtype=float) - REFERENCE_C
    ratio = np.array(values, dtype=float) / reference - 1.0
    keep = delta != 0
    if keep.sum() < order:
        raise FitError(f"{name}: {keep.sum()} temperatures besides {REFERENCE_C:g} C, {order} needed")
    basis = np.column_stack([delta[keep] ** k for k in range(1, order + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, ratio[keep], rcond=None)
    return reference, [float(c) for c in coefficients]


def _linear_law(temps, values):
    """value(T) = value(27) + slope dT, least squares with value(27) held."""
    reference = values[temps.index(REFERENCE_C)]
    delta = np.array(temps, dtype=float) - REFERENCE_C
    keep = delta != 0
    offset = np.array(values, dtype=float)[keep] - reference
    slope = float(np.dot(delta[keep], offset) / np.dot(delta[keep], delta[keep]))
    return reference, slope


# TRIMMED RESISTOR

def resistor(r_ohm):
    """R(code, T) = (R0 + code Rlsb) (1 + TC1 dT + TC2 dT^2) from {(code, temp): ohm} at codes 0, 32, 63."""
    for (code, temp), value in r_ohm.items():
        _finite("resistor", float(code), float(temp), value)
        if value <= 0:
            raise FitError(f"resistor: R at code {code}, {temp} C is {value}")
    for code in (0, 32, 63):
        if (code, REFERENCE_C) not in r_ohm:
            raise FitError(f"resistor: no R at code {code}, {REFERENCE_C:g} C")
    low, high = r_ohm[(0, REFERENCE_C)], r_ohm[(63, REFERENCE_C)]
    if high <= low:
        raise FitError(f"resistor: R does not rise with the code ({low} to {high} ohm)")
    temps = _temps({temp for code, temp in r_ohm if code == 32}, "resistor", least=3)
    _, (tc1, tc2) = _relative_law(temps, [r_ohm[(32, temp)] for temp in temps], 2, "resistor")
    return {"R0_OHM": low, "RLSB_OHM": (high - low) / 63, "R_TC1": tc1, "R_TC2": tc2}


def resistance(params, code, temp):
    delta = temp - REFERENCE_C
    return ((params["R0_OHM"] + code * params["RLSB_OHM"])
            * (1 + params["R_TC1"] * delta + params["R_TC2"] * delta ** 2))


# MP1 AND MP2

def diode(points):
    """I = BETA (VSG - VT)^2 from {temp: [(vsg, amp), ...]}.

    BETA follows the mobility, (T / 300.15 K)^BETA_EXP, and VT is quadratic in T.
    """
    temps = _temps(points, "diode", least=3)
    betas, thresholds = [], []
    for temp in temps:
        pairs = points[temp]
        if len(pairs) < 2:
            raise FitError(f"diode: {len(pairs)} points at {temp} C, at least 2 needed")
        for vsg, amp in pairs:
            _finite("diode", vsg, amp)
            if amp <= 0:
                raise FitError(f"diode: current {amp} A at {temp} C")
        vsg = np.array([pair[0] for pair in pairs])
        root = np.sqrt(np.array([pair[1] for pair in pairs]))
        if np.ptp(vsg) <= 0:
            raise FitError(f"diode: one VSG only at {temp} C")
        slope, intercept = np.polyfit(vsg, root, 1)
        if slope <= 0:
            raise FitError(f"diode: current falls with VSG at {temp} C")
        betas.append(slope ** 2)
        thresholds.append(-intercept / slope)
    beta = betas[temps.index(REFERENCE_C)]
    scale = np.log(_kelvin(np.array(temps, dtype=float)) / _kelvin(REFERENCE_C))
    keep = scale != 0
    exponent = float(np.dot(scale[keep], np.log(np.array(betas)[keep] / beta)) / np.dot(scale[keep], scale[keep]))
    vt = thresholds[temps.index(REFERENCE_C)]
    delta = np.array(temps, dtype=float) - REFERENCE_C
    basis = np.column_stack([delta[keep], delta[keep] ** 2])
    (vt_tc, vt_tc2), *_ = np.linalg.lstsq(basis, np.array(thresholds)[keep] - vt, rcond=None)
    return {"BETA_A": float(beta), "BETA_EXP": exponent, "VT_V": float(vt), "VT_TC": float(vt_tc),
            "VT_TC2": float(vt_tc2)}


def _kelvin(temp):
    return temp + 273.15


def _beta(params, temp):
    return params["BETA_A"] * (_kelvin(temp) / _kelvin(REFERENCE_C)) ** params["BETA_EXP"]


def _vt(params, temp):
    delta = temp - REFERENCE_C
    return params["VT_V"] + params["VT_TC"] * delta + params["VT_TC2"] * delta ** 2


def diode_current(params, vsg, temp):
    overdrive = vsg - _vt(params, temp)
    return _beta(params, temp) * overdrive ** 2 if overdrive > 0 else 0.0


def diode_vsg(params, amp, temp):
    return _vt(params, temp) + math.sqrt(amp / _beta(params, temp))


def bias(params, vdd, r, temp):
    """I_BIAS and V_R of MP1 on R, as the model solves them."""
    beta, headroom = _beta(params, temp), vdd - _vt(params, temp)
    if headroom <= 0:
        raise FitError(f"bias: no headroom at {vdd} V, {temp} C")
    overdrive = (-1 / r + math.sqrt(1 / r ** 2 + 4 * beta * headroom / r)) / (2 * beta)
    return beta * overdrive ** 2, vdd - _vt(params, temp) - overdrive


# CONVERTER AND COMPARATOR

def converter(runs, params, vdd):
    """Cs, KM and RHO from runs of kt_core on clean phases with VCTRL held.

    runs maps temp to a list of (f_hz, v_nc, i_vctrl) at two clock frequencies or more, with
    i_vctrl the mean current the comparator drives into VCTRL. With I_OUT from MP2's law at V(NC):
    Cs = I_OUT / (f V(NC)), and I(VCTRL) = KM (I_OUT - RHO I_BIAS).
    """
    temps = _temps(runs, "converter", least=3)
    cs, rho, km = [], [], []
    for temp in temps:
        points = sorted(runs[temp])
        if len(points) < 2:
            raise FitError(f"converter: {len(points)} runs at {temp} C, at least 2 needed")
        for point in points:
            _finite("converter", *point)
        f = np.array([point[0] for point in points])
        v_nc = np.array([point[1] for point in points])
        current = np.array([point[2] for point in points])
        i_out = np.array([diode_current(params, vdd - v, temp) for v in v_nc])
        if np.any(v_nc <= 0) or np.any(f <= 0):
            raise FitError(f"converter: a run at {temp} C has no clock or no V(NC)")
        gain, offset = np.polyfit(i_out, current, 1)
        if gain <= 0:
            raise FitError(f"converter: I(VCTRL) does not rise with I_OUT at {temp} C")
        balance = -offset / gain
        i_bias, _ = bias(params, vdd, resistance(params, 32, temp), temp)
        cs.append(float(np.mean(i_out / (f * v_nc))))
        rho.append(balance / i_bias)
        km.append(gain)
    cs0, (cs_tc1, cs_tc2) = _relative_law(temps, cs, 2, "converter")
    rho0, (rho_tc1, rho_tc2) = _relative_law(temps, rho, 2, "converter")
    return {"CS_F": float(cs0), "CS_TC1": cs_tc1, "CS_TC2": cs_tc2,
            "KM": float(km[temps.index(REFERENCE_C)]), "RHO": float(rho0), "RHO_TC1": rho_tc1, "RHO_TC2": rho_tc2}


def lock_hz(params, vdd, code, temp):
    """Locked frequency of the model: I_MP2 = RHO I_BIAS, f = I_MP2 / (Cs V(NC))."""
    delta = temp - REFERENCE_C
    i_bias, _ = bias(params, vdd, resistance(params, code, temp), temp)
    i_out = params["RHO"] * (1 + params["RHO_TC1"] * delta + params["RHO_TC2"] * delta ** 2) * i_bias
    v_nc = vdd - diode_vsg(params, i_out, temp)
    cs = params["CS_F"] * (1 + params["CS_TC1"] * delta + params["CS_TC2"] * delta ** 2)
    return i_out / (cs * v_nc)


# VCO

def vco(curves, f_target, supply_points=None, supply_step=0.1, fmax_hz=None):
    """f = KV (VSG - VSGX) (1 + KSUP (1.2 - VDD)), from {temp: [(vsg, f_hz), ...]}.

    At each temperature the line runs through the two points on either side of f_target[temp]
    (the nearest two if none brackets it). supply_points is [(vsg, f_hz)] at 27 C with the supply
    supply_step lower.
    """
    temps = _temps(curves, "vco")
    gains, stops = [], []
    for temp in temps:
        points = sorted((vsg, f) for vsg, f in curves[temp] if f > 0)
        for point in points:
            _finite("vco", *point)
        if len(points) < 2:
            raise FitError(f"vco: {len(points)} running points at {temp} C, at least 2 needed")
        pair = _bracket(points, f_target[temp])
        (v1, f1), (v2, f2) = pair
        if f2 <= f1 or v2 <= v1:
            raise FitError(f"vco: f does not rise with VSG at {temp} C")
        gain = (f2 - f1) / (v2 - v1)
        gains.append(gain)
        stops.append(v1 - f1 / gain)
    kv, (kv_tc,) = _relative_law(temps, gains, 1, "vco")
    vsgx, vsgx_tc = _linear_law(temps, stops)
    params = {"KV_HZ": float(kv), "KV_TC": kv_tc, "VSGX_V": float(vsgx), "VSGX_TC": vsgx_tc}
    if supply_points:
        reference = dict(curves[REFERENCE_C])
        ratios = [f / reference[vsg] - 1 for vsg, f in supply_points if vsg in reference and reference[vsg] > 0 and f > 0]
        if not ratios:
            raise FitError("vco: no supply point shares a VSG with the 27 C curve")
        target = f_target[REFERENCE_C]
        nearest = min(range(len(ratios)), key=lambda k: abs(reference[supply_points[k][0]] - target))
        params["KSUP"] = ratios[nearest] / supply_step
    if fmax_hz is not None:
        _finite("vco", fmax_hz)
        params["FMAX_HZ"] = float(fmax_hz)
    return params


def _bracket(points, target):
    for low, high in zip(points, points[1:]):
        if low[1] <= target <= high[1]:
            return low, high
    ordered = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    return tuple(sorted(ordered))


def vco_hz(params, vsg, vdd, temp):
    delta = temp - REFERENCE_C
    f = (params["KV_HZ"] * (1 + params["KV_TC"] * delta)
         * (vsg - params["VSGX_V"] - params["VSGX_TC"] * delta)
         * (1 + params.get("KSUP", 0.0) * (1.2 - vdd)))
    return min(max(f, 0.0), params.get("FMAX_HZ", math.inf))


# AGREEMENT

def agreement_pct(model_hz, transistor_hz):
    """Largest |model - transistors| / transistors over the temperatures both hold, in %."""
    if not model_hz or set(model_hz) != set(transistor_hz):
        raise FitError(f"agreement: temperatures differ ({sorted(model_hz)} and {sorted(transistor_hz)})")
    worst = 0.0
    for temp, reference in transistor_hz.items():
        _finite("agreement", model_hz[temp], reference)
        if reference <= 0:
            raise FitError(f"agreement: transistor frequency {reference} at {temp} C")
        worst = max(worst, 100 * abs(model_hz[temp] - reference) / reference)
    return worst

#!/usr/bin/env python3
"""Real-number model against the transistor loop over 0, 27, 50 and 70 C at code 32.

Block runs at the corner give the model's parameters: the trimmed array and MP1 in DC, kt_core
on clean phases at two clock frequencies with VCTRL held, and the VCO over VCTRL. The fit goes
into rtl/kuttle_tick_model.sv, which Icarus runs from a dead supply at each temperature. The
transistor loop then runs at each temperature from the lock that the model predicts, and the
largest difference of the two frequencies is the figure.
"""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuttle_tick import freq, model_fit  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

MODEL = ROOT / "rtl" / "kuttle_tick_model.sv"
PARALLEL = 8                       # ngspice runs at a time, one thread each: each phase's runs (five VCO
                                   # runs, eight kt_core runs, four loops) go in one round, since the rounds
                                   # run one after another and the planted fault reruns the bench at every
                                   # corner with little else beside it
TEMPS = (0, 27, 50, 70)
CODE = 32
CODES = (0, 32, 63)
SUPPLY_SPAN = 0.1                  # V either side of the bench supply in the DC runs
CS_GUESS = 1.05e-12                # F, only to place the clock frequencies of the kt_core runs
CLOCK_OFFSETS = (-0.01, 0.01)      # kt_core runs at the guessed lock frequency times 1 + offset
CORE_RUN = 55e-6                   # s
CORE_AVERAGE_FROM = 40e-6          # s, whole clock periods from here are averaged; NC settles slowly
GAP = 4e-9                         # s, between the phases, as kt_nonoverlap makes it
EDGE = 1e-9                        # s, phase rise and fall
VCTRL_HELD = 0.67                  # V, near the lock at tt; the cascoded sink makes it matter little
VCO_VSG = (0.40, 0.45, 0.50, 0.55, 0.60)
VCO_PLATEAU = 6e-6                 # s, each VCTRL level, timed over its last 4 us
MODEL_SETTLE_NS = 200e3            # model runs, periods timed after this
MODEL_END_NS = 300e3
LOOP_SETTLE = 50e-6                # s, re-lock before the last periods of a transistor run
LOOP_PERIODS = 60
MAX_STEP = "3n"                    # every run that holds the VCO, as in the loop deck
LOCK_TOL_PCT = 1.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: {name} is not set")
    return value


def run_deck(work, name, text, who):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    return kit.ngspice(deck, work, work / f"{name}.log", f"model, {who}")


def echoed(log, names, who):
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)$", log, re.M)
        if not match:
            sys.exit(f"model: {who} printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            sys.exit(f"model: {who} printed {name} = {match.group(1)}")
        if not np.isfinite(values[name]):
            sys.exit(f"model: {who} printed {name} = {match.group(1)}")
    return values


def code_pins(code, supply="VDD"):
    lines = []
    for bit in range(5, -1, -1):
        pin = f"T{bit}"
        lines.append(f"RT{bit} {supply} {pin} 1k" if (code >> bit) & 1 else f"RT{bit} {pin} 0 1k")
    return lines


def clk_control(name, tran):
    return [".control", "save v(clk)", tran, "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.dat v(clk)", ".endc", ".end", ""]


def clk_run(work, name, lines, who):
    """Run a deck that writes CLK to name.dat, and return its table."""
    run_deck(work, name, "\n".join(lines), who)
    return load_table(work / f"{name}.dat", ["time", "v(clk)"])

# BIAS AND TRIMMED ARRAY

def dc_runs(work, header, netlist, vdd):
    lines = ["kuttle-tick model: MP1 on the trimmed array at codes 0, 32 and 63",
             f".include {header}", f".include {netlist}", f"VSUP SUP 0 {vdd}", f"VL VL 0 {vdd}"]
    names = []
    for code in CODES:
        pins = [f"P{code}_{bit}" for bit in range(5, -1, -1)]
        lines.append(f"VA{code} SUP B{code} 0")
        lines.append(f"XBIAS{code} NR{code} B{code} 0 kt_bias")
        lines.append(f"XR{code} NR{code} {' '.join(pins)} VL 0 kt_rtrim")
        for bit, pin in zip(range(5, -1, -1), pins):
            lines.append(f"RP{code}_{bit} VL {pin} 1k" if (code >> bit) & 1 else f"RP{code}_{bit} {pin} 0 1k")
        names += [f"v(nr{code})", f"i(va{code})"]
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"dc VSUP {vdd - SUPPLY_SPAN:.4f} {vdd + SUPPLY_SPAN:.4f} {SUPPLY_SPAN:.4f}",
                  "set wr_singlescale", "set wr_vecnames", f"wrdata dc_t{temp}.dat {' '.join(names)}"]
    lines += [".endc", ".end", ""]
    run_deck(work, "dc", "\n".join(lines), "DC runs of the bias and array")

    r_ohm, diode_points = {}, {}
    for temp in TEMPS:
        table = load_table(work / f"dc_t{temp}.dat", names, "v-sweep")
        supply = table["v-sweep"]
        middle = int(np.argmin(np.abs(supply - vdd)))
        for code in CODES:
            v_r, current = table[f"v(nr{code})"], table[f"i(va{code})"]
            r_ohm[(code, temp)] = float(v_r[middle] / current[middle])
            if code == CODE:
                diode_points[temp] = [(float(s - v), float(i)) for s, v, i in zip(supply, v_r, current)]
    return r_ohm, diode_points


def load_table(path, names, scale="time"):
    """The named columns of a wrdata file; exit if the file is missing or garbled or lacks one."""
    try:
        table = freq.load(path, scale)
    except freq.ExtractError as error:
        sys.exit(f"model: {error}")
    missing = [name for name in names if name not in table]
    if missing:
        sys.exit(f"model: {path} has no column {', '.join(missing)}")
    if table[scale].size < 2:
        sys.exit(f"model: {path} holds fewer than two rows")
    return table


# KT_CORE ON CLEAN PHASES

def core_run(work, header, netlist, vdd, temp, f_hz, v_start, duty):
    period = 1 / f_hz
    high = duty * period - GAP - EDGE
    low = (1 - duty) * period - GAP - EDGE
    first = CORE_AVERAGE_FROM
    count = int((CORE_RUN - first) / period)
    last = first + count * period
    name = f"core_t{temp}_{f_hz / 1e3:.0f}k"
    lines = [
        f"kuttle-tick model: kt_core on clean phases at {f_hz / 1e6:.5f} MHz, {temp} C",
        f".include {header}", f".temp {temp}", f".include {netlist}",
        f"VDD VDD 0 {vdd}",
        "XCORE T5 T4 T3 T2 T1 T0 PHI1 PHI2 VCTRL VDD 0 kt_core",
        *code_pins(CODE),
        "* PHASES AS KT_NONOVERLAP MAKES THEM FROM THE VCO'S CLK, THROUGH ITS OUTPUT RESISTANCE, WITH THE START-UP",
        "* AID AS LOAD. Cs charges slowly through sw1 at the slow corner, so PHI1 keeps the VCO's duty cycle.",
        f"VP1 P1 0 PULSE(0 {vdd} {GAP} {EDGE} {EDGE} {high} {period})",
        f"VP2 P2 0 PULSE(0 {vdd} {duty * period + GAP} {EDGE} {EDGE} {low} {period})",
        "RP1 P1 PHI1 2k",
        "RP2 P2 PHI2 2k",
        "CP1 PHI1 0 10f",
        "CP2 PHI2 0 10f",
        "XSU VCTRL PHI1 PHI2 VDD 0 kt_startup",
        f"VCTL VCTRL 0 {VCTRL_HELD}",
        f".ic v(xcore.nc)={v_start:.5f} v(xsu.p)=0",
        ".control",
        "save i(vctl) v(xcore.nc)",
        f"tran 5n {CORE_RUN}",
        f"meas tran i_vctrl avg i(vctl) from={first} to={last}",
        f"meas tran v_nc avg v(xcore.nc) from={first} to={last}",
        "echo \"i_vctrl = $&i_vctrl\"",
        "echo \"v_nc = $&v_nc\"",
        ".endc", ".end", ""]
    log = run_deck(work, name, "\n".join(lines), f"kt_core at {temp} C")
    values = echoed(log, ("i_vctrl", "v_nc"), name)
    return f_hz, values["v_nc"], values["i_vctrl"]


def core_pairs(pool, work, header, netlist, vdd, centre, v_start, vco_points):
    """kt_core runs on either side of centre[temp], at the VCO's duty cycle there."""
    jobs = {(temp, offset): pool.submit(core_run, work, header, netlist, vdd, temp, f * (1 + offset), v_start[temp],
                                        duty_at(vco_points[temp], f))
            for temp, f in centre.items() for offset in CLOCK_OFFSETS}
    return {temp: [jobs[(temp, offset)].result() for offset in CLOCK_OFFSETS] for temp in centre}


def balance_hz(points):
    """Clock frequency at which the comparator's mean current into VCTRL crosses zero."""
    (f1, _, i1), (f2, _, i2) = sorted(points)[:2]
    if i2 == i1:
        sys.exit("model: kt_core's current into VCTRL does not change with the clock")
    return f1 + (f2 - f1) * -i1 / (i2 - i1)


# VCO OVER VCTRL

def vco_run(work, header, netlist, supply, temp):
    levels = [supply - vsg for vsg in VCO_VSG] + [0.0]
    points = []
    for k, level in enumerate(levels):
        start, stop = k * VCO_PLATEAU, (k + 1) * VCO_PLATEAU
        points += [f"{start + 0.1e-6 if k else 0} {level:.4f}", f"{stop} {level:.4f}"]
    name = f"vco_t{temp}_v{supply:.2f}"
    end = len(levels) * VCO_PLATEAU
    lines = [
        f"kuttle-tick model: kt_vco over VCTRL at {supply} V, {temp} C",
        f".include {header}", f".temp {temp}", f".include {netlist}",
        f"VDD VDD 0 {supply}",
        f"VC VCS 0 PWL({' '.join(points)})",
        "RC VCS VCTRL 100k",
        "CC VCTRL 0 2p",
        "XVCO VCTRL CLK VDD VDD 0 kt_vco",
        "* CLOCK LOAD: NON-OVERLAP WITH THE SWITCHES IT DRIVES, DIVIDER CLOCK PINS, WIRE",
        "XNOV CLK PHI1 PHI2 VDD 0 kt_nonoverlap",
        "XSW1 NSW PHI1 CS 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u",
        "XSW2 CS PHI2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u",
        "VSW NSW 0 0.45",
        "CCS CS 0 1p",
        "CWP1 PHI1 0 10f",
        "CWP2 PHI2 0 10f",
        "CWCK CLK 0 31f",
        ".ic v(xvco.a6)=0",
        *clk_control(name, f"tran 5n {end} 0 {MAX_STEP}")]
    table = clk_run(work, name, lines, f"kt_vco at {supply} V, {temp} C")
    rising = freq.edges(table["time"], table["v(clk)"], 0.3 * supply, 0.7 * supply)
    falling = freq.edges(table["time"], table["v(clk)"], 0.3 * supply, 0.7 * supply, rising=False)
    curve = []
    for k, vsg in enumerate(list(VCO_VSG) + [supply]):
        stop = (k + 1) * VCO_PLATEAU
        inside = rising[(rising > stop - 4e-6) & (rising < stop)]
        f_hz, duty = 0.0, 0.5
        if inside.size >= 2:
            f_hz = (inside.size - 1) / (inside[-1] - inside[0])
            ends = falling[(falling > inside[0]) & (falling < inside[-1])]
            duty = float(np.mean(ends - inside[:ends.size])) * f_hz if ends.size else 0.5
        curve.append((round(vsg, 4), f_hz, duty))
    return curve


def duty_at(curve, f_hz):
    """CLK's high share at f_hz, by linear interpolation over the running points of a VCO run."""
    points = sorted((f, duty) for _, f, duty in curve if f > 0)
    if not points:
        sys.exit("model: the VCO never ran")
    return float(np.interp(f_hz, [f for f, _ in points], [duty for _, duty in points]))


# MODEL IN ICARUS

def model_runs(work, params, vdd):
    override = ", ".join(f".{key}({_sv(value)})" for key, value in sorted(params.items()))
    lines = ["`timescale 1ns/1ps", "module model_bench;", "  real vdd = 0.0;"]
    for temp in TEMPS:
        lines += [
            f"  logic clk_{temp};",
            f"  kuttle_tick_model #({override}) dut_{temp} (.TRIM(6'd{CODE}), .VDD(vdd), .TEMP({temp:.1f}), .CLK(clk_{temp}));",
            f"  real first_{temp} = 0.0, last_{temp} = 0.0, shortest_{temp} = 1e9, longest_{temp} = 0.0;",
            f"  int edges_{temp} = 0;",
            f"  always @(posedge clk_{temp}) if ($realtime >= {MODEL_SETTLE_NS}) begin",
            f"    if (edges_{temp} > 0) begin",
            f"      if ($realtime - last_{temp} < shortest_{temp}) shortest_{temp} = $realtime - last_{temp};",
            f"      if ($realtime - last_{temp} > longest_{temp}) longest_{temp} = $realtime - last_{temp};",
            "    end",
            f"    else first_{temp} = $realtime;",
            f"    last_{temp} = $realtime;",
            f"    edges_{temp}++;",
            "  end"]
    lines += ["  initial begin", f"    repeat (20) #100 vdd = vdd + {vdd / 20};", f"    #({MODEL_END_NS} - 2000);"]
    for temp in TEMPS:
        lines += [
            f"    if (edges_{temp} < 2) $display(\"model_{temp}: no clock\");",
            f"    else $display(\"model_{temp}: f_hz = %.9e spread_pct = %.6f vctrl = %.6f v_nc = %.6f v_r = %.6f\",",
            f"      1e9 * (edges_{temp} - 1) / (last_{temp} - first_{temp}),",
            f"      100.0 * (longest_{temp} - shortest_{temp}) / ((last_{temp} - first_{temp}) / (edges_{temp} - 1)),",
            f"      dut_{temp}.vctrl, vdd - dut_{temp}.vsg_nc, dut_{temp}.v_r);"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    bench = work / "model_bench.sv"
    bench.write_text("\n".join(lines))
    compiled = work / "model_bench.vvp"
    log = work / "model_icarus.log"
    with open(log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(MODEL), str(bench)],
                               stdout=handle, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            sys.exit(f"model: iverilog failed, see {log}")
        ran = subprocess.run(["vvp", "-n", str(compiled)], stdout=subprocess.PIPE, stderr=handle, text=True,
                             timeout=600)
    (work / "model_run.log").write_text(ran.stdout)
    if ran.returncode != 0:
        sys.exit(f"model: vvp failed, see {work / 'model_run.log'}")
    results = {}
    for temp in TEMPS:
        match = re.search(rf"^model_{temp}: f_hz = (\S+) spread_pct = (\S+) vctrl = (\S+) v_nc = (\S+) v_r = (\S+)$",
                          ran.stdout, re.M)
        if not match:
            sys.exit(f"model: the model gave no locked clock at {temp} C, see {work / 'model_run.log'}")
        f_hz, spread, vctrl, v_nc, v_r = (float(value) for value in match.groups())
        if not spread < LOCK_TOL_PCT:
            sys.exit(f"model: the model's periods spread {spread} % at {temp} C, not locked")
        results[temp] = {"f_hz": f_hz, "vctrl": vctrl, "v_nc": v_nc, "v_r": v_r}
    return results


def _sv(value):
    return str(int(value)) if isinstance(value, int) else f"{value:.9e}"


# TRANSISTOR LOOP FROM THE PREDICTED LOCK

def loop_run(work, header, netlist, vdd, temp, state):
    stop = LOOP_SETTLE + (LOOP_PERIODS + 4) / state["f_hz"]
    name = f"loop_t{temp}"
    deck = [
        f"kuttle-tick model: transistor loop at code {CODE}, {temp} C, from the model's lock",
        f".include {header}", f".temp {temp}", f".include {netlist}",
        kit.inline(".include spice/kuttle_tick.spice\n.include benches/divider_pins.spice\n", ROOT, work),
        f"VDD VDD 0 {vdd}",
        "XTOP T5 T4 T3 T2 T1 T0 N3 N2 N1 N0 RSTN CLK WAKE VDD 0 kuttle_tick",
        *code_pins(CODE),
        "RN3 N3 0 1k", "RN2 VDD N2 1k", "RN1 N1 0 1k", "RN0 N0 0 1k", "RRST RSTN 0 1k",
        f".ic v(xtop.vctrl)={state['vctrl']:.5f} v(xtop.xcore.nr)={state['v_r']:.5f} "
        f"v(xtop.xcore.nc)={state['v_nc']:.5f} v(xtop.xvco.a6)=0 v(xtop.xsu.p)=0",
        *clk_control(name, f"tran 20n {stop:.4e} 0 {MAX_STEP}")]
    table = clk_run(work, name, deck, f"loop at {temp} C")
    try:
        figures = freq.measure(table["time"], table["v(clk)"], vdd, LOOP_SETTLE, periods=LOOP_PERIODS,
                               min_cycles=LOOP_PERIODS, tol_pct=LOCK_TOL_PCT)
    except freq.ExtractError as error:
        sys.exit(f"model: the transistor loop at {temp} C did not lock: {error}")
    return 1e6 * figures["f_mhz"]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    if not MODEL.is_file():
        sys.exit(f"model: {MODEL} is missing")
    if not re.search(r"^\.subckt kt_core\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        sys.exit(f"model: {netlist} does not define kt_core")
    kit.spiceinit(work, ["set num_threads=1"], "model")

    # BLOCK RUNS
    r_ohm, diode_points = dc_runs(work, header, netlist, vdd)
    try:
        params = model_fit.resistor(r_ohm)
        params.update(model_fit.diode(diode_points))
    except model_fit.FitError as error:
        sys.exit(f"model: {error}")
    guess = {temp: 1 / (model_fit.resistance(params, CODE, temp) * CS_GUESS) for temp in TEMPS}
    v_start = {temp: model_fit.bias(params, vdd, model_fit.resistance(params, CODE, temp), temp)[1] for temp in TEMPS}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        curves = {temp: pool.submit(vco_run, work, header, netlist, vdd, temp) for temp in TEMPS}
        supply_curve = pool.submit(vco_run, work, header, netlist, vdd - 0.1, 27)
        vco_points = {temp: job.result() for temp, job in curves.items()}
        supply_points = supply_curve.result()
        core_points = core_pairs(pool, work, header, netlist, vdd, guess, v_start, vco_points)
        # A guess far from the balance is run again about the balance that it points to.
        balance = {temp: balance_hz(points) for temp, points in core_points.items()}
        again = {temp: f for temp, f in balance.items()
                 if not min(p[0] for p in core_points[temp]) <= f <= max(p[0] for p in core_points[temp])}
        if again:
            core_points.update(core_pairs(pool, work, header, netlist, vdd, again, v_start, vco_points))

    # FIT
    try:
        params.update(model_fit.converter(core_points, params, vdd))
        top = dict((vsg, f) for vsg, f, _ in vco_points[27])[round(vdd, 4)]
        params.update(model_fit.vco({temp: [(vsg, f) for vsg, f, _ in points[:-1]] for temp, points in vco_points.items()},
                                    {temp: model_fit.lock_hz(params, vdd, CODE, temp) for temp in TEMPS},
                                    [(vsg, f) for vsg, f, _ in supply_points[:-1]], 0.1, top))
    except model_fit.FitError as error:
        sys.exit(f"model: {error}")

    # MODEL, THEN TRANSISTORS FROM ITS LOCK
    predicted = model_runs(work, params, vdd)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {temp: pool.submit(loop_run, work, header, netlist, vdd, temp, predicted[temp]) for temp in TEMPS}
        transistors = {temp: job.result() for temp, job in jobs.items()}
    model_hz = {temp: predicted[temp]["f_hz"] for temp in TEMPS}
    try:
        worst = model_fit.agreement_pct(model_hz, transistors)
    except model_fit.FitError as error:
        sys.exit(f"model: {error}")

    print(f"f_err_pct = {worst:.4f}")
    for temp in TEMPS:
        print(f"f_model_{temp}c_mhz = {model_hz[temp] / 1e6:.6f}")
        print(f"f_transistor_{temp}c_mhz = {transistors[temp] / 1e6:.6f}")
    for key, value in sorted(params.items()):
        print(f"{key.lower()} = {value:.6g}")


if __name__ == "__main__":
    main()

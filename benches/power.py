#!/usr/bin/env python3
"""Supply power at the corner that sign-off gives, in two ngspice runs, with the divider as transistors.

The first run (benches/power_core.sp) holds kt_core's blocks, each on a supply of its own, from
the nominal lock, with the divider's gate-level netlist co-simulated and its pin capacitance on
CLK. It writes out CLK. The second run (benches/power_divider.sp) holds the divider's transistor
netlist on the kit's cells, clocked by that CLK through an ideal source. The divider loads CLK
only through its pins, which the first run holds, so the supply currents of the two runs add up.

Each run averages its currents over two whole WAKE intervals of its own WAKE. The figures count
only if the loop holds its lock in the first run and WAKE comes every 16 CLK periods, one period
wide, in both; otherwise the script exits non-zero.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuttle_tick import freq  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

CORE_DECK = ROOT / "benches" / "power_core.sp"
DIVIDER_DECK = ROOT / "benches" / "power_divider.sp"
CORE_LINES = ("bias_converter", "comparator", "ring", "restorer", "nonoverlap", "startup")
WAKE_INTERVAL = 16       # CLK periods between WAKE pulses at N = 4
CORE_SETTLE = 50e-6      # s, the first run's lock check and averages start here (power_core.sp)
REPLAY_FROM = 46e-6      # s, the second run replays the first run's CLK from here, shifted to 0
DIVIDER_START = 2e-6     # s, lock check of the replayed CLK in the second run
LOCK_TOL_PCT = 1.0       # every period in the window within this of the window's mean
LOCK_CYCLES = 50         # periods that the window must hold
PWL_TOL = 1e-3           # V, largest error of the replayed CLK against the first run's samples


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"power: {name} is not set")
    return value


def run(name, deck, work, includes, names):
    """Run one deck in work and return the figures that it echoes; exit if any is missing."""
    path = work / f"{name}.sp"
    body = deck.read_text().split("\n", 1)[1]
    path.write_text("\n".join([f"kuttle-tick power, {name} run"]
                              + [f".include {include}" for include in includes]
                              + [kit.inline(body, ROOT, work), ""]))
    log = work / f"{name}.log"
    text = kit.ngspice(path, work, log, f"power, {name} run")
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"power: the {name} run printed {line.strip()!r}, see {log}")
    missing = [item for item in names if item not in figures]
    if missing:
        sys.exit(f"power: the {name} run gave no {', '.join(missing)}, see {log}")
    return figures


def simplify(time, value, tol):
    """Indices of a piecewise-linear path through (time, value) within tol of every sample."""
    keep = np.zeros(len(time), dtype=bool)
    keep[0] = keep[-1] = True
    stack = [(0, len(time) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tol:
            middle = first + 1 + worst
            keep[middle] = True
            stack += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def write_clk(data, path, vdd, start):
    """Write the first run's CLK from the middle of its first low phase after start, shifted to 0."""
    try:
        table = freq.load(data)
        time, clk = table["time"], table["v(clk)"]
        falls = freq.edges(time, clk, 0.3 * vdd, 0.7 * vdd, rising=False)
        rises = freq.edges(time, clk, 0.3 * vdd, 0.7 * vdd)
    except (freq.ExtractError, KeyError) as error:
        sys.exit(f"power: {data}: {error}")
    fall = falls[falls > start]
    rise = rises[rises > fall[0]] if fall.size else rises[:0]
    if rise.size == 0:
        sys.exit(f"power: {data} has no whole low phase of CLK after {start} s")
    # freq.load leaves time strictly rising, so the samples after the origin follow it in order.
    origin = 0.5 * (fall[0] + rise[0])
    keep = time > origin
    shifted = np.concatenate(([0.0], time[keep] - origin))
    values = np.concatenate(([np.interp(origin, time, clk)], clk[keep]))
    points = simplify(shifted, values, PWL_TOL)
    pairs = "\n".join(f"+ {shifted[index]:.15e} {values[index]:.9e}" for index in points)
    path.write_text(f"* CLK of the first run from {origin:.9e} s, shifted to 0: "
                    f"{len(points)} points within {PWL_TOL * 1e3:g} mV of its samples\n"
                    f"VCLK CLK 0 PWL(\n{pairs}\n+ )\n")
    return len(points), shifted[-1]


def check(data, vdd, start, log, label):
    """Lock and WAKE of one run's waveform, judged by the project's frequency extractor."""
    command = [sys.executable, "-m", "kuttle_tick.freq", str(data), "--vdd", str(vdd), "--lock-flag",
               "--start", str(start), "--min-cycles", str(LOCK_CYCLES), "--tol-pct", str(LOCK_TOL_PCT),
               "--wake", "v(wake)", "--wake-interval", str(WAKE_INTERVAL), "--op-log", str(log)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or "locked = 1" not in lines:
        sys.exit(f"power: the {label} run is not locked with WAKE every {WAKE_INTERVAL} periods: "
                 + "; ".join(lines + result.stderr.splitlines()))
    return [line for line in lines if line.startswith(("f_mhz", "op_converged"))]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        sys.exit(f"power: no kit cell netlist at {cells}")
    kit.spiceinit(work, ["set num_threads=1"], "power")

    core = run("core", CORE_DECK, work, [header, netlist],
               ["wake1_s", "wake3_s"] + [f"p_{line}_uw" for line in CORE_LINES])
    core_lines = check(work / "core.dat", vdd, CORE_SETTLE, work / "core.log", "core")
    if core["wake1_s"] < CORE_SETTLE:
        sys.exit(f"power: the first run averages from {core['wake1_s']} s, before {CORE_SETTLE} s")
    points, length = write_clk(work / "core.dat", work / "clk_pwl.sp", vdd, REPLAY_FROM)
    stop = re.search(r"^tran \S+ (\S+)u\b", DIVIDER_DECK.read_text(), re.M)
    if not stop or length < float(stop.group(1)) * 1e-6:
        sys.exit(f"power: the replayed CLK lasts {length * 1e6:.2f} us, shorter than the second run")
    divider = run("divider", DIVIDER_DECK, work, [header, cells], ["wake1_s", "wake3_s", "p_divider_uw"])

    check(work / "divider.dat", vdd, DIVIDER_START, work / "divider.log", "divider")

    for line in core_lines:
        print(line)

    print(f"clk_points = {points}")
    for line in CORE_LINES:
        print(f"p_{line}_uw = {core[f'p_{line}_uw']:.6f}")
    print(f"p_divider_uw = {divider['p_divider_uw']:.6f}")
    total = sum(core[f"p_{line}_uw"] for line in CORE_LINES) + divider["p_divider_uw"]
    print(f"power_uw = {total:.6f}")


if __name__ == "__main__":
    main()

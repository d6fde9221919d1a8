#!/usr/bin/env python3
"""Draws the datasheet's curves from the benches' own outputs in a sign-off run folder.

    python3 doc/plots.py build/signoff/kuttle_tick doc

Writes f_temperature.png, f_code.png, startup.png, supply_step.png and model.png into the second folder.
"""

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 100
# The supply deck's steps (benches/supply.sp)
SUPPLY_STEPS = ((0, 0.0), (2e-6, 1.2), (200e-6, 1.2), (210e-6, 1.1), (340e-6, 1.1), (350e-6, 1.2),
                (480e-6, 1.2), (490e-6, 1.3), (620e-6, 1.3))


def fail(message):
    sys.exit(f"plots: {message}")


def only(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        fail(f"{len(found)} matches of {pattern} in {folder}, one expected")
    return found[0]


def trim_points(spec, corner):
    """{temp: {code: f_mhz}} from the trim search's log at one corner."""
    log = only(spec / "trim", f"{corner}_*") / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    points = {}
    for code, temp, f_mhz in re.findall(r"^trim: code (\d+), (\d+) C: ([0-9.]+) MHz", log.read_text(), re.M):
        points.setdefault(int(temp), {})[int(code)] = float(f_mhz)
    best = re.search(r"^code = (\d+)$", log.read_text(), re.M)
    if not points or not best:
        fail(f"{log} holds no trim runs")
    return points, int(best.group(1))


def model_points(spec, corner):
    """{temp: (model, transistors)} in MHz from the model bench's log at one corner."""
    log = only(spec / "model", f"{corner}_*") / "command.log"
    if not log.is_file():
        fail(f"{log} is missing")
    text = log.read_text()
    points = {}
    for temp, f_mhz in re.findall(r"^f_model_(\d+)c_mhz = ([0-9.]+)$", text, re.M):
        match = re.search(rf"^f_transistor_{temp}c_mhz = ([0-9.]+)$", text, re.M)
        if not match:
            fail(f"{log} has a model figure at {temp} C and no transistor figure")
        points[int(temp)] = (float(f_mhz), float(match.group(1)))
    if not points:
        fail(f"{log} holds no model figures")
    return points


def periods(path):
    if not path.is_file():
        fail(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        return [float(row["t_mid_s"]) * 1e6 for row in rows], [float(row["f_mhz"]) for row in rows]
    except (KeyError, TypeError, ValueError):
        fail(f"{path} is garbled")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def temperature(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points, best = trim_points(spec, corner)
        temps = sorted(temp for temp in points if best in points[temp])
        axes.plot(temps, [points[temp][best] for temp in temps], "o-", color=COLOURS[corner],
                  label=f"{corner}, code {best}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("f (MHz)")
    axes.set_title("Trimmed at 27 C, 1.2 V, extracted core")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "f_temperature.png")


def code(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points, _ = trim_points(spec, corner)
        codes = sorted(points[27])
        axes.plot(codes, [points[27][c] for c in codes], "o", color=COLOURS[corner], label=corner)
        # 1/f is linear in the code, so the line through the two search codes carries the rest.
        low, high = min(codes), max(codes)
        slope = (1 / points[27][high] - 1 / points[27][low]) / (high - low)
        line = list(range(64))
        axes.plot(line, [1 / (1 / points[27][low] + slope * (c - low)) for c in line], "-",
                  color=COLOURS[corner], alpha=0.4)
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("f (MHz)")
    axes.set_title("27 C, 1.2 V, extracted core")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "f_code.png")


def startup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, f_mhz = periods(spec / "startup" / corner / "periods.csv")
        axes.plot(time, f_mhz, color=COLOURS[corner], label=corner, linewidth=1)
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("f of each period (MHz)")
    axes.set_ylim(0, 3)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "startup.png")


def supply(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    time, f_mhz = periods(spec / "supply" / "slow_cold_temp_0" / "periods.csv")
    axes.plot(time, f_mhz, color=COLOURS["slow_cold"], linewidth=1)
    axes.set_xlim(150, 620)
    axes.set_ylim(0.6, 1.0)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("f of each period (MHz)")
    axes.set_title("slow_cold process, 0 C")
    supply_axes = axes.twinx()
    supply_axes.plot([t * 1e6 for t, _ in SUPPLY_STEPS], [v for _, v in SUPPLY_STEPS], color="grey",
                     linewidth=0.8)
    supply_axes.set_ylim(0.9, 1.4)
    supply_axes.set_ylabel("VDD (V)")
    axes.grid(alpha=0.3)
    save(figure, out / "supply_step.png")


def model(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = model_points(spec, corner)
        temps = sorted(points)
        axes.plot(temps, [100 * (points[temp][0] / points[temp][1] - 1) for temp in temps], "o-",
                  color=COLOURS[corner], label=corner)
    axes.axhline(0.3, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-0.3, color="black", linewidth=0.8, linestyle="--")
    axes.set_ylim(-0.4, 0.4)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Model against transistors (%)")
    axes.set_title("Code 32, 1.2 V, extracted core")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path, help="sign-off output folder of kuttle_tick.toml")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    if not spec.is_dir():
        fail(f"{spec} is missing")
    args.out.mkdir(parents=True, exist_ok=True)
    temperature(spec, args.out)
    code(spec, args.out)
    startup(spec, args.out)
    supply(spec, args.out)
    model(spec, args.out)


if __name__ == "__main__":
    main()

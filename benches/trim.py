#!/usr/bin/env python3
"""Trim search at 27 C and 1.2 V, then drift at the best code over 0, 27, 50 and 70 C."""

import concurrent.futures
import os
import pathlib
import re
import shlex
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuttle_tick import freq  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

TARGET_MHZ = 1.0
PARALLEL = 4             # ngspice runs at a time, one thread each: a code at every drift temperature
SEARCH_CODES = (16, 48)
DRIFT_TEMPS = (0, 27, 50, 70)
MAX_ROUNDS = 3           # predicted codes after the two search runs
LOOP_DECK = ROOT / "benches" / "loop.sp"
CONFIG = ROOT / "signoff" / "kuttle_tick.toml"


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim: {name} is not set")
    return value


def loop_body(work):
    """The loop deck's circuit and pins, without its title, control block and schematic kt_core."""
    text = LOOP_DECK.read_text()
    core = ".include spice/kt_core.spice\n"
    if core not in text:
        sys.exit(f"trim: {LOOP_DECK} does not include spice/kt_core.spice")
    # kt_core comes from sign-off's netlist, which holds its extraction once it is drawn.
    start = text.index(core) + len(core)
    stop = text.index(".control")
    control = text[stop:]
    tran = re.search(r"^tran .*$", control, re.M)
    if not tran:
        sys.exit("trim: the loop deck has no transient")
    settings = re.findall(r"^set .*$", control[:tran.start()], re.M)
    return kit.inline(text[start:stop], ROOT, work), settings, tran.group(0)


def loop_window():
    """Window start and lock tolerance, taken from the loop bench's own post script."""
    benches = tomllib.loads(CONFIG.read_text()).get("bench", [])
    post = next((bench.get("post", "") for bench in benches if bench.get("name") == "loop"), "")
    words = shlex.split(post)
    try:
        return float(words[words.index("--start") + 1]), float(words[words.index("--tol-pct") + 1])
    except (ValueError, IndexError):
        sys.exit(f"trim: no --start and --tol-pct in the loop bench's post script in {CONFIG}")


def with_code(body, code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} out of range 0..63")
    for bit in range(6):
        high = (code >> bit) & 1
        pin = f"T{bit}"
        body, count = re.subn(rf"^RT{bit} .*$", f"RT{bit} {'VDD ' + pin if high else pin + ' 0'} 1k", body, flags=re.M)
        if count != 1:
            raise ValueError(f"loop deck has no single RT{bit} line")
    return body


def run(code, temp, work, header, netlist):
    body, settings, tran = loop_body(work)
    name = f"code{code}_t{temp}"
    deck = work / f"{name}.sp"
    data = work / f"{name}.dat"
    deck.write_text("\n".join([
        f"kuttle-tick trim run, code {code}, {temp} C",
        f".include {header}",
        f".temp {temp}",
        f".include {netlist}",
        with_code(body, code),
        ".control",
        *settings,
        "save v(clk)",
        tran,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(clk)",
        ".endc",
        ".end",
        "",
    ]))
    kit.ngspice(deck, work, work / f"{name}.log", f"trim, code {code} at {temp} C")
    table = freq.load(data)
    vdd = float(environment("SIGNOFF_VDD"))
    start, tol_pct = loop_window()
    figures = freq.measure(table["time"], table["v(clk)"], vdd, start, tol_pct=tol_pct)
    print(f"trim: code {code}, {temp} C: {figures['f_mhz']:.6f} MHz, lock at {figures['lock_us']:.1f} us, "
          f"{figures['locked_cycles']} locked cycles", file=sys.stderr)
    return figures["f_mhz"]


def predicted_code(anchor, f_mhz, slope):
    """The code nearest the target on the line of 1/f through the anchor's frequency, within 0..63."""
    return min(63, max(0, round(anchor + (1 / TARGET_MHZ - 1 / f_mhz) / slope)))


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    work = pathlib.Path(environment("SIGNOFF_DIR"))
    if not re.search(r"^\.subckt kt_core\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        sys.exit(f"trim: {netlist} does not define kt_core")
    kit.spiceinit(work, ["set num_threads=1"], "trim")

    # TRIM SEARCH
    # 1/f is linear in the code, so two runs give the line. The code that it predicts runs at once at
    # every temperature of the drift. Its own frequency then gives the line a second point near the
    # target; a code that this predicts and that has not run yet runs too, at every temperature,
    # until the prediction names a code that has run. The best code run at 27 C is kept.
    measured = {}
    by_code = {}
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        runs = {code: pool.submit(run, code, 27, work, header, netlist) for code in SEARCH_CODES}
        measured.update({code: job.result() for code, job in runs.items()})
        low, high = SEARCH_CODES
        slope = (1 / measured[high] - 1 / measured[low]) / (high - low)
        if slope <= 0:
            sys.exit(f"trim: 1/f does not rise with the code ({measured})")
        anchor = low
        for _ in range(MAX_ROUNDS):
            code = predicted_code(anchor, measured[anchor], slope)
            if code in by_code:
                break
            # A search code keeps the run that it had at 27 C.
            known = {27: measured[code]} if code in measured else {}
            runs = {temp: pool.submit(run, code, temp, work, header, netlist)
                    for temp in DRIFT_TEMPS if temp not in known}
            by_code[code] = known | {temp: job.result() for temp, job in runs.items()}
            measured[code] = by_code[code][27]
            anchor = code
        else:
            sys.exit(f"trim: the prediction did not settle on a code in {MAX_ROUNDS} rounds ({measured})")
    best = min(by_code, key=lambda code: abs(by_code[code][27] - TARGET_MHZ))
    by_temp = by_code[best]

    print(f"code = {best}")
    print(f"f_best_mhz = {measured[best]:.6f}")
    print(f"f_err_pct = {100 * abs(measured[best] - TARGET_MHZ) / TARGET_MHZ:.4f}")
    print(f"drift_pct = {freq.drift_pct(by_temp, 27):.4f}")
    for temp in DRIFT_TEMPS:
        print(f"f_{temp}c_mhz = {by_temp[temp]:.6f}")


if __name__ == "__main__":
    main()

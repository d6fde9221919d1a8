import argparse
import math
import re
import sys
import traceback

import numpy as np


class ExtractError(ValueError):
    """The waveform or the request cannot be measured."""


class NoLock(ExtractError):
    """The waveform is valid, but the loop is not locked for the cycles asked."""


# WAVEFORM FILES

def load(path, scale="time"):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array.

    The first column is the analysis's scale (time, frequency or a DC sweep), which must rise.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractError(f"{path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ExtractError(f"{path}: not a text file") from None

    rows = [(number, line.split())
            for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ExtractError(f"{path}: empty file")

    header_number, names = rows[0]
    if names[0] != scale:
        raise ExtractError(
            f"{path}:{header_number}: header must start with {scale}, found {names[0]!r}")
    if len(set(names)) != len(names):
        raise ExtractError(
            f"{path}:{header_number}: repeated vector name (was wr_singlescale set?)")
    rows = rows[1:]
    if not rows:
        raise ExtractError(f"{path}: no data rows")

    values = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise ExtractError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for column, field in enumerate(fields):
            try:
                values[index, column] = float(field)
            except ValueError:
                raise ExtractError(
                    f"{path}:{number}: {names[column]} is not a number: {field!r}") from None

    finite = np.isfinite(values)
    if not finite.all():
        index, column = np.argwhere(~finite)[0]
        raise ExtractError(
            f"{path}:{rows[index][0]}: {names[column]} is not finite")

    # ngspice can write a breakpoint twice. A row that repeats the previous scale
    # value exactly is dropped (the first sample is kept), and any other step that
    # is not forward is an error.
    step = np.diff(values[:, 0])
    if (step < 0).any():
        index = int(np.flatnonzero(step < 0)[0]) + 1
        raise ExtractError(f"{path}:{rows[index][0]}: {scale} goes backwards")
    values = values[np.concatenate(([True], step > 0))]

    return {name: values[:, column].copy() for column, name in enumerate(names)}


# EDGES AND PERIODS

def edges(t, v, low, high, rising=True):
    """Times of the edges that swing from below low to above high (or back)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ExtractError("time and signal must be 1-D arrays of the same length")
    if not low < high:
        raise ExtractError(f"low threshold {low} must be below high threshold {high}")
    if not rising:
        v, low, high = -v, -high, -low
    middle = 0.5 * (low + high)

    level = np.zeros(v.size, dtype=np.int8)
    level[v < low] = -1
    level[v > high] = 1
    marked = np.flatnonzero(level)
    states = level[marked]
    arrivals = marked[1:][(states[:-1] == -1) & (states[1:] == 1)]

    # Ripple can cross the middle several times on the way up. The last upward
    # crossing before the high threshold is the one that lies on the real edge,
    # and there is always one after the sample that was below low.
    crossings = np.flatnonzero((v[:-1] < middle) & (v[1:] >= middle))
    last = crossings[np.searchsorted(crossings, arrivals) - 1]
    fraction = (middle - v[last]) / (v[last + 1] - v[last])
    return t[last] + fraction * (t[last + 1] - t[last])


def periods(edge_times):
    """Mid times and lengths of the periods between successive edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    return 0.5 * (edge_times[:-1] + edge_times[1:]), np.diff(edge_times)


def _between(edge_times, start, stop):
    """Indices of the periods with both edges in [start, stop]."""
    stop = np.inf if stop is None else stop
    return np.flatnonzero((edge_times[:-1] >= start) & (edge_times[1:] <= stop))


# LOCK

def lock_time(t_mid, per, tol_pct, final_periods):
    """Mid time of the first period of the final run within tol_pct of the last mean."""
    t_mid = np.asarray(t_mid, dtype=float)
    per = np.asarray(per, dtype=float)
    final_periods = int(final_periods)
    if final_periods < 1:
        raise ExtractError("final_periods must be at least 1")
    if per.size < final_periods:
        raise NoLock(f"{per.size} periods, {final_periods} needed for the reference")

    reference = per[-final_periods:].mean()
    outside = np.flatnonzero(np.abs(per - reference) > tol_pct / 100 * reference)
    first = int(outside[-1]) + 1 if outside.size else 0
    if per.size - first < final_periods:
        raise NoLock(
            f"only the last {per.size - first} periods stay within {tol_pct}% "
            f"of the mean of the last {final_periods}")
    return float(t_mid[first])


def measure(t, v, vdd, start, stop=None, min_cycles=50, tol_pct=0.5, periods=None):
    """Locked frequency over a window of rising CLK edges."""
    if not vdd > 0:
        raise ExtractError(f"vdd must be positive, got {vdd}")
    rising = edges(t, v, 0.3 * vdd, 0.7 * vdd)
    middles = 0.5 * (rising[:-1] + rising[1:])
    lengths = np.diff(rising)

    chosen = _between(rising, start, stop)
    if periods is not None:
        if chosen.size < periods:
            raise NoLock(f"{chosen.size} periods in the window, {periods} asked")
        chosen = chosen[chosen.size - periods:]
    if chosen.size < min_cycles:
        raise NoLock(f"{chosen.size} periods in the window, at least {min_cycles} needed")

    window = lengths[chosen]
    mean = window.mean()
    spread = 100 * np.max(np.abs(window - mean)) / mean
    if spread > tol_pct:
        raise NoLock(
            f"a period in the window is {spread:.3g}% from the window mean, "
            f"limit {tol_pct}%")

    # The lock reference is the window itself, so the lock time can never fall
    # after the window start. Periods after the window are left out because a
    # bench can change its conditions once the window has closed.
    last = int(chosen[-1])
    locked_at = lock_time(middles[:last + 1], lengths[:last + 1], tol_pct, chosen.size)
    first_locked = int(np.searchsorted(middles, locked_at))
    return {
        "f_mhz": 1e-6 / mean,
        "lock_us": locked_at * 1e6,
        "locked_cycles": last - first_locked + 1,
        "cycles": int(chosen.size),
    }


# PLATEAU FIGURES

def _plateaus(f_by_key, ref):
    if not f_by_key:
        raise ExtractError("no frequencies given")
    if ref not in f_by_key:
        raise ExtractError(f"reference {ref!r} is not among {sorted(map(str, f_by_key))}")
    values = np.array([float(value) for value in f_by_key.values()])
    if not (np.isfinite(values) & (values > 0)).all():
        raise ExtractError("frequencies must be finite and positive")
    return values, float(f_by_key[ref])


def line_pct(f_by_name, ref):
    """Full spread of the plateau frequencies in percent of the reference one."""
    values, reference = _plateaus(f_by_name, ref)
    return float(100 * (values.max() - values.min()) / reference)


def drift_pct(f_by_temp, ref):
    """Largest deviation from the reference temperature in percent."""
    values, reference = _plateaus(f_by_temp, ref)
    return float(100 * np.max(np.abs(values - reference)) / reference)


# TRANSIENT RESPONSE

def settle_time(t_mid, per, t0, tol_pct=1.0, final_periods=20):
    """Time in us from t0 until every later period is within tol_pct of the final one."""
    settled = lock_time(t_mid, per, tol_pct, final_periods)
    return max(0.0, settled - t0) * 1e6


def recovery_time(t_mid, per, t0, stop, f_final, tol_pct=1.0):
    """Time in us from t0 until every later period up to stop is within tol_pct of f_final."""
    t_mid = np.asarray(t_mid, dtype=float)
    per = np.asarray(per, dtype=float)
    if not (math.isfinite(f_final) and f_final > 0):
        raise ExtractError("final frequency must be finite and positive")
    chosen = (t_mid > t0) & (t_mid <= stop)
    if not chosen.any():
        raise ExtractError(f"no periods between {t0} s and {stop} s")
    middles, lengths = t_mid[chosen], per[chosen]
    outside = np.abs(1 / lengths - f_final) > tol_pct / 100 * f_final
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == outside.size - 1:
        raise NoLock(f"still outside {tol_pct}% of {f_final * 1e-6:.6g} MHz at {stop} s")
    return float((middles[last] + lengths[last] / 2 - t0) * 1e6)


def overshoot_pct(t_mid, per, t_step, pre_periods=20, final_periods=20):
    """Peak frequency excursion past the final value in percent of the step."""
    t_mid = np.asarray(t_mid, dtype=float)
    frequency = 1 / np.asarray(per, dtype=float)
    before = frequency[t_mid < t_step]
    after = frequency[t_mid > t_step]
    if before.size < pre_periods:
        raise ExtractError(f"{before.size} periods before the step, {pre_periods} needed")
    if after.size < final_periods:
        raise ExtractError(f"{after.size} periods after the step, {final_periods} needed")

    initial = before[-pre_periods:].mean()
    final = after[-final_periods:].mean()
    step = final - initial
    if abs(step) < 0.005 * final:
        raise ExtractError(
            f"frequency moves {100 * step / final:.3g}% across the step, "
            "too little to judge an overshoot")
    return max(0.0, float(100 * np.max((after - final) / step)))


# WAKE

def _wake_verdict(t, clk, wake, vdd, start, interval):
    low, high = 0.3 * vdd, 0.7 * vdd
    ticks = edges(t, clk, low, high)
    rises = edges(t, wake, low, high)
    falls = edges(t, wake, low, high, rising=False)
    rises = rises[rises > start]
    if rises.size < 3:
        return False, f"{rises.size} WAKE pulses after {start} s, at least 3 needed"

    # A pulse must hold exactly one CLK rising edge and last about one CLK
    # period. The width check catches a pulse gated by CLK, which can still
    # hold one edge.
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        fall = later[0]
        held = np.flatnonzero((ticks > rise) & (ticks <= fall))
        if held.size != 1:
            return False, f"WAKE pulse at {rise * 1e6:.4f} us holds {held.size} CLK edges"
        tick = int(held[0])
        if tick > 0:
            local = ticks[tick] - ticks[tick - 1]
        elif tick + 1 < ticks.size:
            local = ticks[tick + 1] - ticks[tick]
        else:
            return False, "too few CLK edges to judge the WAKE width"
        if abs(fall - rise - local) > 0.25 * local:
            return False, (
                f"WAKE pulse at {rise * 1e6:.4f} us is {(fall - rise) / local:.3g} "
                "CLK periods wide")

    counts = np.searchsorted(ticks, rises, side="right")
    gaps = np.diff(counts)
    wrong = np.flatnonzero(gaps != interval)
    if wrong.size:
        index = int(wrong[0])
        return False, (
            f"WAKE pulses at {rises[index] * 1e6:.4f} us and {rises[index + 1] * 1e6:.4f} us "
            f"are {gaps[index]} CLK periods apart, {interval} expected")
    return True, f"{gaps.size} WAKE intervals of {interval} CLK periods"


def wake_check(t, clk, wake, vdd, start, interval):
    """True when every WAKE pulse after start is one CLK period wide and interval apart."""
    return _wake_verdict(t, clk, wake, vdd, start, interval)[0]


# COMMAND LINE

# START FROM A SET STATE

def operating_point_converged(log_text):
    """True when ngspice solved the operating point, False when it fell back to a transient one."""
    if "Transient op started" in log_text:
        return False
    if "Initial Transient Solution" not in log_text:
        raise ExtractError("the log holds no operating point of a transient")
    return True


def held_error_mv(t, v, at, value):
    """How far v is from value at time at, in mV."""
    if not t[0] <= at <= t[-1]:
        raise ExtractError(f"{at} s is outside the record ({t[0]} to {t[-1]} s)")
    return 1e3 * abs(float(np.interp(at, t, v)) - value)


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def _window(text):
    parts = text.rsplit(":", 2)
    if len(parts) != 3 or not re.fullmatch(r"\w+", parts[0]):
        raise argparse.ArgumentTypeError(f"expected NAME:START:STOP, got {text!r}")
    try:
        start, stop = _finite(parts[1]), _finite(parts[2])
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError(f"bad times in window {text!r}") from None
    if not start < stop:
        raise argparse.ArgumentTypeError(f"window {text!r} ends before it starts")
    return parts[0], start, stop


def _recover(text):
    parts = text.rsplit(":", 1)
    if len(parts) != 2 or not re.fullmatch(r"\w+", parts[0]):
        raise argparse.ArgumentTypeError(f"expected NAME:T0, got {text!r}")
    try:
        return parts[0], _finite(parts[1])
    except (ValueError, argparse.ArgumentTypeError):
        raise argparse.ArgumentTypeError(f"bad time in {text!r}") from None


def _held(text):
    name, sep, value = text.rpartition("=")
    if not sep or not name:
        raise argparse.ArgumentTypeError(f"expected VECTOR=VOLTS, got {text!r}")
    return name, _finite(value)


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m kuttle_tick.freq",
        description="Frequency figures of an ngspice wrdata waveform, "
                    "printed as 'name = number' lines.")
    parser.add_argument("file", help="wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("--signal", default="v(clk)", help="clock vector (default v(clk))")
    parser.add_argument("--vdd", type=_finite, required=True, help="supply in V, sets 30/70%% thresholds")
    parser.add_argument("--start", type=_finite, default=0.0, help="window start in s (default 0)")
    parser.add_argument("--stop", type=_finite, help="window stop in s (default end of record)")
    parser.add_argument("--min-cycles", type=int, default=50, help="periods needed in the window (50)")
    parser.add_argument("--tol-pct", type=_finite, default=0.5, help="lock tolerance in %% (0.5)")
    parser.add_argument("--periods", type=int, help="use the last N periods ending at --stop")
    parser.add_argument("--lock-flag", action="store_true",
                        help="loop bench mode, prints locked = 1 or 0")
    parser.add_argument("--wake", help="WAKE vector checked in --lock-flag mode")
    parser.add_argument("--wake-interval", type=int, help="CLK periods between WAKE pulses")
    parser.add_argument("--window", type=_window, action="append", default=[],
                        metavar="NAME:START:STOP", help="plateau window, repeatable")
    parser.add_argument("--ref", help="window that line_pct is relative to")
    parser.add_argument("--recover", type=_recover, action="append", default=[], metavar="NAME:T0",
                        help="time from T0 until f stays within --tol-settle-pct of window NAME")
    parser.add_argument("--settle", action="store_true", help="print settle_us from --t0")
    parser.add_argument("--t0", type=_finite, help="settling reference time in s")
    parser.add_argument("--tol-settle-pct", type=_finite, default=1.0,
                        help="settling tolerance in %% (1)")
    parser.add_argument("--step", type=_finite, help="trim step time in s, prints overshoot_pct")
    parser.add_argument("--op-log", metavar="FILE",
                        help="ngspice log; fails unless the transient's operating point converged")
    parser.add_argument("--held", type=_held, action="append", default=[], metavar="VECTOR=VOLTS",
                        help="vector that must still be within --held-tol-mv of VOLTS at --held-at")
    parser.add_argument("--held-at", type=_finite, default=1e-6, help="time of the --held check (1 us)")
    parser.add_argument("--held-tol-mv", type=_finite, default=1.0, help="--held tolerance in mV (1)")
    parser.add_argument("--per-period", metavar="FILE.csv",
                        help="write mid time and frequency of every period")
    return parser


def _check_options(parser, args):
    if not args.vdd > 0:
        parser.error("--vdd must be positive")
    if args.min_cycles < 1:
        parser.error("--min-cycles must be at least 1")
    if not args.tol_pct > 0 or not args.tol_settle_pct > 0:
        parser.error("tolerances must be positive")
    if args.periods is not None and args.periods < 1:
        parser.error("--periods must be at least 1")
    if args.stop is not None and not args.start < args.stop:
        parser.error("--stop must be after --start")
    if (args.wake is None) != (args.wake_interval is None):
        parser.error("--wake and --wake-interval go together")
    if args.wake is not None and not args.lock_flag:
        parser.error("--wake needs --lock-flag")
    if args.wake_interval is not None and args.wake_interval < 2:
        parser.error("--wake-interval must be at least 2")
    names = [name for name, _, _ in args.window]
    if len(set(names)) != len(names):
        parser.error("window names must be unique")
    if args.ref is not None and args.ref not in names:
        parser.error(f"--ref {args.ref} is not a window name")
    for name, t0 in args.recover:
        window = next((window for window in args.window if window[0] == name), None)
        if window is None:
            parser.error(f"--recover {name} is not a window name")
        if not t0 < window[1]:
            parser.error(f"--recover {name} starts after its window does")
    if len({name for name, _ in args.recover}) != len(args.recover):
        parser.error("--recover names must be unique")
    if args.settle != (args.t0 is not None):
        parser.error("--settle and --t0 go together")
    if not args.held_tol_mv > 0:
        parser.error("--held-tol-mv must be positive")
    if len({name for name, _ in args.held}) != len(args.held):
        parser.error("--held vectors must be unique")


def _vector(data, name):
    if name not in data or name == "time":
        vectors = ", ".join(key for key in data if key != "time")
        raise ExtractError(f"no vector {name!r} in the file (has {vectors})")
    return data[name]


def _write_per_period(path, middles, lengths):
    table = np.column_stack((middles, 1e-6 / lengths)) if lengths.size else np.empty((0, 2))
    np.savetxt(path, table, fmt="%.10g", delimiter=",", header="t_mid_s,f_mhz", comments="")


def _figures(args):
    data = load(args.file)
    t = data["time"]
    clock = _vector(data, args.signal)
    wake = _vector(data, args.wake) if args.wake is not None else None
    rising = edges(t, clock, 0.3 * args.vdd, 0.7 * args.vdd)
    middles, lengths = periods(rising)
    if args.per_period:
        _write_per_period(args.per_period, middles, lengths)

    figures = []
    if args.op_log is not None:
        try:
            log_text = open(args.op_log, errors="replace").read()
        except OSError as error:
            raise ExtractError(f"cannot read the log: {error}") from error
        if not operating_point_converged(log_text):
            raise ExtractError("the operating point did not converge (ngspice started a transient op)")
        figures.append(("op_converged", 1))
    if args.held:
        errors = [held_error_mv(t, _vector(data, name), args.held_at, value) for name, value in args.held]
        worst = max(errors)
        if worst > args.held_tol_mv:
            name = args.held[errors.index(worst)][0]
            raise ExtractError(f"{name} is {worst:.3g} mV from its set value at {args.held_at} s")
        figures.append(("held_error_mv", worst))

    window_kwargs = dict(min_cycles=args.min_cycles, tol_pct=args.tol_pct, periods=args.periods)

    if args.lock_flag:
        try:
            result = measure(t, clock, args.vdd, args.start, args.stop, **window_kwargs)
        except NoLock as error:
            print(f"not locked: {error}", file=sys.stderr)
            result = None
        if result is not None and wake is not None:
            passed, reason = _wake_verdict(
                t, clock, wake, args.vdd, args.start, args.wake_interval)
            print(f"wake check: {reason}", file=sys.stderr)
            if not passed:
                result = None
        if result is None:
            figures.append(("locked", 0))
        else:
            figures += [(name, result[name]) for name in ("f_mhz", "lock_us", "locked_cycles")]
            figures.append(("locked", 1))
    elif not (args.window or args.settle or args.step is not None):
        result = measure(t, clock, args.vdd, args.start, args.stop, **window_kwargs)
        figures += list(result.items())

    if args.window:
        plateaus = {}
        for name, start, stop in args.window:
            plateaus[name] = measure(t, clock, args.vdd, start, stop, **window_kwargs)["f_mhz"]
            figures.append((f"f_mhz_{name}", plateaus[name]))
        if args.ref is not None:
            figures.append(("line_pct", line_pct(plateaus, args.ref)))
        stops = {name: stop for name, _, stop in args.window}
        recoveries = [recovery_time(middles, lengths, t0, stops[name], plateaus[name] * 1e6,
                                    tol_pct=args.tol_settle_pct)
                      for name, t0 in args.recover]
        figures += [(f"recover_us_{name}", value) for (name, _), value in zip(args.recover, recoveries)]
        if recoveries:
            figures.append(("recover_us", max(recoveries)))

    chosen = _between(rising, args.start, args.stop)
    if args.settle:
        figures.append(("settle_us", settle_time(
            middles[chosen], lengths[chosen], args.t0, tol_pct=args.tol_settle_pct)))
    if args.step is not None:
        figures.append(("overshoot_pct", overshoot_pct(
            middles[chosen], lengths[chosen], args.step)))
    return figures


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return np.format_float_positional(float(value), precision=7, unique=False,
                                      fractional=False, trim="0")


def main(argv=None):
    parser = _parser()
    args = parser.parse_args(argv)
    _check_options(parser, args)
    try:
        figures = _figures(args)
    except NoLock as error:
        print(f"{args.file}: not locked: {error}", file=sys.stderr)
        return 2
    except ExtractError as error:
        print(f"{args.file}: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 1

    # Figures are printed only once every one of them is known, so a failure
    # never leaves a partial set on stdout.
    sys.stdout.write("".join(f"{name} = {_format(value)}\n" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

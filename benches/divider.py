import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
MODEL = "rtl/kuttle_tick_model.sv"
TESTS = {"bench": ("benches/divider_bench.sv", "divider_bench"),
         "reset": ("benches/divider_reset.sv", "divider_reset")}
DESIGNS = {"rtl": ["rtl/kt_divider.sv"],
           "gates": ["build/divider/kt_divider.v", CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]}
RUN_SECONDS = 120   # a bench run takes about 8 s, a reset test under 1 s
SHOWN = 50          # failures that each bench prints in full


class LogError(Exception):
    pass


def sources(root):
    """Every file that the four runs compile, or exit naming the first one missing."""
    model = root / MODEL
    if not model.is_file():
        sys.exit(f"divider: {MODEL} is missing; the bench clocks the divider from the clock's model")
    files = {}
    for test, (bench, _) in TESTS.items():
        for design, design_files in DESIGNS.items():
            paths = [root / bench, model] + [root / path for path in design_files]
            for path in paths:
                if not path.is_file():
                    hint = ", run `make all` first" if path.suffix == ".v" and "build" in path.parts else ""
                    sys.exit(f"divider: {path} is missing{hint}")
            files[test, design] = paths
    return files


def parse(text):
    """Failures and checks from one run's log; LogError if the log is not a whole run."""
    counts = {}
    for name in ("checks", "failures"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise LogError(f"{len(found)} lines of {name}, expected one")
        counts[name] = int(found[0])
    if counts["checks"] == 0:
        raise LogError("no check ran")
    if counts["failures"] > counts["checks"]:
        raise LogError("more failures than checks")
    shown = len(re.findall(r"^FAIL ", text, re.M))
    if shown != min(counts["failures"], SHOWN):
        raise LogError(f"{shown} FAIL lines for {counts['failures']} failures")
    if not re.search(r"\$finish called", text) or re.search(r"^FATAL", text, re.M):
        raise LogError("the run did not reach its end")
    return counts["failures"], counts["checks"]


def judge(log):
    if not log.is_file():
        raise LogError("no log")
    return parse(log.read_text(errors="replace"))


def compile_run(work, name, top, paths):
    program = work / f"{name}.vvp"
    log = work / f"{name}.compile.log"
    program.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches"), "-o", str(program), "-s", top] + [str(path) for path in paths],
                                cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not program.is_file():
        # The kit's models draw "sorry" notes about ifnone paths, which are harmless.
        notes = [line for line in log.read_text().splitlines() if "ifnone" not in line]
        sys.exit(f"divider: {name} does not compile, see {log}\n" + "\n".join(notes[:20]))
    return program


def simulate(work, name, program):
    log = work / f"{name}.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["vvp", "-n", str(program)], cwd=work, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        sys.exit(f"divider: {name} did not finish in {RUN_SECONDS} s, see {log}")
    if result.returncode != 0:
        sys.exit(f"divider: {name} stopped with exit code {result.returncode}, see {log}")
    try:
        return judge(log)
    except LogError as error:
        sys.exit(f"divider: {name} log {log} cannot be read: {error}")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "divider" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    total = 0
    for (test, design), paths in sources(ROOT).items():
        name = f"{test}_{design}"
        program = compile_run(work, name, TESTS[test][1], paths)
        failures, checks = simulate(work, name, program)
        print(f"divider: {test} on {design}, {failures} of {checks} checks failed")
        total += failures
    print(f"failures = {total}")


if __name__ == "__main__":
    main()

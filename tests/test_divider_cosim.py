import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kuttle_tick import freq  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

COSIM = ROOT / "benches" / "divider_cosim.spice"
COMPILED = ROOT / "build" / "divider" / "kt_divider_cosim.vvp"
VDD = 1.2

DECK = """divider co-simulation at N = {interval_log2}
.param vdd={vdd}
.include {subcircuit}
VDD VDD 0 {{vdd}}
VCLK CLK_SOURCE 0 PULSE(0 {{vdd}} 1u 20n 20n 0.48u 1u)
RCLK CLK_SOURCE CLK 1k
VRST RST_SOURCE 0 PULSE(0 {{vdd}} {release} 20n 20n 1 2)
RRST RST_SOURCE RST_N 1k
{pins}
XDIV CLK RST_N N3 N2 N1 N0 WAKE VDD 0 kt_divider
.control
set num_threads=1
tran 5n {stop}
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(clk) v(wake)
.endc
.end
"""


def simulate(tmp_path, code, release=3.2e-6, stop=120e-6):
    if not COMPILED.is_file():
        pytest.fail(f"{COMPILED.relative_to(ROOT)} is missing, run `make all` first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")

    # The subcircuit names the compiled netlist through a link in the run folder, as the command
    # benches do, since ngspice lowercases the path.
    subcircuit = tmp_path / "divider_cosim.spice"
    subcircuit.write_text(kit.cosim_links(COSIM.read_text(), ROOT, tmp_path).replace("$ROOT", str(ROOT)))
    pins = "\n".join(f"RN{bit} {'VDD' if code >> bit & 1 else '0'} N{bit} 1k" for bit in range(4))
    deck = tmp_path / "divider.sp"
    deck.write_text(DECK.format(interval_log2=code, vdd=VDD, subcircuit=subcircuit,
                                release=release, pins=pins, stop=stop))

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "rror" not in log, log
    return freq.load(tmp_path / "divider.dat")


def test_wake_every_16_periods_at_code_4(tmp_path):
    data = simulate(tmp_path, 4)
    passed, reason = freq._wake_verdict(
        data["time"], data["v(clk)"], data["v(wake)"], VDD, 10e-6, 16)
    assert passed, reason


def test_wake_every_32_periods_at_code_5(tmp_path):
    data = simulate(tmp_path, 5, stop=200e-6)
    passed, reason = freq._wake_verdict(
        data["time"], data["v(clk)"], data["v(wake)"], VDD, 90e-6, 32)
    assert passed, reason


def test_no_wake_while_held_in_reset(tmp_path):
    data = simulate(tmp_path, 4, release=1.0, stop=60e-6)
    assert data["v(wake)"].max() < 0.1 * VDD


def test_cosim_program_is_named_by_a_lowercase_link(tmp_path):
    text = '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/divider/Kt_Divider.vvp"]\n'
    root = tmp_path / "Project"
    work = tmp_path / "run"
    work.mkdir()
    linked = kit.cosim_links(text, root, work)
    assert 'sim_args=["./kt_divider.vvp"]' in linked
    assert (work / "kt_divider.vvp").readlink() == root / "build/divider/Kt_Divider.vvp"
    # A second deck in the same folder reuses the link, and a clash is refused.
    assert kit.cosim_links(text, root, work) == linked
    with pytest.raises(SystemExit):
        kit.cosim_links(text, tmp_path / "Other", work)

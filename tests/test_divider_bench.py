import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402

CLEAN = """7 to 8: pins moved before the sampling edge 0 16 16 16 0
8 to 7: pins moved before the sampling edge 0 16 16 16 0
98792 CLK periods, 1077 WAKE pulses
checks = 99936
failures = 0
benches/divider_bench.sv:300: $finish called at 105704625710 (1ps)
"""

FAILED = """FAIL edge 152, 159.564 us: interval 32 periods, expected 16 (old 16, new 32, new from edge 128)
FAIL edge 7352, 7863.823 us: interval 1024 periods, expected 16 (old 16, new 1024, new from edge 6336)
98792 CLK periods, 1077 WAKE pulses
checks = 99936
failures = 2
benches/divider_bench.sv:300: $finish called at 105704625710 (1ps)
"""


def test_clean_log():
    assert divider.parse(CLEAN) == (0, 99936)


def test_failed_log():
    assert divider.parse(FAILED) == (2, 99936)


def test_failures_beyond_those_shown():
    lines = [f"FAIL edge {edge}, 1.000 us: WAKE is X or Z" for edge in range(divider.SHOWN)]
    text = "\n".join(lines) + "\nchecks = 500\nfailures = 120\nx.sv:9: $finish called at 1 (1ps)\n"
    assert divider.parse(text) == (120, 500)


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("failures = 0\n", ""),
    CLEAN.replace("checks = 99936\n", ""),
    CLEAN.replace("failures = 0", "failures = x"),
    CLEAN.replace("failures = 0", "failures = 0\nfailures = 0"),
    CLEAN.replace("checks = 99936", "checks = 0"),
    CLEAN.replace("$finish called", "stopped"),
    FAILED.replace("failures = 2", "failures = 3"),
    FAILED.replace("failures = 2", "failures = 0"),
    CLEAN + "FATAL: benches/divider_bench.sv:304: divider bench still running\n",
    CLEAN[:len(CLEAN) // 2],
])
def test_garbled_log_fails(text):
    with pytest.raises(divider.LogError):
        divider.parse(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(divider.LogError):
        divider.judge(tmp_path / "bench_rtl.log")


def test_missing_model_stops_the_command(tmp_path):
    with pytest.raises(SystemExit) as stop:
        divider.sources(tmp_path)
    assert "kuttle_tick_model.sv" in str(stop.value.code)

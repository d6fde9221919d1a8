"""The trim search's choice of codes, with the loop runs replaced by a law of 1/f in the code."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

LSB = 0.00816          # unit resistance over R0, as the array is drawn


def law(f32, bump=None):
    """f at a code and temperature: R0 + code units, a small temperature slope, and an optional
    extra factor on single codes."""
    def f_mhz(code, temp):
        f = f32 * (1 + LSB * 32) / (1 + LSB * code) * (1 + 1e-5 * (temp - 27))
        return f * (bump or {}).get(code, 1.0)
    return f_mhz


def search(monkeypatch, tmp_path, f_mhz):
    """Put the law in place of trim.run; the list that the runs made will fill."""
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt kt_core a b\n.ends\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", str(netlist)),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("PDK_ROOT", "/opt/pdk")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim.kit, "spiceinit", lambda *args: None)
    runs = []

    def run(code, temp, work, header, netlist):
        runs.append((code, temp))
        return f_mhz(code, temp)

    monkeypatch.setattr(trim, "run", run)
    return runs


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_predicted_code_runs_at_every_temperature(monkeypatch, tmp_path, capsys):
    runs = search(monkeypatch, tmp_path, law(1.066155))
    trim.main()
    figures = printed(capsys)
    assert figures["code"] == "42"
    assert sorted(runs) == [(16, 27), (42, 0), (42, 27), (42, 50), (42, 70), (48, 27)]


def test_code_past_the_array_stops_at_63(monkeypatch, tmp_path, capsys):
    runs = search(monkeypatch, tmp_path, law(1.46793))
    trim.main()
    assert printed(capsys)["code"] == "63"
    assert len(runs) == 6


def test_a_code_off_the_line_brings_its_neighbour(monkeypatch, tmp_path, capsys):
    # Code 42 runs 0.6 % fast, so its own frequency names 43, which then runs as well.
    runs = search(monkeypatch, tmp_path, law(1.066155, bump={42: 1.006}))
    trim.main()
    figures = printed(capsys)
    assert figures["code"] == "43"
    assert {code for code, _ in runs} == {16, 42, 43, 48}
    assert len(runs) == 10


def test_a_search_code_does_not_run_twice_at_27_c(monkeypatch, tmp_path, capsys):
    runs = search(monkeypatch, tmp_path, law(1.1036))
    trim.main()
    assert printed(capsys)["code"] == "48"
    assert runs.count((48, 27)) == 1


def test_frequency_falling_with_the_code_fails(monkeypatch, tmp_path):
    search(monkeypatch, tmp_path, lambda code, temp: 0.5 + 0.01 * code)
    with pytest.raises(SystemExit, match="does not rise"):
        trim.main()

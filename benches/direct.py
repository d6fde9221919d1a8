#!/usr/bin/env python3
"""Run one bench of the sign-off configuration at tt, 27 C, 1.2 V with plain ngspice, outside
sign-off's time limits, then its own post script.

Used by `make power`, whose deck needs longer than sign-off gives it. The header is what the
configuration states: the kit's typical corner libraries, its [spice] options and init lines,
and the cells from spice/. The deck's and the post script's output land in OUT.
"""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import kit  # noqa: E402

CONFIG = ROOT / "signoff" / "kuttle_tick.toml"
VDD, TEMP = "1.2", "27"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: direct.py BENCH OUT")
    name, out = sys.argv[1], pathlib.Path(sys.argv[2]).resolve()
    config = tomllib.loads(CONFIG.read_text())
    bench = next((entry for entry in config.get("bench", []) if entry.get("name") == name), None)
    if not bench or "deck" not in bench:
        sys.exit(f"direct: {CONFIG} has no deck bench named {name}")
    deck = ROOT / bench["deck"]
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        sys.exit(f"direct: no kit models under {models}")
    spice = config.get("spice", {})
    cells = config.get("library", {}).get("cells", [])
    out.mkdir(parents=True, exist_ok=True)
    kit.spiceinit(out, spice.get("init", []), "direct")

    lines = deck.read_text().splitlines()
    body = [re.sub(r"^\.include (spice|build)/", rf".include {ROOT}/\1/", line) for line in lines[1:]]
    header = [
        lines[0],
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".param vdd={VDD}",
        f".temp {TEMP}",
        f".option {spice.get('options', '')}",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ] + [f".include {ROOT}/spice/{cell}.spice" for cell in cells]
    (out / "run.sp").write_text("\n".join(header + body) + "\n")
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|timestep too small|simulation interrupted", text, re.I | re.M):
        sys.exit(f"direct: ngspice failed, see {out / 'run.log'}")
    print("\n".join(line for line in text.splitlines() if re.match(r"^[a-z_0-9]+ = ", line)))
    if bench.get("post"):
        env = os.environ | {"SIGNOFF_DIR": str(out), "SIGNOFF_VDD": VDD, "SIGNOFF_TEMP": TEMP, "SIGNOFF_CORNER": "tt"}
        sys.exit(subprocess.run(bench["post"], shell=True, cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()

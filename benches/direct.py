#!/usr/bin/env python3
"""Run one bench deck at tt, 27 C, 1.2 V with plain ngspice, outside signoff's time limits.

Used by `make power`, whose deck needs longer than sign-off gives it. The header is what the
sign-off configuration states: the kit's corner libraries, its [spice] options and init lines,
and the cells from spice/. The deck's printed figures land in OUT/run.log.
"""

import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("kt_bias", "kt_rtrim", "kt_comparator", "kt_vco", "kt_nonoverlap", "kt_f2i")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: direct.py DECK OUT")
    deck, out = ROOT / sys.argv[1], pathlib.Path(sys.argv[2]).resolve()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not deck.is_file():
        sys.exit(f"direct: no deck {deck}")
    if not kit.is_dir():
        sys.exit(f"direct: no kit models under {kit}")
    spice = tomllib.loads((ROOT / "signoff" / "kuttle_tick.toml").read_text()).get("spice", {})
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("\n".join(spice.get("init", []) + [f"osdi {kit / 'osdi' / name}" for name in OSDI]) + "\n")
    lines = deck.read_text().splitlines()
    body = [re.sub(r"^\.include (spice|build)/", rf".include {ROOT}/\1/", line) for line in lines[1:]]
    header = [
        lines[0],
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        f".lib {kit}/models/cornerCAP.lib cap_typ",
        ".param vdd=1.2",
        ".temp 27",
        f".option {spice.get('options', '')}",
        f".include {pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk'))}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ] + [f".include {ROOT}/spice/{cell}.spice" for cell in CELLS]
    (out / "run.sp").write_text("\n".join(header + body) + "\n")
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    text = (out / "run.log").read_text()
    if result.returncode != 0 or re.search(r"timestep too small|simulation interrupted", text, re.I):
        sys.exit(f"direct: ngspice failed, see {out / 'run.log'}")
    print("\n".join(line for line in text.splitlines() if re.match(r"^[a-z_0-9]+ = ", line)))


if __name__ == "__main__":
    main()

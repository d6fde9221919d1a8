"""The kit's compiled device models, which every plain ngspice run of the benches loads."""

import os
import pathlib
import sys

MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit(work, init, who):
    """Write work/.spiceinit with the init lines and the kit's OSDI models; exit if any is missing."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    missing = [name for name in MODELS if not (osdi / name).is_file()]
    if missing:
        sys.exit(f"{who}: kit models missing under {osdi}: {', '.join(missing)}")
    lines = list(init) + [f"osdi {osdi / name}" for name in MODELS]
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")

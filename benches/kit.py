"""The kit's compiled device models, which every plain ngspice run of the benches loads, and what
the command benches share: their decks' includes resolved, and one ngspice run checked."""

import os
import pathlib
import re
import subprocess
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


def inline(text, root, work):
    """A deck's text with project paths made absolute and bench subcircuits inlined.

    A command bench writes its decks into sign-off's run folder, so `.include spice/...` and
    `.include build/...` are made absolute, and each `.include benches/...` is replaced by the
    file's text with $ROOT naming this checkout, as sign-off's own expansion does.
    """
    text = re.sub(r"^\.include (spice|build)/", rf".include {root}/\1/", text, flags=re.M)
    return re.sub(r"^\.include benches/(\S+)$",
                  lambda match: cosim_links((root / "benches" / match.group(1)).read_text(), root, work)
                  .replace("$ROOT", str(root)),
                  text, flags=re.M)


def cosim_links(text, root, work):
    """d_cosim programs under $ROOT named through a link in work, relative to it.

    ngspice lowercases the whole .model line, sim_args included, so a checkout path with capitals
    would name a file that does not exist. The run folder's link has a lowercase name instead.
    """
    def link(match):
        target = root / match.group(1)
        name = target.name.lower()
        path = work / name
        if path.is_symlink() or path.exists():
            if path.resolve() != target.resolve():
                sys.exit(f"{path} already names another file than {target}")
        else:
            path.symlink_to(target)
        return f'sim_args=["./{name}"]'
    return re.sub(r'sim_args=\["\$ROOT/([^"]+)"\]', link, text)


def ngspice(deck, work, log, who):
    """Run one deck in work with its output in log; exit if ngspice fails or a run stops."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|timestep too small", text, re.I | re.M):
        sys.exit(f"{who}: ngspice failed, see {log}")
    return text

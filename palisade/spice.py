"""Corners and plain ngspice runs with the kit's models, for the project's own scripts."""

import os
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "palisade.limits.toml"
PROJECT = ROOT / "signoff" / "palisade.toml"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT must point at a folder that holds ihp-sg13g2")
    return Path(root)


def corners():
    """The specification's corners, then the project's own."""
    found = {}
    for path in (LIMITS, PROJECT):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        found.update({entry["name"]: entry for entry in table.get("corner", [])})
    return found


def corner(name):
    known = corners()
    if name not in known:
        raise ValueError(f"unknown corner {name!r}; choose one of {', '.join(known)}")
    return known[name]


def header(name, mismatch=False):
    entry = corner(name)
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}{end}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}{end}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{end}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=1800):
    """Write the deck into its own folder, run ngspice in batch mode there and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "aborted" in log:
        raise RuntimeError(f"ngspice failed in {folder / name}.sp; see {name}.log")
    return log

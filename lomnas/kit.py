"""Where the process kit lies, which corners the specification names, and how ngspice runs on it."""

import hashlib
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_LIBRARY = "cornerMOSlv.lib"
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def kit_root(name=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not (path / "libs.tech" / "ngspice").is_dir():
        raise KitError(f"kit {name} is not under PDK_ROOT ({root})")
    return path


def ngspice_dir(root):
    return Path(root) / "libs.tech" / "ngspice"


def identity(root):
    models = ngspice_dir(root) / "models"
    digest = hashlib.sha256()
    try:
        for name in MODEL_FILES:
            digest.update((models / name).read_bytes())
        header = (models / MOS_LIBRARY).read_text(errors="replace")[:2000]
    except OSError as error:
        raise KitError(f"cannot read the MOS models of {Path(root).name}: {error}") from None
    match = re.search(r"Revision:\s*(\S+)", header)
    revision = match.group(1) if match else "unknown"
    return f"{Path(root).name} (MOS models revision {revision}, sha256 {digest.hexdigest()[:12]})"


def corners(limits_file):
    try:
        data = tomllib.loads(Path(limits_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read corners from {limits_file}: {error}") from None
    if data.get("kit") != KIT:
        raise KitError(f"{limits_file} names kit {data.get('kit')}, not {KIT}")
    try:
        found = [Corner(c["name"], c["process"], float(c["temp"])) for c in data.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{limits_file}: a corner lacks a name, process or temperature ({error})")
    if not found:
        raise KitError(f"{limits_file} names no corner")
    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{limits_file} names corner {', '.join(repeated)} more than once")
    return found


def write_spiceinit(folder, root):
    """Loads the kit's compiled models and keeps ngspice to one thread."""
    ngspice = ngspice_dir(root)
    lines = ["set num_threads=1", f"set sourcepath = ( {ngspice / 'models'} )"]
    lines += [f"osdi {path}" for path in sorted((ngspice / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")

"""The process kit: its root and models, the corners of a limits file, ngspice's setup."""

import hashlib
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_LIBRARY = "cornerMOSlv.lib"
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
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


def read_limits(limits_file):
    """The corners of a limits file, checked, and each corner's table as written, by name."""
    try:
        data = tomllib.loads(Path(limits_file).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read corners from {limits_file}: {error}") from None
    if data.get("kit") != KIT:
        raise KitError(f"{limits_file} names kit {data.get('kit')}, not {KIT}")
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"{limits_file}: corner is not a list of [[corner]] tables")
    if not entries:
        raise KitError(f"{limits_file} names no corner")

    found = []
    for number, entry in enumerate(entries, start=1):
        name = entry.get("name")
        label = f"corner {name}" if isinstance(name, str) and name else f"[[corner]] {number}"
        for key in ("name", "process"):
            if not isinstance(entry.get(key), str) or not entry[key]:
                raise KitError(f"{limits_file}: {label} has no {key}")
        if "temp" not in entry:
            raise KitError(f"{limits_file}: {label} has no temp")
        temp = entry["temp"]
        if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise KitError(f"{limits_file}: {label} has temp = {temp!r}, not a number of"
                           f" degrees C")
        found.append(Corner(name, entry["process"], float(temp)))

    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{limits_file} names corner {', '.join(repeated)} more than once")
    return found, {entry["name"]: entry for entry in entries}


def corner_supplies(limits_file, corner, entry, vdd=None):
    """A corner's supply and its rppd and MIM corners; vdd stands in for a supply not given."""
    supply = entry.get("vdd", vdd)
    if supply is None:
        raise KitError(f"{limits_file}: corner {corner.name} has no supply vdd")
    if isinstance(supply, bool) or not isinstance(supply, (int, float)) \
            or not 0 < supply < math.inf:
        raise KitError(f"{limits_file}: corner {corner.name} has vdd = {supply!r}, not a supply"
                       f" in volts above 0")
    passive = []
    for key in ("res", "cap"):
        value = entry.get(key, "typ")
        if value not in PASSIVE_CORNERS:
            raise KitError(f"{limits_file}: corner {corner.name} has {key} = {value!r}, not one"
                           f" of {', '.join(PASSIVE_CORNERS)}")
        passive.append(value)
    return float(supply), *passive


def corners(limits_file):
    return read_limits(limits_file)[0]


def write_spiceinit(folder, root):
    """Loads the kit's compiled models and keeps ngspice to one thread."""
    ngspice = ngspice_dir(root)
    lines = ["set num_threads=1", f"set sourcepath = ( {ngspice / 'models'} )"]
    lines += [f"osdi {path}" for path in sorted((ngspice / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")

"""xschem and ngspice runs on the kit, one thread a run, and ngspice's ASCII raw files."""

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from lomnas import kit


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class CornerSetting:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


def corner_lines(corner, kit_path):
    models = kit.ngspice_dir(kit_path) / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".lib {models / 'cornerRES.lib'} res_{corner.res}",
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
            f".temp {corner.temp:g}"]


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def netlist(schematic, folder, kit_path, xschem="xschem"):
    """The cell's netlist, written by xschem into folder."""
    target = folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile",
               str(kit_path / "libs.tech" / "xschem" / "xschemrc"), "--tcl", "set top_is_subckt 1",
               "-o", str(folder), str(schematic)]
    with open(folder / "xschem.log", "w") as log:
        try:
            run = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log,
                                 stderr=subprocess.STDOUT, env=dict(os.environ, PDK=kit.KIT))
        except OSError as error:
            raise NgspiceError(f"cannot start {xschem} ({error})") from None
    if run.returncode != 0 or not target.is_file():
        tail = (folder / "xschem.log").read_text(errors="replace").strip().splitlines()[-1:]
        raise NgspiceError(f"xschem did not netlist {schematic} (exit code {run.returncode}"
                           f"{': ' + tail[0] if tail else ''})")
    return target


def run_ngspice(folder, deck, what, kit_path, ngspice="ngspice"):
    kit.write_spiceinit(folder, kit_path)
    environment = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        try:
            code = subprocess.run([ngspice, "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT,
                                  env=environment).returncode
        except OSError as error:
            raise NgspiceError(f"{what}: cannot start {ngspice} ({error})") from None
    if code < 0:
        raise NgspiceError(f"{what}: ngspice died on signal {-code}")
    errors = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
              if "error" in line.lower()]
    if code != 0 or errors:
        raise NgspiceError(f"{what}: {errors[0] if errors else f'ngspice exited with code {code}'}"
                           f" (log in {log_path})")


def read_raw(path, plot):
    """An ASCII raw file of one plot as {name: [values]}; vectors without data are left out."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NgspiceError(f"ngspice wrote no {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NgspiceError(f"cannot read {path}: {error}") from None

    def unparsed(index):
        text = lines[index] if index < len(lines) else "the end of the file"
        return NgspiceError(f"{path} line {index + 1}: unparsed line {text!r}")

    # heading
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, sep, value = lines[index].partition(":")
        if not sep:
            raise unparsed(index)
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NgspiceError(f"{path}: no count of variables and points in the heading") from None
    if header.get("Plotname") != plot or header.get("Flags") != "real":
        raise NgspiceError(f"{path} holds plot {header.get('Plotname')!r} with flags"
                           f" {header.get('Flags')!r}, not the real plot {plot!r}")

    # variable names
    names = []
    for k in range(count):
        index += 1
        fields = lines[index].split("\t") if index < len(lines) else []
        if len(fields) != 4 or fields[0] or fields[1] != str(k):
            raise unparsed(index)
        names.append((fields[2].lower(), "dims=0" in fields[3]))
    index += 1
    if index >= len(lines) or lines[index] != "Values:":
        raise unparsed(index)

    # values
    values = [[] for _ in names]
    for p in range(points):
        # ngspice puts an empty line between the points of a plot of several points.
        if p > 0 and index + 1 < len(lines) and not lines[index + 1].strip():
            index += 1
        for k in range(count):
            index += 1
            fields = lines[index].split("\t") if index < len(lines) else []
            if len(fields) != 2 or fields[0].strip() != (str(p) if k == 0 else ""):
                raise unparsed(index)
            try:
                value = float(fields[1])
            except ValueError:
                raise unparsed(index) from None
            if not math.isfinite(value):
                raise NgspiceError(f"{path} line {index + 1}: {names[k][0]} is {fields[1]}")
            values[k].append(value)
    for rest in range(index + 1, len(lines)):
        if lines[rest].strip():
            raise unparsed(rest)
    return {name: data for (name, empty), data in zip(names, values) if not empty}


def scalar(data, name, where):
    for key in (name, f"i({name})", f"v({name})"):
        if key in data:
            return data[key][0]
    raise NgspiceError(f"{where}: no value for {name}")

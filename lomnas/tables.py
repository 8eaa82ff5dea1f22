"""gm/ID tables of the kit's low-voltage MOS devices, built from ngspice sweeps."""

import math
import os
import resource
import shutil
import subprocess
import tempfile
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead

from lomnas import __version__, kit

BOLTZMANN = 1.380649e-23
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SAVED = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cgd", "cbd", "cjd", "vdss", "sid")
COLUMNS = ("L", "VGS", "VDS", "VSB", "ID/W", "gm/ID", "gm/gds", "fT", "Cgg/W", "Cgd/W", "Cdb/W",
           "VDSsat", "gamma")
UNITS = ("# units: L um; VGS, VDS, VSB and VDSsat V, as magnitudes for pmos; ID/W uA/um; gm/ID 1/V;"
         " fT Hz; Cgg/W, Cgd/W and Cdb/W fF/um. Cgg and Cgd include the overlaps, Cdb is the drain"
         " junction plus the intrinsic drain-bulk part, gamma = Sid/(4 k T gm).")


class TableBuildError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.13, 0.15, 0.18, 0.25, 0.3, 0.35, 0.42, 0.5, 0.7, 1.0)
    vgs_start: float = 0.0
    vgs_stop: float = 1.26
    vgs_step: float = 0.01
    vds: tuple = (0.1, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.26)
    vsb: tuple = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
    width: float = 12.0
    fingers: int = 4

    def __post_init__(self):
        steps = (self.vgs_stop - self.vgs_start) / self.vgs_step
        if self.vgs_step <= 0 or abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"VGS {self.vgs_start:g} to {self.vgs_stop:g} V is not a whole"
                             f" number of {self.vgs_step:g} V steps")

    @property
    def vgs(self):
        count = round((self.vgs_stop - self.vgs_start) / self.vgs_step) + 1
        return np.round(self.vgs_start + self.vgs_step * np.arange(count), 6)

    @property
    def points(self):
        return [{"vds": vds, "vsb": vsb} for vsb in self.vsb for vds in self.vds]


@dataclass
class CornerRun:
    corner: kit.Corner
    folder: Path
    tables: list = field(default_factory=list)


def devices(grid):
    """Every length of both devices, side by side in one deck."""
    found = []
    for model, prefix, nodes in (("sg13_lv_nmos", "n", "dn gn 0 bn"),
                                 ("sg13_lv_pmos", "p", "dp gp 0 bp")):
        for index, length in enumerate(grid.lengths):
            found.append({"name": f"{prefix}{index}", "model": model, "length": length,
                          "nodes": nodes})
    return found


def write_deck(folder, corner, grid, root):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("lomnas", "templates"), trim_blocks=True,
        lstrip_blocks=True, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template("tables.sp.j2").render(
        corner=corner, models=kit.ngspice_dir(root) / "models", devices=devices(grid),
        quantities=SAVED, points=grid.points, width=grid.width, fingers=grid.fingers,
        vgs={"start": grid.vgs_start, "stop": grid.vgs_stop, "step": grid.vgs_step})
    (folder / "tables.sp").write_text(text)
    kit.write_spiceinit(folder, root)


class Runs:
    """The ngspice processes of one build, so that a failure can stop the others."""

    def __init__(self):
        self.lock = threading.Lock()
        self.stopped = False
        self.processes = []
        self.killed = set()
        self.started = 0

    def start(self, command, **options):
        with self.lock:
            if self.stopped:
                return None
            process = subprocess.Popen(command, **options)
            self.processes.append(process)
            self.started += 1
            return process

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                if process.poll() is None:
                    process.kill()
                    self.killed.add(process.pid)


def run_corner(run, grid, root, ngspice, runs, staging, identity):
    write_deck(run.folder, run.corner, grid, root)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.folder), OMP_NUM_THREADS="1")
    with open(run.folder / "ngspice.log", "w") as log:
        try:
            process = runs.start([ngspice, "-b", "tables.sp"], cwd=run.folder, stdout=log,
                                 stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise TableBuildError(f"corner {run.corner.name}: cannot start {ngspice} ({error})")
        if process is None:
            raise TableBuildError(f"corner {run.corner.name}: not run, another corner failed")
        code = process.wait()
    if code < 0:
        if process.pid in runs.killed:
            raise TableBuildError(f"corner {run.corner.name}: stopped, another corner failed")
        raise TableBuildError(f"corner {run.corner.name}: ngspice died on signal {-code}")
    text = (run.folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if code != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with code {code}"
        raise TableBuildError(f"corner {run.corner.name}: {reason}")
    for model, table in read_sweeps(run, grid).items():
        path = table_path(staging, model, run.corner.name)
        write_table(path, table, first_line(run.corner, model, grid, identity))
        run.tables.append(path)


def read_sweeps(run, grid):
    vgs = grid.vgs
    columns = {model: {name: [] for name in COLUMNS} for model in DEVICES}
    for index, point in enumerate(grid.points):
        where = (f"corner {run.corner.name}, sweep {index}"
                 f" (VDS {point['vds']} V, VSB {point['vsb']} V)")
        path = run.folder / f"sweep{index}.raw"
        if not path.is_file():
            raise TableBuildError(f"{where}: no raw file, the sweep did not run")
        try:
            raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
            names = raw.get_trace_names()
            sweep = np.asarray(raw.get_wave(names[0]), dtype=float)
        except Exception as error:
            raise TableBuildError(f"{where}: unreadable raw file ({error})") from None
        if len(sweep) != len(vgs):
            raise TableBuildError(f"{where}: {len(sweep)} of {len(vgs)} VGS points")
        if not np.allclose(sweep, vgs, atol=1e-9):
            raise TableBuildError(f"{where}: VGS runs {sweep[0]:g} to {sweep[-1]:g} V, not"
                                  f" {vgs[0]:g} to {vgs[-1]:g} V")
        names = {bare(name): name for name in names}
        for device in devices(grid):
            values = {}
            for quantity in SAVED:
                key = f"@n.x{device['name']}.n{device['model']}[{quantity}]"
                if key not in names:
                    raise TableBuildError(f"{where}: {key} missing from the raw file")
                values[quantity] = np.asarray(raw.get_wave(names[key]), dtype=float)
            rows = derive(values, grid, run.corner.temp)
            rows["L"] = np.full(len(vgs), device["length"])
            rows["VGS"] = vgs
            rows["VDS"] = np.full(len(vgs), point["vds"])
            rows["VSB"] = np.full(len(vgs), point["vsb"])
            for name in COLUMNS:
                if not np.all(np.isfinite(rows[name])):
                    raise TableBuildError(f"{where}: {device['model']} L = {device['length']} um"
                                          f" gives a non-finite {name}")
                columns[device["model"]][name].append(rows[name])
        path.unlink()
    return {model: {name: np.concatenate(parts) for name, parts in table.items()}
            for model, table in columns.items()}


def bare(name):
    """Drops the v() or i() that ngspice wraps round a saved device quantity by its unit."""
    name = name.lower()
    if name[:2] in ("v(", "i(") and name.endswith(")"):
        name = name[2:-1]
    return name


def derive(values, grid, temp):
    kelvin = temp + 273.15
    width = grid.width
    cgg = values["cgg"] + values["cgsol"] + values["cgdol"]
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "ID/W": values["ids"] / width * 1e6,
            "gm/ID": values["gm"] / values["ids"],
            "gm/gds": values["gm"] / values["gds"],
            "fT": values["gm"] / (2 * math.pi * cgg),
            "Cgg/W": cgg / width * 1e15,
            "Cgd/W": (values["cgd"] + values["cgdol"]) / width * 1e15,
            "Cdb/W": (values["cjd"] + values["cbd"]) / width * 1e15,
            "VDSsat": values["vdss"],
            "gamma": values["sid"] / (4 * BOLTZMANN * kelvin * values["gm"]),
        }


def order(table):
    keys = np.lexsort((table["VGS"], table["VSB"], table["VDS"], table["L"]))
    return {name: values[keys] for name, values in table.items()}


def first_line(corner, model, grid, identity):
    return (f"# generated by lomnas tables {__version__} from ngspice sweeps; kit {identity};"
            f" corner {corner.name} (process {corner.process}, {corner.temp:g} C);"
            f" device {model}, W {grid.width:g} um in {grid.fingers} fingers")


def write_table(path, table, heading):
    table = order(table)
    with open(path, "w") as out:
        out.write(heading + "\n" + UNITS + "\n" + ",".join(COLUMNS) + "\n")
        data = np.column_stack([table[name] for name in COLUMNS])
        np.savetxt(out, data, fmt="%.6g", delimiter=",")


def table_path(folder, model, corner_name):
    return Path(folder) / f"{model}_{corner_name}.csv"


def build(corners, out_dir, grid=Grid(), jobs=None, ngspice="ngspice", root=None):
    """Builds every corner's tables into out_dir and returns a summary of the run."""
    root = root or kit.kit_root()
    identity = kit.identity(root)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = jobs or min(len(corners), len(os.sched_getaffinity(0)))
    start = time.monotonic()

    work = Path(tempfile.mkdtemp(prefix="run.", dir=out_dir))
    staging = work / "tables"
    staging.mkdir()
    corner_runs = []
    for corner in corners:
        folder = work / corner.name
        folder.mkdir()
        corner_runs.append(CornerRun(corner, folder))

    # corners in parallel
    runs = Runs()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_corner, run, grid, root, ngspice, runs, staging, identity)
                   for run in corner_runs]
        done, waiting = wait(futures, return_when=FIRST_EXCEPTION)
        failures = [future.exception() for future in futures if future in done
                    and future.exception() is not None]
        if failures:
            runs.stop()
            for future in waiting:
                future.cancel()
    if failures:
        shutil.rmtree(staging)
        reasons = "; ".join(str(error) for error in failures)
        raise TableBuildError(f"{reasons} (no table written; run folders kept in {work})")

    # every table into place
    written = [path for run in corner_runs for path in run.tables]
    for path in written:
        os.replace(path, out_dir / path.name)
    shutil.rmtree(work)

    return {
        "corners": len(corners),
        "ngspice_processes": runs.started,
        "jobs": jobs,
        "seconds": time.monotonic() - start,
        "tables": [out_dir / path.name for path in written],
        "bytes": sum((out_dir / path.name).stat().st_size for path in written),
        "peak_rss_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
    }

#!/usr/bin/env python3
"""Start-up bench of the LNA's bias reference."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from dc import BenchError, read_devices, report, vector

NMOS = "sg13_lv_nmos"
WAVEFORMS = "startup.dat"
RAMP_S = 1e-6
STOP_S = 50e-6
AFTER_RAMP_S = 20e-6
# settling criteria
BAND = 0.01
FINAL_SHARE = 0.1
STARTED_A = 1e-9


def ramp_and_stop(environment):
    """Ramp and stop times in seconds, from SIGNOFF_RAMP and SIGNOFF_STOP where they are set."""
    times = []
    for name, default in (("SIGNOFF_RAMP", RAMP_S), ("SIGNOFF_STOP", STOP_S)):
        text = environment.get(name)
        if text is None:
            times.append(default)
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is {text!r}, not a number of seconds") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{name} is {text!r}, not a positive time")
        times.append(value)

    ramp, stop = times
    if stop < ramp + AFTER_RAMP_S:
        raise BenchError(f"the stop time {stop:g} s is less than the ramp {ramp:g} s"
                         f" plus {AFTER_RAMP_S * 1e6:g} us")
    return ramp, stop


def matching(devices, ends, gate):
    return [d for d in devices
            if d["model"] == NMOS and {d["d"], d["s"]} == set(ends) and d["g"] == gate]


def reference_devices(devices):
    """The instances of MR2 and of the injector MS1, found by the nets on their terminals."""
    loop = matching(devices, ("vb", "rx"), "ry")
    injector = matching(devices, ("vdd", "ry"), "st")
    if not loop:
        raise BenchError("no MR2 (nmos between vb and rx with gate ry)")
    if not injector:
        raise BenchError("no injector MS1 (nmos between vdd and ry with gate st)")
    return loop, injector


def build_deck(bench_text, header, netlist, ramp, stop, devices):
    lines = bench_text.splitlines()
    if not any(line.strip().lower() == "run" for line in lines):
        raise BenchError("the start-up deck has no run line")

    deck = [lines[0], f".include {header}", f".include {netlist}",
            f".param ramp={ramp:.9g} stop={stop:.9g}"]
    for line in lines[1:]:
        if line.strip().lower() == "run":
            deck += [f"save {vector(d, 'ids')}" for d in devices]
        deck.append(line)
    return "\n".join(deck) + "\n"


def read_waveforms(path, names):
    """Time and the named columns of a wrdata file written with one scale and vector names."""
    try:
        rows = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the waveforms: {error}") from None
    if not rows or not rows[0].split() or rows[0].split()[0] != "time":
        raise BenchError(f"{path} has no heading line that starts with time")

    heading = rows[0].split()
    columns = {}
    for name in names:
        if heading.count(name) != 1:
            raise BenchError(f"{path} has {heading.count(name)} columns of {name}, not one")
        columns[name] = heading.index(name)

    values = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            numbers = []
        if len(numbers) != len(heading) or not all(math.isfinite(x) for x in numbers):
            raise BenchError(f"{path}, line {number}: cannot read {row.strip()!r}")
        values.append(numbers)
    if len(values) < 2:
        raise BenchError(f"{path} holds {len(values)} rows, too few for a transient")

    data = np.array(values)
    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        raise BenchError(f"{path}: the time does not increase from row to row")
    return time, {name: data[:, columns[name]] for name in names}


def final_window(time):
    return time >= time[-1] - FINAL_SHARE * (time[-1] - time[0])


def final_value(time, current):
    """The mean of the last 10 % of the record, which must lie within the band throughout."""
    window = final_window(time)
    final = float(np.mean(current[window]))
    if final <= STARTED_A:
        raise BenchError(f"the reference did not start: the final Iref is {final:.3g} A,"
                         f" at most {STARTED_A:g} A")
    if np.any(np.abs(current[window] - final) > BAND * final):
        raise BenchError(f"Iref does not settle within the record: it leaves {BAND:.0%} of"
                         f" {final:.4g} A in the last {FINAL_SHARE:.0%}")
    return final


def settle_time(time, current, final):
    """The time from the start after which the current stays within the band to the end."""
    outside = np.nonzero(np.abs(current - final) > BAND * final)[0]
    if outside.size == 0:
        return float(time[0])

    k = outside[-1]
    if k == len(time) - 1:
        raise BenchError("Iref does not settle within the record: it ends outside the band")

    # interpolate the band crossing
    edge = final + math.copysign(BAND * final, current[k] - final)
    fraction = (edge - current[k]) / (current[k + 1] - current[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def overshoot(current, final):
    """The peak above the final value, in percent of it."""
    return max(0.0, (float(np.max(current)) - final) / final * 100)


def injector_ratio(injector, final):
    return abs(float(injector[-1])) / final


def figures(time, reference, injector):
    """settle_us, injector_ratio and overshoot_pct of the saved currents."""
    final = final_value(time, reference)
    return {"settle_us": settle_time(time, reference, final) * 1e6,
            "injector_ratio": injector_ratio(injector, final),
            "overshoot_pct": overshoot(reference, final)}


def branch(waveforms, devices):
    # PSP reports ids from its own drain, whichever terminal the netlist names first, so the
    # instances are summed by magnitude.
    return sum(np.abs(waveforms[vector(d, "ids")]) for d in devices)


def run(folder, header, netlist, ramp, stop):
    devices = read_devices(Path(netlist).read_text())
    loop, injector = reference_devices(devices)
    bench = Path(__file__).resolve().parent / "startup.sp"
    deck = build_deck(bench.read_text(), header, netlist, ramp, stop, loop + injector)
    (folder / "startup_run.sp").write_text(deck)
    (folder / WAVEFORMS).unlink(missing_ok=True)

    # guard against a hung run
    result = subprocess.run(["ngspice", "-b", "startup_run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600 * max(1.0, stop / STOP_S))
    log = result.stdout + result.stderr
    (folder / "startup_run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
    if errors:
        raise BenchError(f"ngspice: {errors[0]}")

    names = [vector(d, "ids") for d in loop + injector]
    time, waveforms = read_waveforms(folder / WAVEFORMS, names)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the record ends at {time[-1]:g} s, before the stop at {stop:g} s")
    return figures(time, branch(waveforms, loop), branch(waveforms, injector))


def main():
    def measure(header, netlist, folder):
        return run(folder, header, netlist, *ramp_and_stop(os.environ))

    return report("startup.py", measure)


if __name__ == "__main__":
    sys.exit(main())

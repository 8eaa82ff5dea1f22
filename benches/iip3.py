#!/usr/bin/env python3
"""IIP3 of the LNA from the two-tone record of benches/iip3.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# lomnas from this checkout
sys.path.insert(0, str(ROOT))
from lomnas.ngspice import NgspiceError, read_raw  # noqa: E402

F1 = 245e6
F2 = 255e6
LOWER_IM3 = 2 * F1 - F2
UPPER_IM3 = 2 * F2 - F1
# 235, 245, 255 and 265 MHz are 47, 49, 51 and 53 times 5 MHz, so all four fall on FFT bins only
# over whole periods of 200 ns, two periods of the 10 MHz beat.
PERIOD = 200e-9
RS = 50.0
RAW = "iip3.raw"
PLOT = "Transient Analysis (linearized)"
# a tone this far below the other counts as missing
TONE_BALANCE_DB = 1.0
# a third-order product closer than this to the spectrum's floor leaves IIP3 undecided
FLOOR_MARGIN_DB = 20.0
# floor span around the products
FLOOR_SPAN = 50e6
# The window puts each on-bin line 6 dB down into the next bin on either side and nothing into
# the bins beyond, so the floor leaves out two bins either side of every tone and product.
FLOOR_GUARD = 2


class BenchError(Exception):
    pass


def db(value):
    return 20 * math.log10(value) if value > 0 else -math.inf


def uniform_step(time):
    steps = np.diff(time)
    if steps.size == 0 or steps[0] <= 0:
        raise BenchError("the record holds fewer than two time points")
    step = float(np.mean(steps))
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise BenchError(f"the time step is not uniform ({np.min(steps):.4g} to"
                         f" {np.max(steps):.4g} s): linearize the record before writing it")
    return step


def last_periods(time, waves):
    """The waves over the last whole periods of the tone plan, without the closing point."""
    step = uniform_step(time)
    per_period = PERIOD / step
    if abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise BenchError(f"the time step {step:.4g} s does not divide the {PERIOD * 1e9:g} ns"
                         f" period of the tones")
    per_period = round(per_period)
    periods = (len(time) - 1) // per_period
    if periods < 1:
        length = (time[-1] - time[0]) * 1e9
        raise BenchError(f"the record of {length:.4g} ns is shorter than one {PERIOD * 1e9:g} ns"
                         f" period of the tones (two periods of the 10 MHz beat)")
    count = periods * per_period
    return step, {name: wave[-count - 1:-1] for name, wave in waves.items()}


def amplitudes(wave, step, frequencies):
    """Peak amplitude of each frequency, and the floor: the largest bin within FLOOR_SPAN of the
    third-order products, leaving out FLOOR_GUARD bins either side of every tone and product.

    The tones rectify and shift the bias, which drifts through the record. A rectangular window
    leaks that drift into the products' bins and read the two sides 0.14 dB apart at tt, so we
    take a periodic Hann window, which reads every on-bin line at its full amplitude. The
    symmetric form (np.hanning) does not, and moved p3_dbm by 1.0 dB at tt."""
    count = len(wave)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(wave * window)) * 2 / window.sum()
    resolution = 1 / (count * step)

    def index(frequency):
        k = frequency / resolution
        if abs(k - round(k)) > 1e-6 or round(k) >= len(spectrum):
            raise BenchError(f"{frequency / 1e6:g} MHz is not a bin of the FFT")
        return round(k)

    found = {frequency: float(spectrum[index(frequency)]) for frequency in frequencies}

    lines = [index(frequency) for frequency in (LOWER_IM3, F1, F2, UPPER_IM3)]
    near = range(math.ceil((LOWER_IM3 - FLOOR_SPAN) / resolution - 1e-6),
                 min(math.floor((UPPER_IM3 + FLOOR_SPAN) / resolution + 1e-6) + 1, len(spectrum)))
    floor_bins = [k for k in near if min(abs(k - line) for line in lines) > FLOOR_GUARD]
    floor = float(np.max(spectrum[floor_bins])) if floor_bins else math.nan
    return found, floor


def figures(time, source, pin, out):
    """iip3_dbm, the lower of the two sides, each side's IIP3, and p1_dbm and p3_dbm of the side
    that sets iip3_dbm: the output's fundamental and third-order product, voltages at the 0.2 pF
    load given as the power that each would give into 50 ohm. floor_margin_db is the lesser
    product's height above the floor."""
    step, waves = last_periods(np.asarray(time, float),
                               dict(src=np.asarray(source, float), pin=np.asarray(pin, float),
                                    out=np.asarray(out, float)))
    for key, name in (("src", "v(src)"), ("pin", "v(in)"), ("out", "v(out)")):
        if not np.all(np.isfinite(waves[key])):
            raise BenchError(f"{name} holds a point that is not a finite number")

    tones = (F1, F2)
    source_tones, _ = amplitudes(waves["src"], step, tones)
    input_tones, _ = amplitudes(waves["pin"], step, tones)
    output, floor = amplitudes(waves["out"], step, (LOWER_IM3, F1, F2, UPPER_IM3))

    for name, found in (("v(src)", source_tones), ("v(in)", input_tones), ("v(out)", output)):
        louder = max(found[F1], found[F2])
        for frequency in tones:
            if db(found[frequency]) < db(louder) - TONE_BALANCE_DB or found[frequency] <= 0:
                raise BenchError(f"no tone at {frequency / 1e6:g} MHz in {name}: it lies"
                                 f" {db(louder) - db(found[frequency]):.1f} dB below the other")

    for frequency in (LOWER_IM3, UPPER_IM3):
        if not math.isfinite(floor) or db(output[frequency]) < db(floor) + FLOOR_MARGIN_DB:
            raise BenchError(f"the product at {frequency / 1e6:g} MHz lies within"
                             f" {FLOOR_MARGIN_DB:g} dB of the spectrum's floor"
                             f" ({db(floor):.1f} dBV), so IIP3 is undecided")

    # available power of one tone from RS
    amplitude = math.sqrt(source_tones[F1] * source_tones[F2])
    pin_dbm = 10 * math.log10(amplitude ** 2 / (8 * RS) / 1e-3)
    sides = []
    for fundamental, product in ((F1, LOWER_IM3), (F2, UPPER_IM3)):
        iip3 = pin_dbm + (db(output[fundamental]) - db(output[product])) / 2
        sides.append((iip3, fundamental, product))
    iip3, fundamental, product = min(sides)

    def power_dbm(value):
        return 10 * math.log10(value ** 2 / (2 * RS) / 1e-3)

    return dict(iip3_dbm=iip3, iip3_lower_dbm=sides[0][0], iip3_upper_dbm=sides[1][0],
                pin_dbm=pin_dbm, p1_dbm=power_dbm(output[fundamental]),
                p3_dbm=power_dbm(output[product]),
                floor_margin_db=min(db(output[LOWER_IM3]), db(output[UPPER_IM3])) - db(floor))


def read_record(path):
    try:
        data = read_raw(path, PLOT)
    except NgspiceError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in ("time", "v(src)", "v(in)", "v(out)") if name not in data]
    if missing:
        raise BenchError(f"{path} holds no {', '.join(missing)}")
    return data["time"], data["v(src)"], data["v(in)"], data["v(out)"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(*read_record(Path(folder) / RAW))
    except BenchError as error:
        print(f"iip3.py: {error}", file=sys.stderr)
        return 1
    # p1_dbm and p3_dbm are load voltages as dBm into 50 ohm
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

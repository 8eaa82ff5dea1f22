#!/usr/bin/env python3
"""The noise figure over the mismatch samples of a finished `signoff sim` noise run at tt."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = "nf_max_db"
ROW = "noise_figure_mc"
LIMITS = (("noise_figure", 4.0), ("noise_figure_mc", 4.5))
SAMPLE = re.compile(r"tt_sample_(\d+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(rf"\s*{FIGURE}\s*=(.*)", re.IGNORECASE)

# signoff's values.csv is written from the same printed figures, so only rounding separates them
AGREEMENT = 1e-9


class RunError(Exception):
    """The folder cannot give the figures: a file is missing or garbled, or the runs disagree."""


def read_figure(log):
    """The one nf_max_db that a sample's run.log prints."""
    if not log.is_file():
        raise RunError(f"{log} does not exist")
    values = set()
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = PRINTED.fullmatch(line)
        if not match:
            continue
        word = match[1].strip()
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise RunError(f"{log}:{number}: '{line.strip()}' does not give {FIGURE}"
                           " as one finite number")
        values.add(float(word))
    if not values:
        raise RunError(f"{log} prints no line '{FIGURE} = number'")
    if len(values) > 1:
        raise RunError(f"{log} prints {len(values)} different values of {FIGURE}")
    return values.pop()


def read_samples(folder):
    """{sample folder name: nf_max_db}, in the order of the sample numbers."""
    runs = folder / "spec" / "noise"
    if not runs.is_dir():
        raise RunError(f"{runs} does not exist: {folder} is not a finished signoff sim"
                       " of the noise bench")
    found = sorted((int(SAMPLE.fullmatch(path.name)[1]), path) for path in runs.iterdir()
                   if path.is_dir() and SAMPLE.fullmatch(path.name))
    return {path.name: read_figure(path / "run.log") for _, path in found}


def read_reported(folder):
    """signoff's (mean - 3 sigma, mean + 3 sigma) of the noise_figure_mc row, and its count."""
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise RunError(f"{table} does not exist")
    with open(table, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RunError(f"{table} does not begin with the header row,where,value")
    values, counts = [], set()
    for number, line in enumerate(lines[1:], 2):
        if not line or line[0] != ROW:
            continue
        count = re.fullmatch(r"tt, 3sigma of (\d+) samples", line[1]) if len(line) > 2 else None
        if not count or not NUMBER.fullmatch(line[2]) or not math.isfinite(float(line[2])):
            raise RunError(f"{table}:{number}: {','.join(line)!r} is not"
                           " 'tt, 3sigma of N samples' and one finite number")
        values.append(float(line[2]))
        counts.add(int(count[1]))
    if len(values) != 2 or len(counts) != 1:
        raise RunError(f"{table} holds {len(values)} {ROW} lines at tt,"
                       " not the two of a 3sigma statistic")
    return min(values), max(values), counts.pop()


def summarise(samples):
    """Mean, sigma, both three-sigma bounds, least, greatest and the yields of the samples."""
    values = list(samples.values())
    mean = statistics.fmean(values)

    # the sample standard deviation (n - 1), as signoff computes its 3sigma statistic
    sigma = statistics.stdev(values)

    least = min(samples, key=samples.get)
    greatest = max(samples, key=samples.get)
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
        "least": (samples[least], least),
        "greatest": (samples[greatest], greatest),
        "yields": [(name, limit, sum(value <= limit for value in values))
                   for name, limit in LIMITS],
    }


def evaluate(folder, count):
    """The summary of a finished run, checked against its count and signoff's own statistic."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder} does not exist")
    samples = read_samples(folder)
    if len(samples) != count:
        raise RunError(f"{folder} holds {len(samples)} samples at tt, not {count}")
    if count < 2:
        raise RunError(f"a sigma needs two samples or more, and {count} were asked")
    low, high, reported_count = read_reported(folder)
    if reported_count != count:
        raise RunError(f"values.csv gives {ROW} over {reported_count} samples, not {count}")
    summary = summarise(samples)
    bounds = (("mean - 3 sigma", summary["low"], low), ("mean + 3 sigma", summary["high"], high))
    for word, ours, theirs in bounds:
        if not math.isclose(ours, theirs, rel_tol=AGREEMENT, abs_tol=AGREEMENT):
            raise RunError(f"{word} is {ours:.9g} dB from the sample folders"
                           f" but {theirs:.9g} dB in values.csv")
    return summary


def report(summary):
    count = summary["count"]
    lines = [
        f"{FIGURE} over {count} mismatch samples at tt (sigma of n - 1, as signoff)",
        f"mean            {summary['mean']:.4f} dB",
        f"sigma           {summary['sigma']:.4f} dB",
        f"mean + 3 sigma  {summary['high']:.4f} dB (agrees with signoff's {ROW})",
        f"least           {summary['least'][0]:.6g} dB ({summary['least'][1]})",
        f"greatest        {summary['greatest'][0]:.6g} dB ({summary['greatest'][1]})",
    ]
    for name, limit, held in summary["yields"]:
        share = 100 * held / count
        lines.append(f"yield at {limit:.1f} dB ({name}): {held} of {count}, {share:.1f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim signoff/lna.toml noise"
                        " --corner tt --samples N")
    parser.add_argument("--samples", type=int, default=300,
                        help="the count of samples that the run was asked for")
    args = parser.parse_args(argv)
    try:
        print(report(evaluate(args.folder, args.samples)))
    except RunError as error:
        print(f"mc300: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

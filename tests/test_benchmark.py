"""`make bench-size` on a short run, and with no tables."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench(*arguments):
    return subprocess.run([sys.executable, "-m", "lomnas.benchmark", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_short_run_prints_every_figure():
    run = bench("--sample", "20", "--generations", "0")
    assert run.returncode == 0, run.stderr
    for figure in ("fixed sample of 20 choices", "evaluations per second",
                   "search of", "peak resident memory"):
        assert figure in run.stdout, figure


def test_missing_tables_fail(tmp_path):
    run = bench("--sample", "5", "--generations", "0", "--tables", str(tmp_path))
    assert run.returncode != 0
    assert "does not exist; build it with `lomnas tables`" in run.stderr

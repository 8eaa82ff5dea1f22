"""Runs a bench deck of benches/ outside signoff, with a known network in place of the LNA, the way
signoff runs it: a header with the temperature and supply, the cell, then the deck's own lines."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(deck, cell_file, folder, temp=27.0, vdd=1.2):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    text = "\n".join([lines[0], f".temp {temp}", f".param vdd={vdd}",
                      f".include {Path(cell_file).resolve()}"] + lines[1:]) + "\n"
    (Path(folder) / deck).write_text(text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(output, name):
    match = re.search(rf"^{name} = (\S+)", output, re.M)
    assert match, f"the bench printed no {name}"
    return float(match.group(1))

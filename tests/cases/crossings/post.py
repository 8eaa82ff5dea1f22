"""Post script of the divider deck: reads the ratio that the deck wrote into its run folder."""

import os
from pathlib import Path

words = (Path(os.environ["SIGNOFF_DIR"]) / "ratio.dat").read_text().split()
print(f"posted_ratio = {float(words[1]):.6g}")
print(f"from_root = {int(Path.cwd() == Path(__file__).resolve().parents[3])}")

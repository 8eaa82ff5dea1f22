"""Command bench: the divider run on signoff's header and netlist, and the corner it was handed."""

import os
import re
import subprocess
from pathlib import Path

folder = Path(os.environ["SIGNOFF_DIR"])
(folder / "probe.sp").write_text(f"""* probe
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
Vdd vdd 0 {{vdd}}
Xdut 0 out vdd 0 lna
.control
op
let ratio = v(out)/v(vdd)
echo "ratio = $&ratio"
.endc
.end
""")
run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True,
                     check=True)
print(re.search(r"^ratio = \S+$", run.stdout, re.M).group(0))
print(f"vdd_v = {os.environ['SIGNOFF_VDD']}")
print(f"temp_c = {os.environ['SIGNOFF_TEMP']}")
print(f"seed = {os.environ['SIGNOFF_SEED']}")
print(f"ss_process = {int(os.environ['SIGNOFF_PROCESS'] == 'ss')}")

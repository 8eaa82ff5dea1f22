"""rppd and cap_cmim values at a corner, measured by ngspice on the kit's models.

The sizer needs the resistance of a straight rppd strip and the capacitance of one MIM unit at
each corner's resistor and capacitor section and temperature. One small ngspice run per condition
measures two strip lengths (the end resistance and the resistance per um follow from them) and
one MIM unit.
"""

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lomnas import check, kit

RESISTOR_WIDTH = 0.5
STRIP_LENGTHS = (10.0, 20.0)
CAPACITOR_UNIT = 30.0
SECTIONS = ("typ", "bcs", "wcs")
FREQUENCY = 100e6

DECK = """\
* rppd strips and one cap_cmim unit at {section} resistors, {cap_section} capacitors, {temp} C
.lib {models}/cornerRES.lib res_{section}
.lib {models}/cornerCAP.lib cap_{cap_section}
.temp {temp}
Va a 0 1
Xa a 0 0 rppd w={width}u l={short}u b=0 m=1
Vb b 0 1
Xb b 0 0 rppd w={width}u l={long}u b=0 m=1
Vc c 0 dc 0 ac 1
Xc c 0 cap_cmim w={unit}u l={unit}u m=1
.control
op
echo "short_a = $&i(Va)"
echo "long_a = $&i(Vb)"
ac lin 1 {frequency} {frequency}
let capacitance = abs(imag(i(Vc)))/(2*pi*{frequency})
let unit_f = real(capacitance)
echo "unit_f = $&unit_f"
.endc
.end
"""


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Passives:
    section: str
    cap_section: str
    temp: float
    end_ohm: float
    ohm_per_um: float
    unit_farad: float

    def resistance(self, length_um):
        return self.end_ohm + self.ohm_per_um * length_um

    def length(self, ohms):
        return (ohms - self.end_ohm) / self.ohm_per_um


def measure(section, cap_section, temp, root=None, ngspice="ngspice", folder=None):
    """One ngspice run at a resistor section, capacitor section and temperature."""
    for name in (section, cap_section):
        if name not in SECTIONS:
            raise PassiveError(f"passive corner {name!r} is not one of {', '.join(SECTIONS)}")
    root = Path(root) if root else kit.kit_root()
    deck = DECK.format(section=section, cap_section=cap_section, temp=temp,
                       models=kit.ngspice_dir(root) / "models", width=RESISTOR_WIDTH,
                       short=STRIP_LENGTHS[0], long=STRIP_LENGTHS[1], unit=CAPACITOR_UNIT,
                       frequency=FREQUENCY)

    where = f"the passives at {section}/{cap_section}, {temp} C"
    with tempfile.TemporaryDirectory(dir=folder) as run_folder:
        (Path(run_folder) / "passives.sp").write_text(deck)
        try:
            check.run_ngspice(Path(run_folder), "passives.sp", where, root, ngspice)
        except check.CheckError as error:
            raise PassiveError(str(error)) from None
        output = (Path(run_folder) / "ngspice.log").read_text(errors="replace")

    values = {}
    for name in ("short_a", "long_a", "unit_f"):
        match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        try:
            values[name] = float(match.group(1)) if match else math.nan
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or values[name] == 0:
            raise PassiveError(f"ngspice printed no usable {name} for {where}")

    short, long = (1 / abs(values["short_a"]), 1 / abs(values["long_a"]))
    per_um = (long - short) / (STRIP_LENGTHS[1] - STRIP_LENGTHS[0])
    end = short - per_um * STRIP_LENGTHS[0]
    return Passives(section, cap_section, float(temp), end, per_um, values["unit_f"])

"""rppd strips and a cap_cmim unit at a corner, measured by ngspice on the kit's models."""

import math
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lomnas import kit
from lomnas.ngspice import NgspiceError, run_ngspice

RESISTOR_WIDTH = 0.5
# RF may be drawn wider than the other resistors, so that its shortest strip goes down to about
# a quarter of the 0.5 um strip's resistance.
WIDTHS = (0.5, 1.0, 2.0)
STRIP_LENGTHS = (10.0, 20.0)
CAPACITOR_UNIT = 30.0
SECTIONS = ("typ", "bcs", "wcs")
FREQUENCY = 100e6

DECK = """\
* rppd strips and one cap_cmim unit at {section} resistors, {cap_section} capacitors, {temp} C
.lib {models}/cornerRES.lib res_{section}
.lib {models}/cornerCAP.lib cap_{cap_section}
.temp {temp}
{strips}
Vc c 0 dc 0 ac 1
Xc c 0 cap_cmim w={unit}u l={unit}u m=1
.control
op
{prints}
ac lin 1 {frequency} {frequency}
let capacitance = abs(imag(i(Vc)))/(2*pi*{frequency})
let unit_f = real(capacitance)
echo "unit_f = $&unit_f"
.endc
.end
"""
STRIP = """\
Va{tag} a{tag} 0 1
Xa{tag} a{tag} 0 0 rppd w={width}u l={short}u b=0 m=1
Vb{tag} b{tag} 0 1
Xb{tag} b{tag} 0 0 rppd w={width}u l={long}u b=0 m=1"""
PRINTS = """\
echo "short_a_{tag} = $&i(Va{tag})"
echo "long_a_{tag} = $&i(Vb{tag})"
"""


def tag(width):
    return f"{width:g}".replace(".", "p")


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Passives:
    section: str
    cap_section: str
    temp: float
    strips: tuple           # (width um, end ohm, ohm/um)
    unit_farad: float

    def strip(self, width):
        for drawn, end, per_um in self.strips:
            if abs(drawn - width) < 1e-9:
                return end, per_um
        raise PassiveError(f"rppd at w = {width:g} um was not measured (widths"
                           f" {', '.join(f'{drawn:g}' for drawn, _, _ in self.strips)} um)")

    @property
    def end_ohm(self):
        return self.strip(RESISTOR_WIDTH)[0]

    @property
    def ohm_per_um(self):
        return self.strip(RESISTOR_WIDTH)[1]

    def resistance(self, length_um, width=RESISTOR_WIDTH):
        end, per_um = self.strip(width)
        return end + per_um * length_um

    def length(self, ohms, width=RESISTOR_WIDTH):
        end, per_um = self.strip(width)
        return (ohms - end) / per_um


def measure(section, cap_section, temp, root=None, ngspice="ngspice", folder=None):
    """One ngspice run at a resistor section, capacitor section and temperature."""
    for name in (section, cap_section):
        if name not in SECTIONS:
            raise PassiveError(f"passive corner {name!r} is not one of {', '.join(SECTIONS)}")
    root = Path(root) if root else kit.kit_root()
    strips = "\n".join(STRIP.format(tag=tag(width), width=width, short=STRIP_LENGTHS[0],
                                     long=STRIP_LENGTHS[1]) for width in WIDTHS)
    prints = "".join(PRINTS.format(tag=tag(width)) for width in WIDTHS).rstrip()
    deck = DECK.format(section=section, cap_section=cap_section, temp=temp,
                       models=kit.ngspice_dir(root) / "models", strips=strips, prints=prints,
                       unit=CAPACITOR_UNIT, frequency=FREQUENCY)

    where = f"the passives at {section}/{cap_section}, {temp} C"
    with tempfile.TemporaryDirectory(dir=folder) as run_folder:
        (Path(run_folder) / "passives.sp").write_text(deck)
        try:
            run_ngspice(Path(run_folder), "passives.sp", where, root, ngspice)
        except NgspiceError as error:
            raise PassiveError(str(error)) from None
        output = (Path(run_folder) / "ngspice.log").read_text(errors="replace")

    names = [f"{length}_a_{tag(width)}" for width in WIDTHS for length in ("short", "long")]
    values = {}
    for name in names + ["unit_f"]:
        match = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        try:
            values[name] = float(match.group(1)) if match else math.nan
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or values[name] == 0:
            raise PassiveError(f"ngspice printed no usable {name} for {where}")

    # end and per-um resistance
    strips = []
    for width in WIDTHS:
        short = 1 / abs(values[f"short_a_{tag(width)}"])
        long = 1 / abs(values[f"long_a_{tag(width)}"])
        per_um = (long - short) / (STRIP_LENGTHS[1] - STRIP_LENGTHS[0])
        strips.append((width, short - per_um * STRIP_LENGTHS[0], per_um))
    return Passives(section, cap_section, float(temp), tuple(strips), values["unit_f"])

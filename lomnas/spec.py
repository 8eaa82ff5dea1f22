"""Reads an LNA specification file strictly into SI values."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "M": 6, "G": 9}
NUMBER = re.compile(r"(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+))(?:[eE](?P<exponent>[+-]?\d+))?")
GLUED = re.compile(NUMBER.pattern + r"[A-Za-z]\w*")
# A TOML key, bare or quoted, dotted or not, as a table's header or a line's key. A line that
# opens an inline table holds other keys too, so it names none.
KEY = r"""(?:[A-Za-z0-9_-]+|"[^"\n]*"|'[^'\n]*')"""
DOTTED = rf"{KEY}(?:\s*\.\s*{KEY})*"
KEY_LINE = re.compile(rf"\s*(?:\[\[?\s*(?P<table>{DOTTED})\s*\]|(?P<key>{DOTTED})\s*=\s*+(?!{{))")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
EXTRACTION_CORNERS = ("typ", "bcs", "wcs")


class SpecError(Exception):
    pass


class Problem(Exception):
    """What is wrong with one value, before the reader adds the file and the key."""


@dataclass(frozen=True)
class Targets:
    noise_figure_db: float
    input_match_db: float
    gain_db: float
    bandwidth: float
    area_um2: float
    follower_share: float
    saturation_margin: float


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp_c: float
    vdd: float
    res: str
    cap: str


@dataclass(frozen=True)
class Spec:
    vdd: float
    budget: float
    rs: float
    band: tuple[float, float]
    load: float
    gain_frequency: float
    targets: Targets
    crossings: tuple[Crossing, ...]
    wiring: object = None               # the floorplan's wiring model (lomnas.wiring.Model)
    extracted: object = None            # Path of the extracted figures of the drawn sizing


@dataclass(frozen=True)
class Quantity:
    what: str
    unit: str | None
    listed: str
    example: str
    prefixed: bool = True

    @property
    def expected(self):
        if self.unit is None:
            return f'{self.what} without a unit, such as "{self.example}"'
        return f'{self.what} in {self.listed}, such as "{self.example}"'

    def read(self, value):
        if not isinstance(value, str):
            raise Problem(f"is {value!r}, not a string")
        number, space, unit = value.partition(" ")
        match = NUMBER.fullmatch(number)
        if not match:
            if self.unit is not None and GLUED.fullmatch(value):
                raise Problem(f'is "{value}", with no space between the number and the unit')
            raise Problem(f'is "{value}", which does not begin with a number')
        if self.unit is None and space:
            raise Problem(f'is "{value}", with a unit')
        if self.unit is not None and not unit:
            raise Problem(f'is "{value}", without a unit')

        exponent = int(match["exponent"] or 0)
        if self.unit is not None:
            exponent += self.prefix(value, unit)
        scaled = float(f"{match['mantissa']}e{exponent}")
        if not math.isfinite(scaled):
            raise Problem(f'is "{value}", not a finite number')
        return scaled

    def prefix(self, value, unit):
        if unit == self.unit:
            return 0
        if self.prefixed and unit[1:] == self.unit and unit[0] in PREFIXES:
            return PREFIXES[unit[0]]
        raise Problem(f'is "{value}", in {unit}')


@dataclass(frozen=True)
class Choice:
    options: tuple[str, ...]

    @property
    def expected(self):
        return "one of " + ", ".join(self.options)

    def read(self, value):
        if not isinstance(value, str):
            raise Problem(f"is {value!r}, not a string")
        if value not in self.options:
            raise Problem(f'is "{value}"')
        return value


class Word:
    expected = "a name of letters, digits and underscores"

    def read(self, value):
        if not isinstance(value, str):
            raise Problem(f"is {value!r}, not a string")
        if not re.fullmatch(r"\w+", value, re.ASCII):
            raise Problem(f'is "{value}"')
        return value


@dataclass(frozen=True)
class Range:
    low: float = -math.inf
    high: float = math.inf
    closed: bool = False

    def holds(self, value):
        if self.closed:
            return self.low <= value <= self.high
        return self.low < value < self.high

    def text(self, unit):
        def show(limit):
            return f"{limit:g} {unit}" if unit else f"{limit:g}"

        if math.isfinite(self.low) and math.isfinite(self.high):
            if self.closed:
                return f"from {show(self.low)} to {show(self.high)}"
            return f"strictly between {show(self.low)} and {show(self.high)}"
        if math.isfinite(self.low):
            return f"{'at least' if self.closed else 'above'} {show(self.low)}"
        return f"{'at most' if self.closed else 'below'} {show(self.high)}"


@dataclass(frozen=True)
class Key:
    field: str
    kind: Quantity | Choice | Word
    bounds: Range | None = None
    sense: str | None = None


# quantities, in the Spec's units
VOLTAGE = Quantity("a voltage", "V", "mV or V", "1.2 V")
CURRENT = Quantity("a current", "A", "uA, mA or A", "700 uA")
RESISTANCE = Quantity("a resistance", "ohm", "ohm, kohm or Mohm", "50 ohm")
FREQUENCY = Quantity("a frequency", "Hz", "kHz, MHz, GHz or Hz", "250 MHz")
CAPACITANCE = Quantity("a capacitance", "F", "fF or pF", "0.2 pF")
LEVEL = Quantity("a level", "dB", "dB", "16 dB", prefixed=False)
AREA = Quantity("an area", "um2", "um2", "20000 um2", prefixed=False)
TEMPERATURE = Quantity("a temperature", "C", "C", "27 C", prefixed=False)
RATIO = Quantity("a ratio", None, "", "0.3")

POSITIVE = Range(low=0)
# the kit's full temperature range
KIT_TEMPERATURES = Range(-40, 125, closed=True)

# the ac and noise benches' sweeps, and the NF point that benches/nc.py reads
AC_SWEEP = (10e6, 5e9)
NOISE_POINTS = 51
NF_FREQUENCY = 300e6

LNA_KEYS = {
    "supply": Key("vdd", VOLTAGE, POSITIVE),
    "current_budget": Key("budget", CURRENT, POSITIVE),
    "source_impedance": Key("rs", RESISTANCE, POSITIVE),
    "band_low": Key("band_low", FREQUENCY, POSITIVE),
    "band_high": Key("band_high", FREQUENCY, POSITIVE),
    "load": Key("load", CAPACITANCE, POSITIVE),
    "gain_frequency": Key("gain_frequency", FREQUENCY, POSITIVE),
}

# targets, each a limit
TARGET_KEYS = {
    "noise_figure": Key("noise_figure_db", LEVEL, POSITIVE, "max"),
    "input_match": Key("input_match_db", LEVEL, Range(high=0), "max"),
    "gain": Key("gain_db", LEVEL, None, "min"),
    "bandwidth": Key("bandwidth", FREQUENCY, POSITIVE, "min"),
    "area": Key("area_um2", AREA, POSITIVE, "max"),
    "follower_share": Key("follower_share", RATIO, Range(0, 1), "min"),
    "saturation_margin": Key("saturation_margin", VOLTAGE, Range(low=0, closed=True), "min"),
}
# max or min, as the sign-off row of the same name
TARGET_SENSE = {key.field: key.sense for key in TARGET_KEYS.values()}

CROSSING_KEYS = {
    "name": Key("name", Word()),
    "process": Key("process", Choice(PROCESSES)),
    "temp": Key("temp_c", TEMPERATURE, KIT_TEMPERATURES),
    "supply": Key("vdd", VOLTAGE, POSITIVE),
    "res": Key("res", Choice(EXTRACTION_CORNERS)),
    "cap": Key("cap", Choice(EXTRACTION_CORNERS)),
}

SECTIONS = ("lna", "targets", "crossing", "layout")


class Reader:
    def __init__(self, path):
        self.path = path

    def error(self, text):
        return SpecError(f"{self.path}: {text}")

    def known(self, table, prefix, keys):
        for key in table:
            if key not in keys:
                raise self.error(f"{prefix}{key} is not a key of the specification,"
                                 f" expected one of {', '.join(keys)}")

    def table(self, data, name):
        if name not in data:
            raise self.error(f"{name} is missing, expected the [{name}] table")
        if not isinstance(data[name], dict):
            raise self.error(f"{name} is {data[name]!r}, expected the [{name}] table")
        return data[name]

    def values(self, table, prefix, keys):
        self.known(table, prefix, keys)
        found = {}
        for name, key in keys.items():
            dotted = prefix + name
            if name not in table:
                raise self.error(f"{dotted} is missing, expected {key.kind.expected}")
            try:
                value = key.kind.read(table[name])
            except Problem as problem:
                raise self.error(f"{dotted} {problem}, expected {key.kind.expected}") from None
            if key.bounds and not key.bounds.holds(value):
                raise self.error(f'{dotted} is "{table[name]}",'
                                 f" expected {key.kind.what} {key.bounds.text(key.kind.unit)}")
            found[key.field] = value
        return found

    def crossings(self, data):
        entries = data.get("crossing")
        if entries is None:
            raise self.error("crossing is missing, expected at least one [[crossing]] table")
        if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
            raise self.error("crossing is not a list of tables, expected [[crossing]] tables")
        if not entries:
            raise self.error("crossing is empty, expected at least one [[crossing]] table")

        found = []
        for index, entry in enumerate(entries):
            crossing = Crossing(**self.values(entry, f"crossing[{index}].", CROSSING_KEYS))
            if any(crossing.name == other.name for other in found):
                raise self.error(f'crossing[{index}].name is "{crossing.name}",'
                                 " expected a name that no other crossing has")
            found.append(crossing)
        return tuple(found)


def hertz(value):
    return f"{value / 1e9:g} GHz" if value >= 1e9 else f"{value / 1e6:g} MHz"


def parse(reader, raw):
    """The TOML of the file's bytes, or an error that gives the line of a byte that is not
    UTF-8 and the name of a key given twice."""
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise reader.error(f"not a valid TOML file, line {line} holds the byte"
                           f" 0x{raw[error.start]:02x}, which is not UTF-8") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
    twice = repeated_key(text, message)
    if twice:
        raise reader.error(f"not a valid TOML file, line {twice[0]} gives the key {twice[1]}"
                           f" a second time ({message})")
    raise reader.error(f"not a valid TOML file ({message})")


def repeated_key(text, message):
    """The line and the key that tomllib's "Cannot overwrite a value" points at, or None."""
    if not message.startswith("Cannot overwrite a value"):
        return None
    # tomllib gives no line when the file ends without a newline after the repeated key
    if "(at end of document)" in message:
        try:
            tomllib.loads(text + "\n")
        except tomllib.TOMLDecodeError as error:
            message = str(error)
    lines = text.split("\n")
    found = re.search(r"\(at line (\d+), column \d+\)", message)
    if not found or int(found[1]) > len(lines):
        return None
    line = int(found[1])
    key = KEY_LINE.match(lines[line - 1])
    if not key:
        return None
    return line, re.sub(r"\s*\.\s*", ".", key["table"] or key["key"])


def read_spec(path):
    reader = Reader(path)
    try:
        with open(path, "rb") as file:
            raw = file.read()
    except OSError as error:
        raise reader.error(f"cannot read the specification ({error.strerror})") from None
    data = parse(reader, raw)
    reader.known(data, "", SECTIONS)

    lna_table = reader.table(data, "lna")
    lna = reader.values(lna_table, "lna.", LNA_KEYS)
    low, high = lna.pop("band_low"), lna.pop("band_high")
    if low >= high:
        raise reader.error(f'lna.band_low is "{lna_table["band_low"]}" and lna.band_high is'
                           f' "{lna_table["band_high"]}", expected band_low below band_high')
    if not low <= lna["gain_frequency"] <= high:
        raise reader.error(f'lna.gain_frequency is "{lna_table["gain_frequency"]}", expected a'
                           f' frequency inside the band, from {lna_table["band_low"]}'
                           f' to {lna_table["band_high"]}')
    start, stop = AC_SWEEP
    if low < start:
        raise reader.error(f'lna.band_low is "{lna_table["band_low"]}", expected a frequency of'
                           f" at least {hertz(start)}, where the ac bench's sweep begins")
    if high > stop:
        raise reader.error(f'lna.band_high is "{lna_table["band_high"]}", expected a frequency of'
                           f" at most {hertz(stop)}, where the ac bench's sweep ends")
    if not low <= NF_FREQUENCY <= high:
        raise reader.error(f'lna.band_low is "{lna_table["band_low"]}" and lna.band_high is'
                           f' "{lna_table["band_high"]}", expected a band that holds'
                           f" {hertz(NF_FREQUENCY)}, where the noise bench prints the NF that"
                           " benches/nc.py reads")

    targets_table = reader.table(data, "targets")
    targets = reader.values(targets_table, "targets.", TARGET_KEYS)
    if targets["bandwidth"] > stop:
        raise reader.error(f'targets.bandwidth is "{targets_table["bandwidth"]}", expected a'
                           f" frequency of at most {hertz(stop)}, where the ac bench's sweep,"
                           " and with it the search for the upper -3 dB frequency, ends")
    crossings = reader.crossings(data)
    return Spec(band=(low, high), targets=Targets(**targets), crossings=crossings,
                **read_layout(reader, data, path), **lna)


def project_root(start):
    """The nearest folder at or above start that holds signoff/ and design/, or None."""
    for folder in (start, *start.parents):
        if (folder / "signoff").is_dir() and (folder / "design").is_dir():
            return folder
    return None


def read_layout(reader, data, path):
    """The wiring model that [layout] names, loaded, and the path of the extracted figures; none
    without [layout]. A relative path is taken from the project's root, the nearest folder that
    holds signoff/ and design/ above the specification's folder or else above the current one."""
    from lomnas import wiring

    if "layout" not in data:
        return {}
    table = reader.table(data, "layout")
    reader.known(table, "layout.", ("wiring", "extracted"))
    names = {}
    for key in ("wiring", "extracted"):
        name = table.get(key)
        if not isinstance(name, str) or not name:
            raise reader.error(f"layout.{key} does not name a file")
        names[key] = Path(name)
    relative = [key for key, name in names.items() if not name.is_absolute()]
    if relative:
        places = (Path(path).resolve().parent, Path.cwd())
        root = project_root(places[0]) or project_root(places[1])
        if root is None:
            raise reader.error(f'layout.{relative[0]} is "{table[relative[0]]}", a path from the'
                               " project's root, expected a folder that holds signoff/ and"
                               f" design/ at or above the specification's folder {places[0]}"
                               f" or the current folder {places[1]}")
        names = {key: root / name for key, name in names.items()}
    try:
        model = wiring.load(names["wiring"])
    except wiring.WiringError as error:
        raise reader.error(f"layout.wiring: {error}") from None
    return {"wiring": model, "extracted": names["extracted"]}

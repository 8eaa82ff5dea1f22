import json
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from benchrun import figure
from lomnas import views
from lomnas.spec import TARGET_SENSE, Crossing, SpecError, Targets, read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNOFF = ROOT / "signoff" / "lna.toml"


def base():
    return tomllib.loads(SPEC.read_text())


def toml_value(value):
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return json.dumps(value)


def dump(data):
    """Writes data as TOML: top-level values first, then tables and arrays of tables."""
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, (dict, list)) or value == []]
    for name, value in data.items():
        if isinstance(value, dict):
            lines.append(f"[{name}]")
            lines += [f"{key} = {toml_value(item)}" for key, item in value.items()]
        elif isinstance(value, list) and value:
            for entry in value:
                lines.append(f"[[{name}]]")
                lines += [f"{key} = {toml_value(item)}" for key, item in entry.items()]
    return "\n".join(lines) + "\n"


def write(tmp_path, data):
    """The specification in tmp_path, its [layout] files still the project's own."""
    if "layout" in data:
        data = dict(data, layout={key: str(ROOT / name) if isinstance(name, str) else name
                                  for key, name in data["layout"].items()})
    path = tmp_path / "spec.toml"
    path.write_text(dump(data))
    return path


def changed(tmp_path, section, key, value):
    data = base()
    table = data[section][0] if section == "crossing" else data[section]
    table[key] = value
    return write(tmp_path, data)


def attribute(spec, where):
    for part in where.split("."):
        spec = spec[int(part)] if part.isdigit() else getattr(spec, part)
    return spec


def dotted(section, key):
    return f"crossing[0].{key}" if section == "crossing" else f"{section}.{key}"


def refused(path):
    with pytest.raises(SpecError) as error:
        read_spec(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    return message


def every_key():
    data = base()
    keys = [(section, key) for section in ("lna", "targets") for key in data[section]]
    return keys + [("crossing", key) for key in data["crossing"][0]]


def test_committed_spec_reads_in_si_units():
    spec = read_spec(SPEC)
    assert spec.vdd == 1.2
    assert spec.budget == 700e-6
    assert spec.rs == 50.0
    assert spec.band == (100e6, 600e6)
    assert spec.load == 0.2e-12
    assert spec.gain_frequency == 250e6
    assert spec.targets == Targets(noise_figure_db=4.0, input_match_db=-10.0, gain_db=16.0,
                                   bandwidth=700e6, area_um2=20000.0, follower_share=0.3,
                                   saturation_margin=50e-3)
    assert spec.crossings == tuple(
        Crossing(name=f"{tag}_{round(vdd * 100)}", process=process, temp_c=temp, vdd=vdd,
                 res=corner, cap=corner)
        for tag, process, temp, corner in (("ss_0c_bcs", "ss", 0.0, "bcs"),
                                           ("ff_70c_wcs", "ff", 70.0, "wcs"))
        for vdd in (1.14, 1.2, 1.26))


def test_committed_file_round_trips_through_the_test_writer(tmp_path):
    assert read_spec(write(tmp_path, base())) == read_spec(SPEC)


# prefixes
@pytest.mark.parametrize("section, key, text, field, value", [
    ("lna", "current_budget", "0.7 mA", "budget", 700e-6),
    ("lna", "current_budget", "700000 nA", "budget", 700e-6),
    ("lna", "current_budget", "1 mA", "budget", 1e-3),
    ("lna", "current_budget", "1000 uA", "budget", 1e-3),
    ("lna", "current_budget", "0.0007 A", "budget", 700e-6),
    ("lna", "supply", "1200 mV", "vdd", 1.2),
    ("lna", "source_impedance", "0.05 kohm", "rs", 50.0),
    ("lna", "source_impedance", "50000 mohm", "rs", 50.0),
    ("lna", "load", "200 fF", "load", 0.2e-12),
    ("lna", "band_high", "0.6 GHz", "band", (100e6, 600e6)),
    ("lna", "band_low", "100000 kHz", "band", (100e6, 600e6)),
    ("lna", "gain_frequency", "2.5e2 MHz", "gain_frequency", 250e6),
])
def test_prefixes_scale_both_ways(tmp_path, section, key, text, field, value):
    spec = read_spec(changed(tmp_path, section, key, text))
    assert getattr(spec, field) == value


@pytest.mark.parametrize("section, key, text, field, value", [
    ("targets", "bandwidth", "0.7 GHz", "bandwidth", 700e6),
    ("targets", "saturation_margin", "0.05 V", "saturation_margin", 50e-3),
    ("targets", "saturation_margin", "50000 uV", "saturation_margin", 50e-3),
])
def test_target_prefixes(tmp_path, section, key, text, field, value):
    spec = read_spec(changed(tmp_path, section, key, text))
    assert getattr(spec.targets, field) == value


def test_milliamps_and_microamps_read_alike(tmp_path):
    milli = read_spec(changed(tmp_path, "lna", "current_budget", "0.7 mA"))
    micro = read_spec(changed(tmp_path, "lna", "current_budget", "700 uA"))
    assert milli == micro == read_spec(SPEC)


# missing and unknown keys
@pytest.mark.parametrize("section, key", every_key())
def test_missing_key(tmp_path, section, key):
    data = base()
    table = data[section][0] if section == "crossing" else data[section]
    del table[key]
    message = refused(write(tmp_path, data))
    assert f"{dotted(section, key)} is missing, expected " in message


@pytest.mark.parametrize("section", ["lna", "targets", "crossing"])
def test_missing_section(tmp_path, section):
    data = base()
    del data[section]
    message = refused(write(tmp_path, data))
    assert f"{section} is missing, expected " in message


def test_empty_crossing_list(tmp_path):
    data = base()
    data["crossing"] = []
    assert "crossing is empty, expected at least one [[crossing]] table" in refused(
        write(tmp_path, data))


def test_crossing_as_a_single_table(tmp_path):
    data = base()
    data["crossing"] = data["crossing"][0]
    assert "crossing is not a list of tables" in refused(write(tmp_path, data))


def test_section_that_is_not_a_table(tmp_path):
    data = base()
    data["targets"] = "16 dB"
    assert "targets is '16 dB', expected the [targets] table" in refused(write(tmp_path, data))


@pytest.mark.parametrize("section, key", [
    ("lna", "current_budjet"), ("targets", "iip3"), ("crossing", "corner")])
def test_unknown_key(tmp_path, section, key):
    message = refused(changed(tmp_path, section, key, "1 V"))
    assert f"{dotted(section, key)} is not a key of the specification, expected one of" in message


def test_unknown_section(tmp_path):
    data = base()
    data["switch"] = {"supply": "1.2 V"}
    message = refused(write(tmp_path, data))
    assert "switch is not a key of the specification, expected one of lna, targets, crossing" in (
        message)


def test_unknown_top_level_value(tmp_path):
    data = base()
    data["kit"] = "ihp-sg13g2"
    assert "kit is not a key of the specification" in refused(write(tmp_path, data))


# units
@pytest.mark.parametrize("section, key, text, expected", [
    ("lna", "current_budget", "700 mV", "a current in uA, mA or A"),
    ("lna", "current_budget", "700", "a current in uA, mA or A"),
    ("lna", "current_budget", "700 uX", "a current in uA, mA or A"),
    ("lna", "supply", "1.2 A", "a voltage in mV or V"),
    ("lna", "supply", "1.2 v", "a voltage in mV or V"),
    ("lna", "source_impedance", "50 Ohm", "a resistance in ohm, kohm or Mohm"),
    ("lna", "band_low", "100 MV", "a frequency in kHz, MHz, GHz or Hz"),
    ("lna", "band_high", "600 mhz", "a frequency in kHz, MHz, GHz or Hz"),
    ("lna", "load", "0.2 pH", "a capacitance in fF or pF"),
    ("targets", "noise_figure", "4 mdB", "a level in dB"),
    ("targets", "gain", "16", "a level in dB"),
    ("targets", "area", "0.02 mm2", "an area in um2"),
    ("targets", "area", "20000 um", "an area in um2"),
    ("targets", "follower_share", "0.3 A", "a ratio without a unit"),
    ("targets", "follower_share", "30 %", "a ratio without a unit"),
    ("targets", "saturation_margin", "50 mA", "a voltage in mV or V"),
    ("crossing", "temp", "273 K", "a temperature in C"),
    ("crossing", "temp", "0 mC", "a temperature in C"),
    ("crossing", "supply", "1.14", "a voltage in mV or V"),
])
def test_wrong_unit(tmp_path, section, key, text, expected):
    message = refused(changed(tmp_path, section, key, text))
    assert f'{dotted(section, key)} is "{text}", ' in message
    assert f"expected {expected}" in message


@pytest.mark.parametrize("text", ["lots uA", "1.2.3 uA", "inf uA", "nan uA", "uA", "", " 700 uA",
                                  "0x2bc uA", "7,00 uA", "1.2.3uA"])
def test_non_numeric(tmp_path, text):
    message = refused(changed(tmp_path, "lna", "current_budget", text))
    assert f'lna.current_budget is "{text}", which does not begin with a number' in message
    assert 'expected a current in uA, mA or A, such as "700 uA"' in message


def test_non_numeric_ratio(tmp_path):
    message = refused(changed(tmp_path, "targets", "follower_share", "a third"))
    assert 'targets.follower_share is "a third", which does not begin with a number' in message
    assert 'expected a ratio without a unit, such as "0.3"' in message


@pytest.mark.parametrize("section, key, text, expected", [
    ("lna", "current_budget", "700uA", 'a current in uA, mA or A, such as "700 uA"'),
    ("lna", "current_budget", "7e2uA", 'a current in uA, mA or A, such as "700 uA"'),
    ("lna", "current_budget", "700mV", 'a current in uA, mA or A, such as "700 uA"'),
    ("lna", "supply", "1.2V", 'a voltage in mV or V, such as "1.2 V"'),
    ("lna", "band_high", "600MHz", 'a frequency in kHz, MHz, GHz or Hz, such as "250 MHz"'),
    ("targets", "gain", "16dB", 'a level in dB, such as "16 dB"'),
    ("targets", "area", "20000um2", 'an area in um2, such as "20000 um2"'),
    ("crossing", "temp", "-40C", 'a temperature in C, such as "27 C"'),
])
def test_number_glued_to_its_unit(tmp_path, section, key, text, expected):
    message = refused(changed(tmp_path, section, key, text))
    assert (f'{dotted(section, key)} is "{text}", with no space between the number and the unit,'
            f" expected {expected}") in message


def test_ratio_glued_to_a_word_does_not_begin_with_a_number(tmp_path):
    message = refused(changed(tmp_path, "targets", "follower_share", "0.3x"))
    assert 'targets.follower_share is "0.3x", which does not begin with a number' in message


@pytest.mark.parametrize("text", ["1e999 V", "-1e999 V", "1e996 kV"])
def test_non_finite_number(tmp_path, text):
    message = refused(changed(tmp_path, "lna", "supply", text))
    assert f'lna.supply is "{text}", not a finite number, expected a voltage' in message


@pytest.mark.parametrize("section, key, value", [
    ("lna", "current_budget", 700), ("lna", "supply", 1.2), ("lna", "load", math.inf),
    ("targets", "follower_share", 0.3), ("targets", "gain", True),
    ("crossing", "process", 1), ("crossing", "name", 7), ("crossing", "temp", 0),
    ("lna", "supply", {"value": "1.2 V"}), ("lna", "supply", ["1.2 V"]),
])
def test_value_that_is_not_a_string(tmp_path, section, key, value):
    message = refused(changed(tmp_path, section, key, value))
    assert f"{dotted(section, key)} is {value!r}, not a string, expected " in message


# bounds, a value just inside and just outside each
@pytest.mark.parametrize("section, key, inside, where, read, outside, expected", [
    ("lna", "current_budget", "1 uA", "budget", 1e-6, "0 uA", "a current above 0 A"),
    ("lna", "current_budget", "1 uA", "budget", 1e-6, "-1 uA", "a current above 0 A"),
    ("lna", "supply", "1 mV", "vdd", 1e-3, "0 V", "a voltage above 0 V"),
    ("lna", "source_impedance", "1 ohm", "rs", 1.0, "0 ohm", "a resistance above 0 ohm"),
    ("lna", "load", "1 fF", "load", 1e-15, "0 pF", "a capacitance above 0 F"),
    ("lna", "load", "1 fF", "load", 1e-15, "-0.2 pF", "a capacitance above 0 F"),
    ("lna", "band_low", "10 MHz", "band.0", 10e6, "0 Hz", "a frequency above 0 Hz"),
    ("targets", "noise_figure", "0.1 dB", "targets.noise_figure_db", 0.1, "0 dB",
     "a level above 0 dB"),
    ("targets", "input_match", "-0.1 dB", "targets.input_match_db", -0.1, "0 dB",
     "a level below 0 dB"),
    ("targets", "bandwidth", "1 MHz", "targets.bandwidth", 1e6, "0 MHz",
     "a frequency above 0 Hz"),
    ("targets", "area", "1 um2", "targets.area_um2", 1.0, "0 um2", "an area above 0 um2"),
    ("targets", "follower_share", "0.01", "targets.follower_share", 0.01, "0",
     "a ratio strictly between 0 and 1"),
    ("targets", "follower_share", "0.99", "targets.follower_share", 0.99, "1",
     "a ratio strictly between 0 and 1"),
    ("targets", "saturation_margin", "0 mV", "targets.saturation_margin", 0.0, "-1 mV",
     "a voltage at least 0 V"),
    ("crossing", "temp", "-40 C", "crossings.0.temp_c", -40.0, "-41 C",
     "a temperature from -40 C to 125 C"),
    ("crossing", "temp", "125 C", "crossings.0.temp_c", 125.0, "126 C",
     "a temperature from -40 C to 125 C"),
    ("crossing", "supply", "1 mV", "crossings.0.vdd", 1e-3, "0 V", "a voltage above 0 V"),
])
def test_bound(tmp_path, section, key, inside, where, read, outside, expected):
    assert attribute(read_spec(changed(tmp_path, section, key, inside)), where) == read

    message = refused(changed(tmp_path, section, key, outside))
    assert f'{dotted(section, key)} is "{outside}", expected {expected}' in message


@pytest.mark.parametrize("low, high", [("600 MHz", "100 MHz"), ("600 MHz", "600 MHz"),
                                       ("0.6 GHz", "600000 kHz")])
def test_band_reversed_or_empty(tmp_path, low, high):
    data = base()
    data["lna"].update(band_low=low, band_high=high, gain_frequency=low)
    message = refused(write(tmp_path, data))
    assert (f'lna.band_low is "{low}" and lna.band_high is "{high}",'
            " expected band_low below band_high") in message


def test_narrow_band_in_order_reads(tmp_path):
    data = base()
    data["lna"].update(band_low="300 MHz", band_high="301 MHz", gain_frequency="301 MHz")
    assert read_spec(write(tmp_path, data)).band == (300e6, 301e6)


@pytest.mark.parametrize("inside, outside", [("100 MHz", "99 MHz"), ("600 MHz", "601 MHz")])
def test_gain_frequency_inside_the_band(tmp_path, inside, outside):
    assert read_spec(changed(tmp_path, "lna", "gain_frequency", inside)).gain_frequency == (
        float(inside.split()[0]) * 1e6)
    message = refused(changed(tmp_path, "lna", "gain_frequency", outside))
    assert (f'lna.gain_frequency is "{outside}", expected a frequency inside the band,'
            " from 100 MHz to 600 MHz") in message


# the band against the benches' sweeps
SWEEP_BEGINS = "where the ac bench's sweep begins"
SWEEP_ENDS = "where the ac bench's sweep ends"
HOLDS_300 = ("expected a band that holds 300 MHz, where the noise bench prints the NF that"
             " benches/nc.py reads")


@pytest.mark.parametrize("inside, outside, expected", [
    (dict(band_low="10 MHz"), dict(band_low="9.99 MHz"),
     f'lna.band_low is "9.99 MHz", expected a frequency of at least 10 MHz, {SWEEP_BEGINS}'),
    (dict(band_high="5 GHz"), dict(band_high="5.01 GHz"),
     f'lna.band_high is "5.01 GHz", expected a frequency of at most 5 GHz, {SWEEP_ENDS}'),
    (dict(band_low="300 MHz", gain_frequency="400 MHz"),
     dict(band_low="301 MHz", gain_frequency="400 MHz"),
     f'lna.band_low is "301 MHz" and lna.band_high is "600 MHz", {HOLDS_300}'),
    (dict(band_high="300 MHz"), dict(band_high="299 MHz"),
     f'lna.band_low is "100 MHz" and lna.band_high is "299 MHz", {HOLDS_300}'),
])
def test_band_inside_the_benches_sweeps(tmp_path, inside, outside, expected):
    data = base()
    data["lna"].update(inside)
    read_spec(write(tmp_path, data))

    data = base()
    data["lna"].update(outside)
    assert expected in refused(write(tmp_path, data))


def test_bandwidth_target_inside_the_ac_sweep(tmp_path):
    assert read_spec(changed(tmp_path, "targets", "bandwidth", "5 GHz")).targets.bandwidth == 5e9
    message = refused(changed(tmp_path, "targets", "bandwidth", "5.01 GHz"))
    assert ('targets.bandwidth is "5.01 GHz", expected a frequency of at most 5 GHz, where the ac'
            " bench's sweep, and with it the search for the upper -3 dB frequency, ends") in (
        message)


def test_band_above_the_ac_sweep_is_refused_on_reading(tmp_path):
    data = base()
    data["lna"].update(band_low="0.3 GHz", band_high="30.3 GHz", gain_frequency="1 GHz")
    assert f'lna.band_high is "30.3 GHz", expected a frequency of at most 5 GHz, {SWEEP_ENDS}' in (
        refused(write(tmp_path, data)))


def test_committed_benches_are_rendered_from_the_committed_band():
    rendered = views.benches(read_spec(SPEC), "generated by lomnas size from specs/lna.toml; do"
                                              " not edit")
    for name in ("ac", "noise"):
        assert rendered[name] == (ROOT / "benches" / f"{name}.sp").read_text()


def test_band_whose_300_mhz_falls_between_the_sweep_points_gets_its_nf(tmp_path):
    # F = 1 + RS Rp / |Rp + 1/(j w Cp)|^2 of the shunt RC with the source at 290 K
    def nf_db(frequency):
        reactance = 1 / (2 * math.pi * frequency * 10e-12)
        return 10 * math.log10(1 + 50 * 50 / (50 ** 2 + reactance ** 2))

    data = base()
    data["lna"]["band_high"] = "700 MHz"
    lines = views.benches(read_spec(write(tmp_path, data)), "test")["noise"].splitlines()
    assert "noise v(out) Vsrc lin 1 3e+08 3e+08" in lines
    cell = ROOT / "tests" / "cases" / "shunt_rc.sp"
    deck = [lines[0], ".temp 16.85", ".param vdd=1.2", f".include {cell}"] + lines[1:]
    (tmp_path / "noise.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert figure(run.stdout, "nf_300_db") == pytest.approx(nf_db(300e6), abs=0.01)
    assert figure(run.stdout, "nf_max_db") == pytest.approx(nf_db(700e6), abs=0.01)


# crossings
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_process_reads(tmp_path, process):
    assert read_spec(changed(tmp_path, "crossing", "process", process)).crossings[0].process == (
        process)


@pytest.mark.parametrize("key, text, expected", [
    ("process", "TT", "one of tt, ss, ff, sf, fs"),
    ("process", "snf", "one of tt, ss, ff, sf, fs"),
    ("res", "typical", "one of typ, bcs, wcs"),
    ("cap", "", "one of typ, bcs, wcs"),
    ("name", "ss 0c", "a name of letters, digits and underscores"),
    ("name", "", "a name of letters, digits and underscores"),
])
def test_crossing_choice_outside_its_set(tmp_path, key, text, expected):
    message = refused(changed(tmp_path, "crossing", key, text))
    assert f'crossing[0].{key} is "{text}", expected {expected}' in message


@pytest.mark.parametrize("res, cap", [("typ", "wcs"), ("wcs", "typ"), ("bcs", "bcs")])
def test_extraction_corners_read(tmp_path, res, cap):
    data = base()
    data["crossing"][0].update(res=res, cap=cap)
    crossing = read_spec(write(tmp_path, data)).crossings[0]
    assert (crossing.res, crossing.cap) == (res, cap)


def test_second_crossing_is_named_by_its_index(tmp_path):
    data = base()
    data["crossing"] = data["crossing"][:1]
    data["crossing"].append(dict(data["crossing"][0], name="ff_125c_high", process="ff",
                                 temp="125 C", supply="1.26 V"))
    spec = read_spec(write(tmp_path, data))
    assert [c.name for c in spec.crossings] == ["ss_0c_bcs_114", "ff_125c_high"]
    assert spec.crossings[1].vdd == 1.26

    data["crossing"][1]["supply"] = "1.26 A"
    assert 'crossing[1].supply is "1.26 A", in A, expected a voltage' in refused(
        write(tmp_path, data))


def test_repeated_crossing_name(tmp_path):
    data = base()
    data["crossing"] = data["crossing"][:1]
    data["crossing"].append(dict(data["crossing"][0], process="ff"))
    message = refused(write(tmp_path, data))
    assert 'crossing[1].name is "ss_0c_bcs_114", expected a name that no other crossing has' in (
        message)


# unreadable files
def test_garbled_file(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[lna\nsupply = "1.2 V"\n')
    assert "not a valid TOML file" in refused(path)


def test_file_cut_short(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text()[:-10])
    assert "not a valid TOML file" in refused(path)


def test_file_that_is_not_text(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_bytes(b'[lna]\nsupply = "1.2 \xff V"\n')
    assert "not a valid TOML file" in refused(path)


@pytest.mark.parametrize("raw, line, byte", [
    (b'\xfe[lna]\nsupply = "1.2 V"\n', 1, "0xfe"),
    (b'[lna]\nsupply = "1.2 \xff V"\n', 2, "0xff"),
    (b'[lna]\nsupply = "1.2 V"\n# \xc3\n', 3, "0xc3"),
])
def test_byte_that_is_not_utf8_is_given_by_line(tmp_path, raw, line, byte):
    path = tmp_path / "spec.toml"
    path.write_bytes(raw)
    assert f"not a valid TOML file, line {line} holds the byte {byte}, which is not UTF-8" in (
        refused(path))


@pytest.mark.parametrize("old, new, line, key", [
    ('supply = "1.2 V"\n', 'supply = "1.2 V"\nsupply = "1.3 V"\n', 4, "supply"),
    ('load = "0.2 pF"\n', 'load = "0.2 pF"\n  "load"  =  "0.3 pF"\n', 9, '"load"'),
    ('cap = "bcs"\n', 'cap = "bcs"\ncap = "wcs"\n', 31, "cap"),
])
def test_key_given_twice_is_named(tmp_path, old, new, line, key):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace(old, new, 1))
    assert f"not a valid TOML file, line {line} gives the key {key} a second time" in (
        refused(path))


def test_key_given_twice_on_the_last_line_without_a_newline(tmp_path):
    # tomllib's own message gives no line here
    path = tmp_path / "spec.toml"
    path.write_text(dump(base()) + 'cap = "bcs"\ncap = "wcs"')
    lines = len(dump(base()).splitlines()) + 2
    assert f"line {lines} gives the key cap a second time" in refused(path)


def test_key_given_twice_in_an_inline_table_keeps_tomllib_message(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(SPEC.read_text().replace('load = "0.2 pF"\n', 'load = "0.2 pF"\n'
                                             'load = {value = "0.3 pF"}\n', 1))
    message = refused(path)
    assert "not a valid TOML file (Cannot overwrite a value (at line 9" in message


def test_missing_file(tmp_path):
    assert "cannot read the specification" in refused(tmp_path / "absent.toml")


def test_directory_instead_of_a_file(tmp_path):
    assert "cannot read the specification" in refused(tmp_path)


def test_path_given_as_text():
    assert read_spec(str(SPEC)) == read_spec(SPEC)


def test_reader_writes_nothing(tmp_path):
    good = write(tmp_path, base())
    bad = tmp_path / "bad.toml"
    bad.write_text(dump(base()).replace('"700 uA"', '"700 mV"'))
    before = sorted(tmp_path.iterdir())
    read_spec(good)
    refused(bad)
    assert sorted(tmp_path.iterdir()) == before


# the targets against the sign-off rows of the same names
def signoff_rows():
    rows = {}
    for path in (LIMITS, SIGNOFF):
        for row in tomllib.loads(path.read_text())["spec"]:
            assert row["name"] not in rows, f"{row['name']} appears twice in the sign-off files"
            rows[row["name"]] = row
    return rows


SIGNOFF_UNITS = {"uA": 1e-6, "mV": 1e-3, "MHz": 1e6, "dB": 1.0, "um2": 1.0, None: 1.0}
SIGNOFF_ROWS = [
    ("supply_current", "budget", "max"),
    ("noise_figure", "noise_figure_db", "max"),
    ("input_match", "input_match_db", "max"),
    ("gain", "gain_db", "min"),
    ("bandwidth", "bandwidth", "min"),
    ("area", "area_um2", "max"),
    ("follower_share", "follower_share", "min"),
    ("saturation_margin", "saturation_margin", "min"),
]


@pytest.mark.parametrize("row, field, sense", SIGNOFF_ROWS)
def test_targets_equal_the_signoff_limits(row, field, sense):
    spec = read_spec(SPEC)
    limit = signoff_rows()[row]
    assert sense in limit and ({"max", "min"} - {sense}).isdisjoint(limit)
    assert not limit.get("stretch", False)
    expected = limit[sense] * SIGNOFF_UNITS[limit.get("unit")]

    if field == "budget":
        assert spec.budget == pytest.approx(expected, rel=1e-12)
    else:
        assert getattr(spec.targets, field) == pytest.approx(expected, rel=1e-12)
        assert TARGET_SENSE[field] == sense


def test_every_target_has_a_signoff_row():
    fields = {field for _, field, _ in SIGNOFF_ROWS if field != "budget"}
    assert set(TARGET_SENSE) == set(Targets.__dataclass_fields__) == fields


# the floorplan's wiring model and the recorded extracted figures
def test_layout_names_the_wiring_model_and_the_extracted_figures():
    spec = read_spec(SPEC)
    assert spec.wiring.terms and spec.extracted == ROOT / "design/lna/extracted.toml"


@pytest.mark.parametrize("layout, message", [
    ({"wiring": "design/lna/none.toml", "extracted": "design/lna/extracted.toml"},
     "layout.wiring: cannot read"),
    ({"wiring": "design/lna/wiring.toml"}, "layout.extracted does not name a file"),
    ({"wiring": "design/lna/wiring.toml", "extracted": "x", "rows": 2},
     "layout.rows is not a key of the specification"),
])
def test_garbled_layout_is_refused(tmp_path, layout, message):
    assert message in refused(write(tmp_path, dict(base(), layout=layout)))


def test_a_specification_without_layout_sizes_the_schematic(tmp_path):
    data = base()
    del data["layout"]
    spec = read_spec(write(tmp_path, data))
    assert spec.wiring is None and spec.extracted is None


def project_copy(tmp_path, folders=("signoff", "design")):
    """A folder holding folders, with the project's wiring model and extracted figures when one
    of them is design/."""
    root = tmp_path / "project"
    for name in folders:
        (root / name).mkdir(parents=True)
    if "design" in folders:
        (root / "design" / "lna").mkdir()
        for name in ("wiring.toml", "extracted.toml"):
            shutil.copy(ROOT / "design" / "lna" / name, root / "design" / "lna" / name)
    return root


def spec_in(folder):
    """The committed specification, with its relative [layout] paths, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mine.toml"
    path.write_text(SPEC.read_text())
    return path


def test_specification_outside_the_project_takes_layout_from_the_current_project(
        tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    spec = read_spec(spec_in(tmp_path / "away"))
    assert spec.extracted == ROOT / "design/lna/extracted.toml"
    assert spec.wiring == read_spec(SPEC).wiring


def test_specification_deep_in_a_project_takes_layout_from_that_project(tmp_path, monkeypatch):
    root = project_copy(tmp_path)
    monkeypatch.chdir(ROOT)
    spec = read_spec(spec_in(root / "specs" / "wide"))
    assert spec.extracted == root / "design/lna/extracted.toml"


def test_committed_specification_takes_layout_from_its_project_from_any_folder(
        tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert read_spec(SPEC).extracted == ROOT / "design/lna/extracted.toml"


@pytest.mark.parametrize("folders", [(), ("design",), ("signoff",)])
def test_no_project_root_names_where_it_looked(tmp_path, monkeypatch, folders):
    root = project_copy(tmp_path, folders)
    away = tmp_path / "away"
    path = spec_in(root / "specs")
    away.mkdir()
    monkeypatch.chdir(away)
    message = refused(path)
    assert ('layout.wiring is "design/lna/wiring.toml", a path from the project\'s root, expected'
            " a folder that holds signoff/ and design/ at or above the specification's folder"
            f" {root / 'specs'} or the current folder {away}") in message


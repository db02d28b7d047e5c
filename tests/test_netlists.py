import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["lecbiquad_core", "lecbiquad_dac", "lecbiquad_replica", "lecbiquad_buffer",
         "lecbiquad_injector", "lecbiquad_comparator", "lecbiquad4_a", "lecbiquad4_b", "lecbiquad4_buffer"]
OWN = re.compile(r"^(lecbiquad\w*)$")


def netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlist first")
    return path.read_text()


def instances(text):
    for line in text.splitlines():
        if line[:1].lower() == "x":
            words = line.split()
            values = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            yield words[0], model, values


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", value)
    if not match:
        raise ValueError(f"unreadable size {value}")
    number = float(match[1])
    return number * scale[match[2]] if match[2] else number * 1e6


def generators():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import lecbiquad4_b
        import lecbiquad_comparator
        import lecbiquad_core
        import lecbiquad_injector
    finally:
        sys.path.pop(0)
    return {**{cell: (lambda banks=banks: lecbiquad_core.schematic(banks)) for cell, banks in lecbiquad_core.CELLS.items()},
            "lecbiquad4_b": lecbiquad4_b.schematic,
            "lecbiquad_comparator": lecbiquad_comparator.schematic,
            "lecbiquad_injector": lecbiquad_injector.schematic}


@pytest.mark.parametrize("cell", ["lecbiquad_core", "lecbiquad4_a", "lecbiquad4_b",
                                  "lecbiquad_comparator", "lecbiquad_injector"])
def test_written_schematic_matches_its_generator(cell):
    committed = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert generators()[cell]() == committed, f"xschem/{cell}.sch differs from what its size table writes"


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier_on_own_subcircuits(cell):
    for name, model, values in instances(netlist(cell)):
        if OWN.match(model):
            assert "m" not in values, f"{cell}: {name} puts m= on {model}"
        else:
            assert values.get("m", "1") == "1", f"{cell}: {name} has m={values['m']}"


@pytest.mark.parametrize("cell", CELLS)
def test_fingers_at_most_10um(cell):
    for name, model, values in instances(netlist(cell)):
        if model.startswith("sg13_"):
            width = microns(values["w"]) / int(values.get("ng", "1"))
            assert width <= 10.0 + 1e-9, f"{cell}: {name} has {width:g} um fingers"


def test_dac_unit_area():
    text = netlist("lecbiquad_dac")
    unit = re.search(r"(?ms)^\.subckt lecbiquad_dac_unit .*?^\.ends", text)
    assert unit, "no lecbiquad_dac_unit in the DAC netlist"
    sources = [values for name, model, values in instances(unit[0]) if model == "sg13_lv_pmos"
               and microns(values["l"]) >= 1.0]
    assert len(sources) == 1, "the unit should hold exactly one long PMOS current source"
    area = microns(sources[0]["w"]) * microns(sources[0]["l"])
    assert area >= 60.0, f"DAC unit gate area {area:g} um2 is under the 60 um2 that the MSB step margin was set with"


def test_dac_unit_count():
    text = netlist("lecbiquad_dac")
    top = re.search(r"(?ms)^\.subckt lecbiquad_dac .*?^\.ends", text)[0]
    lines = [line.split() for line in top.splitlines()]
    units = [words for words in lines if words and words[-1] == "lecbiquad_dac_unit" and "IOUT" in words]
    halves = [words for words in lines if words and words[-1] == "lecbiquad_dac_half" and "IOUT" in words]
    assert len(units) == 63, f"{len(units)} switched units reach IOUT, 63 expected"
    assert len(halves) == 2, f"{len(halves)} half units reach IOUT, 2 expected (one always on, one off in trials)"


# ---- FOLDED EXTRACTION ----

def test_fold_drops_the_lumped_source_of_a_joined_finger():
    import sys
    sys.path.insert(0, str(ROOT / "layout"))
    from merge_fingers import folded

    lines = [
        "X1 XHP6 AHN XHP6 BHP sg13_lv_pmos ad=0.171p pd=1.28u as=28.049p ps=0.18367m w=0.9u l=0.18u pre_layout=0",
        "X2 XHP6 AHN XHP6 BHP sg13_lv_pmos ad=0.171p pd=1.28u as=0 ps=0 w=0.9u l=0.18u pre_layout=0",
        "X3 DHP6 AHN BHP BHP sg13_lv_pmos ad=0.418p pd=2.58u as=0.2p ps=1.5u w=2.2u l=0.18u pre_layout=0",
        "C1 XHP6 AHN 2.5f",
    ]
    others, devices = folded(lines)
    assert others == ["C1 XHP6 AHN 2.5f"]
    assert len(devices) == 2
    joined = [device.split() for device in devices if " XHP6 AHN XHP6 " in device]
    assert len(joined) == 1
    values = dict(word.split("=") for word in joined[0][6:])
    assert values["m"] == "2"
    for name, expected in (("ad", 0.171e-12), ("as", 0.171e-12), ("pd", 1.28e-6), ("ps", 1.28e-6)):
        assert float(values[name]) == pytest.approx(expected, rel=1e-6), name

    # a finger between two nets keeps both its areas, taken in the folded order
    other = dict(word.split("=") for word in [device for device in devices if "DHP6" in device][0].split()[6:])
    assert float(other["ad"]) == pytest.approx(0.2e-12, rel=1e-6)
    assert float(other["as"]) == pytest.approx(0.418e-12, rel=1e-6)


def test_fold_keeps_the_total_area_of_unlike_fingers():
    import sys
    sys.path.insert(0, str(ROOT / "layout"))
    from merge_fingers import folded

    lines = [f"X{i} AHP D5 XHP6 XHP6 sg13_lv_pmos ad=95f pd=0.88u as={area} ps={edge} w=0.5u l=0.13u pre_layout=0"
             for i, (area, edge) in enumerate([("95f", "0.88u")] * 3 + [("0.17p", "1.68u")])]
    _, devices = folded(lines)
    assert len(devices) == 1
    values = dict(word.split("=") for word in devices[0].split()[6:])
    assert int(values["m"]) * float(values["as"]) == pytest.approx(3 * 95e-15 + 0.17e-12, rel=1e-6)
    assert int(values["m"]) * float(values["ps"]) == pytest.approx(3 * 0.88e-6 + 1.68e-6, rel=1e-6)
    assert int(values["m"]) * float(values["ad"]) == pytest.approx(4 * 95e-15, rel=1e-6)

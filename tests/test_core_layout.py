# ==============================================================================
# test_core_layout.py
# Tests of the core layout script's netlist reading
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "core"
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("0.15u", 0.15), ("150n", 0.15), ("2e-6", 2.0), ("5.00u", 5.0), ("11.00u", 11.0),
])
def test_value_in_micrometres(text, expected):
    assert core.spice_value(text) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", ["0.15x", "", "u", "w=1u"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        core.spice_value(text)


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def test_continued_lines_and_comments():
    pins, elements = core.read_subckts(CASES / "continued.sp")["pair_cell"]
    assert pins == ["in", "out", "vdd", "vss"]
    assert [e[0] for e in elements] == ["xmn1", "xmp1"]
    name, nodes, model, params = elements[1]
    assert (nodes, model) == (["out", "in", "vdd", "vdd"], "sg13_lv_pmos")
    assert core.spice_value(params["w"]) == pytest.approx(0.6)
    assert core.spice_value(params["l"]) == pytest.approx(0.13)


def test_file_without_subcircuit_fails():
    with pytest.raises(SystemExit):
        core.read_subckts(CASES / "no_subckt.sp")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        core.read_subckts(CASES / "absent.sp")


def test_instance_nets_take_core_names():
    devices = core.instance_devices("xpre", ["rbl", "pre_n", "vdd"], "kearam_precharge")
    assert [(d["d"], d["g"], d["s"], d["b"]) for d in devices] == [("rbl", "pre_n", "vdd", "vdd")]
    with pytest.raises(SystemExit):
        core.instance_devices("xpre", ["rbl", "pre_n"], "kearam_precharge")


# ------------------------------------------------------------------------------
# Amplifier input row
# ------------------------------------------------------------------------------

def amplifier(order):
    """Input pair devices of one side each, and two dummies, in the order given."""
    unit = dict(cell="nmos", w=2.0, l=0.26, ng=2, s="tail", b="vss")
    devices = {
        "in1_a": dict(unit, name="in1_a", d="drain1", g="rbl"),
        "in1_b": dict(unit, name="in1_b", d="drain1", g="rbl"),
        "in0_a": dict(unit, name="in0_a", d="drain0", g="ref"),
        "in0_b": dict(unit, name="in0_b", d="drain0", g="ref"),
        "dummy_l": dict(unit, name="dummy_l", w=1.0, ng=1, d="tail", g="vss", s="vss"),
        "dummy_r": dict(unit, name="dummy_r", w=1.0, ng=1, d="tail", g="vss", s="vss"),
    }
    return [devices[name] for name in order]


@pytest.fixture(scope="module")
def drawing():
    return core.Drawing()


@pytest.mark.parametrize("order", [
    ["in1_a", "in1_b", "in0_a", "in0_b", "dummy_l", "dummy_r"],
    ["dummy_r", "in0_b", "in0_a", "in1_b", "in1_a", "dummy_l"],
])
def test_pair_is_interdigitated_between_dummies(drawing, order):
    items, used = core.interdigitated(drawing, amplifier(order), ["rbl", "ref"], "vss")
    gates = [item["gates"][0][2] if item["gates"] else None for item in items]
    assert len(items) == 6 and len(used) == 6
    assert gates[1:5] in (["rbl", "ref", "ref", "rbl"], ["ref", "rbl", "rbl", "ref"])
    assert [gates[0], gates[5]] == ["vss", "vss"]
    assert items[0]["strips"][0][4] == "vss" and items[-1]["strips"][-1][4] == "vss"
    shared = [a["strips"][-1][4] == b["strips"][0][4] for a, b in zip(items, items[1:])]
    assert all(shared)


def test_unequal_pair_is_not_interdigitated(drawing):
    devices = amplifier(["in1_a", "in1_b", "in0_a", "dummy_l", "dummy_r"])
    items, used = core.interdigitated(drawing, devices, ["rbl", "ref"], "vss")
    assert items is None and used == []


def test_shorted_dummies_without_schematic_ones(drawing):
    devices = amplifier(["in1_a", "in1_b", "in0_a", "in0_b"])
    items, used = core.interdigitated(drawing, devices, ["rbl", "ref"], "vss")
    assert len(items) == 6 and len(used) == 4
    for dummy in (items[0], items[-1]):
        assert [strip[4] for strip in dummy["strips"]] == ["tail", "tail"]
        assert dummy["gates"][0][2] == "vss"


def test_wide_pair_is_split_into_units(drawing):
    unit = dict(cell="nmos", w=4.0, l=0.26, ng=4, s="tail", b="vss")
    devices = [dict(unit, name="in1", d="drain1", g="rbl"), dict(unit, name="in0", d="drain0", g="ref")]
    items, used = core.interdigitated(drawing, devices, ["rbl", "ref"], "vss")
    drains = [item["strips"][1][4] for item in items[1:-1]]
    assert drains == ["drain1", "drain0", "drain0", "drain1"]
    assert [item["strips"][0][4] for item in items[1:-1]] == ["tail"] * 4

# ==============================================================================
# test_logic_bench.py
# Known-answer tests of the logic bench's script
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_bench  # noqa: E402

# Stand-ins for Icarus: iverilog writes its program file, and vvp prints
# the case file named for the program, or fails when told to.
FAKE_IVERILOG = """
import os, sys
if os.environ.get("FAKE_FAIL") == "iverilog":
    sys.exit(1)
out = sys.argv[sys.argv.index("-o") + 1]
open(out, "w").write(" ".join(sys.argv[1:]))
"""

FAKE_VVP = """
import os, sys
program = os.path.basename(sys.argv[2])[:-len(".vvp")]
if os.environ.get("FAKE_FAIL") == "vvp":
    sys.exit(2)
print(open(os.environ["FAKE_" + program.upper()]).read(), end="")
"""


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Figures in a run's output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, figure, value", [
    ("bench_clean.log", "failures", 0),
    ("bench_failing.log", "failures", 27594),
    ("reset_clean.log", "reset_unknowns", 0),
    ("reset_unknown.log", "reset_unknowns", 17),
])
def test_known_figures(name, figure, value):
    assert logic_bench.read_figure(text(name), figure, name) == value


@pytest.mark.parametrize("old, new", [
    ("failures = 27594\n", ""),
    ("failures = 27594", "failures = 27594\nfailures = 0"),
    ("failures = 27594", "failures = -1"),
    ("failures = 27594", "failures = 2.5"),
    ("failures = 27594", "failures = x"),
    ("failures = 27594", "failures=3"),
    ("failures = 27594", "failures = "),
])
def test_missing_or_garbled_figure_fails(old, new):
    output = text("bench_failing.log")
    assert old in output

    with pytest.raises(logic_bench.LogicError):
        logic_bench.read_figure(output.replace(old, new), "failures", "case")


# ------------------------------------------------------------------------------
# Netlist age
# ------------------------------------------------------------------------------

def test_fresh_netlist_passes(tmp_path):
    source, netlist = tmp_path / "ctrl.sv", tmp_path / "ctrl.v"
    source.write_text("rtl")
    netlist.write_text("gates")
    os.utime(source, (1000, 1000))
    os.utime(netlist, (2000, 2000))

    logic_bench.check_fresh(str(netlist), [str(source)])


def test_stale_netlist_fails(tmp_path):
    source, netlist = tmp_path / "ctrl.sv", tmp_path / "ctrl.v"
    source.write_text("rtl")
    netlist.write_text("gates")
    os.utime(source, (2000, 2000))
    os.utime(netlist, (1000, 1000))

    with pytest.raises(logic_bench.LogicError, match="older"):
        logic_bench.check_fresh(str(netlist), [str(source)])


@pytest.mark.parametrize("missing", ["netlist", "source"])
def test_missing_netlist_or_source_fails(tmp_path, missing):
    source, netlist = tmp_path / "ctrl.sv", tmp_path / "ctrl.v"
    (netlist if missing == "source" else source).write_text("text")

    with pytest.raises(logic_bench.LogicError, match="missing"):
        logic_bench.check_fresh(str(netlist), [str(source)])


# ------------------------------------------------------------------------------
# Whole runs with stand-in tools
# ------------------------------------------------------------------------------

@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, body in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = tools / name
        path.write_text(f"#!{sys.executable}\n{body}")
        path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    kit = tmp_path / "kit"
    cells = kit / logic_bench.CELL_FOLDER
    cells.mkdir(parents=True)
    for model in logic_bench.CELL_MODELS:
        (cells / model).write_text("// cells\n")

    netlist = tmp_path / "kearam_ctrl.v"
    netlist.write_text("// gates\n")
    monkeypatch.setattr(logic_bench, "NETLIST", str(netlist))
    monkeypatch.chdir(ROOT)

    monkeypatch.setenv("FAKE_LOGIC", str(CASES / "bench_failing.log"))
    monkeypatch.setenv("FAKE_RESET_RTL", str(CASES / "reset_clean.log"))
    monkeypatch.setenv("FAKE_RESET_GATE", str(CASES / "reset_unknown.log"))
    monkeypatch.delenv("FAKE_FAIL", raising=False)
    out = tmp_path / "run"
    out.mkdir()
    return out, kit


def test_whole_run(fake):
    out, kit = fake

    figures = logic_bench.evaluate(str(out), str(kit))

    assert figures == {
        "failures": 27594,
        "reset_unknowns": 17,
        "reset_unknowns_rtl": 0,
        "reset_unknowns_gate": 17,
    }
    compiled = (out / "reset_gate.vvp").read_text()
    assert "kearam_ctrl.v" in compiled and "sg13g2_stdcell.v" in compiled
    assert "rtl/kearam_ctrl.sv" in (out / "reset_rtl.vvp").read_text()


def test_rtl_and_gates_not_swapped(fake, monkeypatch):
    out, kit = fake
    monkeypatch.setenv("FAKE_RESET_RTL", str(CASES / "reset_unknown.log"))
    monkeypatch.setenv("FAKE_RESET_GATE", str(CASES / "reset_clean.log"))

    figures = logic_bench.evaluate(str(out), str(kit))

    assert (figures["reset_unknowns_rtl"], figures["reset_unknowns_gate"]) == (17, 0)


@pytest.mark.parametrize("tool", ["iverilog", "vvp"])
def test_tool_failure_fails(fake, monkeypatch, tool):
    out, kit = fake
    monkeypatch.setenv("FAKE_FAIL", tool)

    with pytest.raises(logic_bench.LogicError, match=f"{tool} failed"):
        logic_bench.evaluate(str(out), str(kit))


def test_missing_figure_in_run_fails(fake, monkeypatch, tmp_path):
    out, kit = fake
    cut = tmp_path / "cut.log"
    cut.write_text(text("bench_clean.log").replace("failures = 0\n", ""))
    monkeypatch.setenv("FAKE_LOGIC", str(cut))

    with pytest.raises(logic_bench.LogicError, match="no failures line"):
        logic_bench.evaluate(str(out), str(kit))


def test_missing_cell_models_fail(fake):
    out, kit = fake
    (kit / logic_bench.CELL_FOLDER / "sg13g2_udp.v").unlink()

    with pytest.raises(logic_bench.LogicError, match="missing"):
        logic_bench.evaluate(str(out), str(kit))


def test_main_without_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    assert logic_bench.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "PDK_ROOT" in captured.err

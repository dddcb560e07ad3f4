# ==============================================================================
# test_model_bench.py
# Known-answer tests of the model bench command
# ==============================================================================

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"

# Figures of the logs in tests/cases/model
DECODE_NS = 1.12019
ADDRESS_NS = 0.863643
CHAIN_NS = 0.362171 + 0.278757 + 0.196667
SENSE0_NS = 1.34139
SENSE1_NS = 1.46161
TRAN_NS = 3.4
DEFAULT_NS = 2.247


# ------------------------------------------------------------------------------
# Stand-ins for ngspice, Icarus and the model
# ------------------------------------------------------------------------------

# Prints the canned log named after the deck, once the deck starts with the
# corner's header and cells and the start-up file is in place.
NGSPICE = """#!{python}
import os, sys
from pathlib import Path
deck = Path(sys.argv[-1])
lines = deck.read_text().splitlines()
header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
if lines[1:3] != ['.include "' + header + '"', '.include "' + netlist + '"']:
    print("Error: corner header and cells are not first")
    sys.exit(1)
if not Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit").is_file():
    print("Error: no start-up file")
    sys.exit(1)
log = Path(os.environ["STUB_LOGS"], deck.stem + ".log")
if log.is_file():
    sys.stdout.write(log.read_text())
sys.exit(int(os.environ.get("STUB_EXIT", "0")))
"""

ICARUS = """#!{python}
import sys
from pathlib import Path
Path(sys.argv[sys.argv.index("-o") + 1]).write_text("program")
"""

# The model's access equation on its plusargs, or STUB_DEFAULT_NS with none
MODEL = """#!{python}
import os, sys
values = dict(word[1:].split("=") for word in sys.argv if word.startswith("+"))
values = {{name: float(value) for name, value in values.items()}}
if os.environ.get("STUB_SILENT") or (not values and os.environ.get("STUB_DEFAULT_SILENT")):
    sys.exit(0)
if values:
    access = (max(values["t_address_ns"], values["t_decode_ns"]) + values["t_wordline_ns"]
              + values["t_bitline_ns"] + values["t_replica_ns"]
              + max(values["t_sense0_ns"], values["t_sense1_ns"]))
else:
    access = float(os.environ["STUB_DEFAULT_NS"])
    values = dict(t_write_ns=1.7, leak0_na=0.46, leak1_na=0.073)
print("access_ns = %0.4f" % access)
print("write_ns = %0.4f" % values["t_write_ns"])
print("leakage0_na = %0.4f" % values["leak0_na"])
print("leakage1_na = %0.4f" % values["leak1_na"])
print("accesses = 10000")
print("errors = 0")
print("kearam_pattern.sv:166: $finish called at 137334990 (1ps)")
"""


def tool(folder, name, text):
    path = folder / name
    path.write_text(text.format(python=sys.executable))
    path.chmod(0o755)


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A corner's run folder, stand-in tools and one-line decks; returns the canned logs' folder."""
    tools = tmp_path / "tools"
    tools.mkdir()
    tool(tools, "ngspice", NGSPICE)
    tool(tools, "iverilog", ICARUS)
    tool(tools, "vvp", MODEL)

    decks = tmp_path / "decks"
    decks.mkdir()
    level = tmp_path / "level.sp"
    level.write_text("* level\n")
    for name in model_bench.DECKS:
        (decks / f"{name}.sp").write_text(f"{name} deck\n.include {level}\n.end\n")
    sources = []
    for name in ("pattern.sv", "model.sv", "ctrl.sv"):
        (tmp_path / name).write_text("// source\n")
        sources.append(str(tmp_path / name))

    osdi = tmp_path / "pdk" / model_bench.OSDI_FOLDER
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")

    folder = tmp_path / "run"
    folder.mkdir()
    logs = tmp_path / "logs"
    shutil.copytree(CASES, logs)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    monkeypatch.setattr(model_bench, "DECK_FOLDER", decks)
    monkeypatch.setattr(model_bench, "MODEL_SOURCES", tuple(sources))
    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("STUB_LOGS", str(logs))
    monkeypatch.setenv("STUB_DEFAULT_NS", str(DEFAULT_NS))
    return logs


def printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    return values


def fails(capsys, words):
    assert model_bench.main() == 1
    error = capsys.readouterr()
    assert error.out == ""
    assert words in error.err


def set_access(logs, rise_ns):
    text = (logs / "access.log").read_text()
    text = text.replace("3.40000e+00", f"{rise_ns:.5e}")
    (logs / "access.log").write_text(text)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_decode_log():
    text = (CASES / "decode.log").read_text()
    figures = model_bench.parse_figures(text, ("t_address_ns", "t_decode_ns"), "decode.log")
    assert figures == {"t_address_ns": ADDRESS_NS, "t_decode_ns": DECODE_NS}


@pytest.mark.parametrize("model, transistor, answer", [
    (3.74, 3.4, 10.0),
    (3.06, 3.4, 10.0),
    (6.8, 3.4, 100.0),
    (3.4, 6.8, 50.0),
])
def test_error_percentage(model, transistor, answer):
    assert model_bench.access_error_pct(model, transistor) == pytest.approx(answer)


def test_bench(run, capsys):
    assert model_bench.main() == 0
    values = printed(capsys)
    access = max(ADDRESS_NS, DECODE_NS) + CHAIN_NS + max(SENSE0_NS, SENSE1_NS)
    assert values["access_ns"] == pytest.approx(access, abs=1e-4)
    assert values["tran_access_ns"] == pytest.approx(TRAN_NS)
    assert values["access_error_pct"] == pytest.approx(100 * (access - TRAN_NS) / TRAN_NS, abs=0.01)
    assert values["t_decode_ns"] == pytest.approx(DECODE_NS)
    assert values["t_address_ns"] == pytest.approx(ADDRESS_NS)
    assert values["t_sense0_ns"] == pytest.approx(SENSE0_NS)
    assert values["t_sense1_ns"] == pytest.approx(SENSE1_NS)
    assert values["t_write_ns"] == pytest.approx(3.0479)
    assert values["write_ns"] == pytest.approx(3.0479)
    assert values["leak0_na"] == pytest.approx(0.0330265, rel=1e-4)
    assert values["leakage1_na"] == pytest.approx(0.0085, abs=1e-4)
    assert values["errors"] == 0


def test_default_parameters(run, capsys, tmp_path):
    assert model_bench.main() == 0
    values = printed(capsys)
    assert values["default_access_ns"] == pytest.approx(DEFAULT_NS)
    assert values["default_error_pct"] == pytest.approx(100 * (TRAN_NS - DEFAULT_NS) / TRAN_NS, abs=0.01)
    log = (tmp_path / "run" / "model_default.log").read_text().splitlines()
    commands = [line for line in log if line.startswith("$ vvp")]
    assert len(commands) == 1 and "+" not in commands[0]


@pytest.mark.parametrize("default, answer", [(3.74, 10.0), (3.06, 10.0), (6.8, 100.0)])
def test_default_error_both_ways(run, capsys, monkeypatch, default, answer):
    monkeypatch.setenv("STUB_DEFAULT_NS", str(default))
    assert model_bench.main() == 0
    values = printed(capsys)
    assert values["default_error_pct"] == pytest.approx(answer, abs=0.01)
    assert values["access_error_pct"] < 5


def test_default_run_silent(run, capsys, monkeypatch):
    monkeypatch.setenv("STUB_DEFAULT_SILENT", "1")
    fails(capsys, "model_default.log: no access_ns")


def test_transistors_slower(run, capsys):
    set_access(run, 3.8)
    assert model_bench.main() == 0
    values = printed(capsys)
    access = max(ADDRESS_NS, DECODE_NS) + CHAIN_NS + max(SENSE0_NS, SENSE1_NS)
    assert values["access_error_pct"] == pytest.approx(100 * (3.8 - access) / 3.8, abs=0.01)


def test_model_far_off(run, capsys):
    set_access(run, 1.7)
    assert model_bench.main() == 0
    assert printed(capsys)["access_error_pct"] > 100


def test_plusargs_and_startup(run, capsys, tmp_path):
    assert model_bench.main() == 0
    folder = tmp_path / "run"
    arguments = (folder / "parameters.txt").read_text().split()
    assert "+t_decode_ns=1.12019" in arguments
    assert "+t_sense1_ns=1.46161" in arguments
    assert "+leak1_na=0.00851358" in arguments
    assert len(arguments) == len(model_bench.PARAMETERS)
    startup = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in startup
    assert f"osdi {tmp_path / 'pdk' / model_bench.OSDI_FOLDER / 'psp103.osdi'}" in startup


def test_includes_made_absolute(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/levels/kearam_column.sp\nr1 a 0 1k\n.end\n")
    text = model_bench.prepare_deck(deck, "/h.spice", "/c.spice").splitlines()
    assert text[:3] == ["title", '.include "/h.spice"', '.include "/c.spice"']
    assert text[3] == f'.include "{model_bench.ROOT / "ip" / "levels" / "kearam_column.sp"}"'
    assert text[-1] == ".end"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_failed_measure(run, capsys):
    shutil.copy(run / "column_failed_measure.log", run / "column.log")
    fails(capsys, "column: Error: measure  fall3")


def test_timestep_too_small(run, capsys):
    shutil.copy(run / "write_timestep.log", run / "write.log")
    fails(capsys, "write:")


def test_wrong_read(run, capsys):
    shutil.copy(run / "column_wrong_read.log", run / "column.log")
    fails(capsys, "column: dout_errors = 2")


def test_missing_output(run, capsys):
    os.remove(run / "access.log")
    fails(capsys, "no access_rise_ns, access_fall_ns, tran_access_ns, dout_errors")


def test_exit_code(run, capsys, monkeypatch):
    monkeypatch.setenv("STUB_EXIT", "1")
    fails(capsys, "decode: ngspice exit code 1")


def test_model_silent(run, capsys, monkeypatch):
    monkeypatch.setenv("STUB_SILENT", "1")
    fails(capsys, "no access_ns, write_ns")


def test_missing_model_source(run, capsys, monkeypatch):
    monkeypatch.setattr(model_bench, "MODEL_SOURCES", ("nowhere/kearam_model.sv",))
    fails(capsys, "missing model source")


def test_missing_netlist(run, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    fails(capsys, "SIGNOFF_NETLIST is not set")


def test_no_osdi(run, capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    fails(capsys, "no OSDI models")


def test_no_ngspice(run, capsys, tmp_path):
    os.remove(tmp_path / "tools" / "ngspice")
    fails(capsys, "ngspice is not installed")


@pytest.mark.parametrize("line, value, words", [
    ("hold1_v = 1.0799999330e+00", "hold1_v = 5.0e-02", "the cell holding 1 has q at 0.05 V"),
    ("hold0_v = 3.8345259576e-08", "hold0_v = 1.03", "the cell holding 0 has q at 1.03 V"),
])
def test_cell_out_of_state(run, capsys, line, value, words):
    path = run / "cell_leakage.log"
    path.write_text(path.read_text().replace(line, value))
    fails(capsys, words)


def test_negative_delay(run, capsys):
    path = run / "decode.log"
    path.write_text(path.read_text().replace("1.12019e+00", "-1.12019e+00"))
    fails(capsys, "t_decode_ns = -1.12019, not a delay")


@pytest.mark.parametrize("line, words", [
    ("t_decode_ns = 1.1x", "not a number"),
    ("t_decode_ns = nan", "is nan"),
    ("t_decode_ns = 1.1\nt_decode_ns = 1.2", "printed twice"),
    ("t_decode = 1.1", "no t_decode_ns"),
])
def test_garbled_figures(line, words):
    with pytest.raises(model_bench.BenchError, match=words):
        model_bench.parse_figures(f"t_address_ns = 0.8\n{line}\n", ("t_address_ns", "t_decode_ns"), "log")


@pytest.mark.parametrize("text, words", [
    ("* no title\n.end\n", "no title"),
    ("title\n.include nowhere/level.sp\n.end\n", "missing include"),
    ("title\n.lib models.lib mos_tt\n.end\n", "belongs to the corner"),
    ("title\nr1 a 0 1k\n", "no .end"),
])
def test_bad_decks(tmp_path, text, words):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(model_bench.BenchError, match=words):
        model_bench.prepare_deck(deck, "/h.spice", "/c.spice")


def test_missing_deck(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing deck"):
        model_bench.prepare_deck(tmp_path / "absent.sp", "/h.spice", "/c.spice")

# ==============================================================================
# test_datasheet.py
# Known-answer and failure tests of the datasheet writer
# ==============================================================================

import contextlib
import io
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"

sys.path.insert(0, str(ROOT / "scripts"))

import datasheet            # noqa: E402
import datasheet_run as run  # noqa: E402

PLOTS = ("datasheet_access.png", "datasheet_margin.png", "datasheet_margin_samples.png", "datasheet_strike.png")
WIDTH, HEIGHT = 76.97, 112.08
RECOVERY_CASE = 6


# ------------------------------------------------------------------------------
# Fixture run
# ------------------------------------------------------------------------------

def write_layout(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kearam_core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_wave(path):
    lines = []
    for step in range(201):
        time = step * 0.1e-9
        q = 0.0 if time < 5e-9 else 0.9 * math.exp(-(time - 5e-9) / 1.5e-9)
        lines.append(f" {time:.10e}  {q:.10e} ")
    path.write_text("\n".join(lines) + "\n")


def prepare(folder):
    shutil.copytree(CASES, folder)
    (folder / "doc").mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.rst", folder / "doc" / "datasheet.rst")
    shutil.copy(ROOT / "doc" / "kearam_core.png", folder / "doc" / "kearam_core.png")
    write_layout(folder / "run" / "kearam_core" / "cells" / "kearam_core" / "flat.gds")
    write_wave(folder / "run" / "kearam" / "spec" / "strike" / "tt_charge_2e-13" / f"strike_q{RECOVERY_CASE}")
    return folder


@pytest.fixture
def case(tmp_path):
    return prepare(tmp_path / "case")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """One run of the writer on the unchanged case, shared by the tests that only read its output."""
    folder = prepare(tmp_path_factory.mktemp("written") / "case")
    result = generate(folder)
    assert result.returncode == 0, result.stderr
    return folder


@dataclass
class Result:
    returncode: int
    stderr:     str


def generate(folder, label="fixture run", *extra):
    """The writer's main in this process, from the case folder; a subprocess
    would import matplotlib again for every test."""
    arguments = ["--run", label, "--run-dir", "run", "--pending", "pending", "--records", "records",
                 "--doc", "doc/datasheet.rst", "--images", "doc", "--root", str(ROOT), *extra]
    errors = io.StringIO()
    with contextlib.chdir(folder), contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
        code = datasheet.main(arguments)
    return Result(code, errors.getvalue())


def block(folder, name):
    text = (folder / "doc" / "datasheet.rst").read_text()
    found = re.search(rf"^\.\. datasheet: begin {name}\n(.*?)^\.\. datasheet: end {name}$", text, re.S | re.M)
    assert found, f"no block {name}"
    return found[1]


def flat(text):
    return " ".join(text.split())


def table_line(text, first):
    """The cells of a simple table's line, which are two or more spaces apart."""
    for line in text.splitlines():
        if line.startswith(first + "  "):
            return re.split(r"\s{2,}", line.strip())
    raise AssertionError(f"no table line {first!r}")


def edit_values(folder, change):
    path = folder / "run" / "kearam" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def assert_failed(result, folder, words, document=None):
    """A failed run leaves the document as it was."""
    assert result.returncode != 0
    assert words in result.stderr, result.stderr
    before = document if document is not None else (ROOT / "doc" / "datasheet.rst").read_text()
    assert (folder / "doc" / "datasheet.rst").read_text() == before
    assert not any((folder / "doc" / name).exists() for name in PLOTS)


# ------------------------------------------------------------------------------
# Known tables
# ------------------------------------------------------------------------------

def test_characteristics_table(written):
    text = block(written, "electrical")

    assert table_line(text, "Read access") == \
        ["Read access", "ns", "at most 5", "not run", "3.36", "3.48", "not run", "not run", "extracted core"]
    assert table_line(text, "Read margin, read 0")[3:9] == ["187.9", "147.8", "154.5", "197.6", "130.0", "extracted core"]
    assert table_line(text, "Read margin, read 1")[3:8] == ["192.1", "171.2", "153.4", "190.5", "180.0"]
    assert table_line(text, "Read energy, analog macro")[3] == "2.92"
    assert table_line(text, "Read energy, controller")[3] == "0.75"
    assert table_line(text, "Standby leakage a bit, every cell at 0")[6] == "21.4"
    assert table_line(text, "Standby leakage a bit, every cell at 1")[6] == "10.9"
    assert table_line(text, "Wrong reads after 200 fC")[3:7] == ["3 of 9", "not run", "not run", "6 of 27"]
    assert table_line(text, "Checkerboard errors")[3:5] == ["0 of 126", "0 of 126"]
    assert table_line(text, "Drawn core alone, errors")[-1] == "extracted layout"
    assert table_line(text, "Write time")[3:7] == ["1.03", "1.94", "not run", "0.58"]
    assert "mean less three sigma of 3 mismatch samples" in flat(text)
    assert "from the fixture run." in flat(text)


def test_leakage_split(written):
    text = block(written, "leakage")
    assert table_line(text, "0")[1:] == ["3.160", "2.270", "0.055", "21.4"]
    assert table_line(text, "1")[1:] == ["1.860", "0.870", "0.055", "10.9"]


def test_strike_cases(written):
    text = block(written, "strike")
    rows = [line.split() for line in text.splitlines() if re.match(r"^(q|qb1|qb2|a|b)\s", line)]

    # nine cases at 5 ns, then nine read 1 us and 10 us later at ff_hot
    assert len(rows) == 18
    assert rows[2] == ["qb2", "1", "up", "wrong", "wrong"]
    assert rows[1] == ["qb1", "1", "up", "wrong", "right,", "2.1"]
    assert rows[6] == ["qb1", "0", "down", "right,", "6.6", "right,", "6.6"]
    assert rows[9 + 3] == ["a", "1", "down", "wrong", "wrong"]
    assert "with qb1 struck down in hold 0, at tt with 200 fC" in flat(text)
    assert "6.6 ns after the strike for this case" in flat(text)


def test_model_and_layout(written):
    model = block(written, "model")
    assert table_line(model, "t_bitline_ns")[2:5] == ["0.48", "0.61", "0.27"]
    assert table_line(model, "ss_cold")[1:] == ["3.22", "3.36", "4.2", "0 of 2000"]
    layout = block(written, "layout")
    assert table_line(layout, "Width")[1] == "76.97 um"
    assert table_line(layout, "Height")[1] == "112.08 um"
    assert table_line(layout, "Area")[1] == "8627 um2"


def test_rows_and_pending(written):
    rows = block(written, "rows")
    assert table_line(rows, "strike")[1:] == ["at most 0 reads", "6 reads", "ff_hot charge=2e-13", "unmet, pending"]
    assert table_line(rows, "strike_stretch")[-1] == "unmet, stretch"
    assert table_line(rows, "read_margin_one")[2:4] == ["153.4 mV", "ss_hot, 3sigma of 3 samples"]
    assert table_line(rows, "core_function")[-1] == "met"
    unmet = block(written, "unmet")
    assert "21.4 nA a bit with every cell at 0 (fixture)" in flat(unmet)
    assert "write_rail_peak_cold" in unmet


def test_document_parses(written):
    import docutils.core

    docutils.core.publish_doctree((written / "doc" / "datasheet.rst").read_text(),
                             settings_overrides={"report_level": 2, "halt_level": 2})


def test_plots_written(written):
    for name in PLOTS:
        data = (written / "doc" / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n", name
        assert 3000 < len(data) < 100_000, name


def test_second_run_replaces_blocks(case):
    assert generate(case, "first run").returncode == 0
    assert generate(case, "second run").returncode == 0
    text = (case / "doc" / "datasheet.rst").read_text()
    assert "first run" not in text
    assert text.count("datasheet: begin electrical") == 1


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

def value(number):
    return run.Value("row", "tt", "tt", {}, "", 0, number, "", "schematic")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    above = run.Row("read_margin", "kearam", min=60)
    below = run.Row("standby_leakage", "kearam", max=10)
    both = run.Row("window", "kearam", min=1, max=3)
    assert run.worst_value(above, [value(187.9), value(260.3)][::order]).value == 187.9
    assert run.worst_value(below, [value(21.4), value(10.9)][::order]).value == 21.4
    assert run.worst_value(both, [value(1.2), value(2.9)][::order]).value == 2.9


def test_file_order_does_not_matter(case):
    assert generate(case).returncode == 0
    first = (case / "doc" / "datasheet.rst").read_text()
    edit_values(case, lambda lines: lines[:1] + lines[1:][::-1])
    assert generate(case).returncode == 0
    assert (case / "doc" / "datasheet.rst").read_text() == first


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_row_fails(case):
    edit_values(case, lambda lines: [line for line in lines if not line.startswith("read_access,")])
    assert_failed(generate(case), case, "no value of row read_access")


def test_pending_row_without_values(case):
    edit_values(case, lambda lines: [line for line in lines if not line.startswith("model_access,")])
    assert_failed(generate(case), case, "no value of row model_access, which is not pending")

    with open(case / "pending", "a") as pending:
        pending.write("kearam:spec:model_access        the model bench is not built (fixture)\n")
    result = generate(case)
    assert result.returncode == 0, result.stderr
    assert "the model bench is not built (fixture)" in flat(block(case, "model"))
    assert table_line(block(case, "rows"), "model_access")[2:] == ["not measured", "none", "unmet, pending"]
    assert "Write time" not in block(case, "electrical")


@pytest.mark.parametrize("change, words", [
    (lambda line: line.replace("2.91584", "2.9x"), "is not a number"),
    (lambda line: line.replace(",pJ,", ",pJ,schematic,"), "6 fields, expected 5"),
    (lambda line: line.replace("2.91584", "nan"), "is not a number"),
    (lambda line: line.replace(",schematic", ",drawn"), "unknown netlist"),
])
def test_garbled_values_line(case, change, words):
    edit_values(case, lambda lines: [change(line) if line.startswith("read_energy,") else line for line in lines])
    assert_failed(generate(case), case, words)


def test_garbled_place(case):
    edit_values(case, lambda lines: [line.replace("tt charge=2e-13", "tt charge") for line in lines])
    assert_failed(generate(case), case, "garbled place")


@pytest.mark.parametrize("path, words", [
    ("run/kearam/spec/energy/tt/run.log", "missing log"),
    ("run/kearam/spec/readpath/sf_cold_sample_2/post.log", "missing log"),
    ("run/kearam/spec/leakage/ff_hot/run.log", "missing leakage log"),
    ("run/kearam/spec/model/ff_hot/command.log", "missing log"),
    ("run/kearam/spec/strike/tt_charge_2e-13/strike_q6", "missing waveform"),
    ("run/kearam/spec/strike/ff_hot_charge_2e-13/run.sp", "missing strike deck"),
    ("run/kearam/report.json", "missing report"),
    ("run/kearam_core/cells/kearam_core/flat.gds", "missing layout"),
    ("records/hardened_bench.txt", "missing bench record"),
    ("pending", "missing pending list"),
])
def test_missing_file_fails(case, path, words):
    (case / path).unlink()
    assert_failed(generate(case), case, words)


def test_garbled_log_figure(case):
    path = case / "run" / "kearam" / "spec" / "energy" / "tt" / "run.log"
    path.write_text(path.read_text().replace("7.49606e-01", "failed"))
    assert_failed(generate(case), case, "ctrl_pj: 'failed' is not a number")


def test_strike_log_must_agree(case):
    edit_values(case, lambda lines: [line.replace("strike,tt charge=2e-13,3,", "strike,tt charge=2e-13,2,") for line in lines])
    assert_failed(generate(case), case, "the log counts 3 wrong reads, values.csv 2")


def test_missing_label_fails(case):
    assert_failed(generate(case, " "), case, "--run needs the run's name")


def test_missing_block_marker_fails(case):
    path = case / "doc" / "datasheet.rst"
    path.write_text(path.read_text().replace(".. datasheet: end strike\n", ""))
    assert_failed(generate(case), case, "begins inside block strike", path.read_text())

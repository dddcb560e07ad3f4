# ==============================================================================
# test_flow_figures.py
# Known-answer tests of the controller flow's figures
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402

METRICS = "logs/ihp-sg13g2/kearam_ctrl/base/5_2_route.json"
ROUTE   = "reports/ihp-sg13g2/kearam_ctrl/base/5_route_drc.rpt"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES / "known", folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_run(run):
    figures = flow_figures.evaluate(str(run))

    assert figures == {
        "setup_slow_ns": 0.0369,
        "hold_slow_ns":  0.2054,
        "setup_fast_ns": -0.1250,
        "hold_fast_ns":  0.1774,
        "violations":    2 + 3 + 1,
    }


def test_corners_are_not_swapped(run):
    (run / "sta_slow.log").write_text("setup_ns = 1.5\nhold_ns = 0.25\n")
    (run / "sta_fast.log").write_text("setup_ns = 0.75\nhold_ns = 0.5\n")

    figures = flow_figures.evaluate(str(run))

    assert (figures["setup_slow_ns"], figures["setup_fast_ns"]) == (1.5, 0.75)
    assert (figures["hold_slow_ns"], figures["hold_fast_ns"]) == (0.25, 0.5)


def test_clean_run_counts_nothing(run):
    (run / METRICS).write_text(
        '{\n\t"detailedroute__route__drc_errors": 0,\n'
        '\t"detailedroute__antenna__violating__nets": 0,\n'
        '\t"detailedroute__antenna__violating__pins": 0\n}\n'
    )
    (run / ROUTE).write_text("")
    text = (run / "drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index(" </items>")
    (run / "drc.lyrdb").write_text(text[:start] + " <items>\n" + text[end:])

    assert flow_figures.evaluate(str(run))["violations"] == 0


def test_main_prints_figures(run, capsys):
    assert flow_figures.main([str(run)]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "setup_slow_ns = 0.0369",
        "hold_slow_ns = 0.2054",
        "setup_fast_ns = -0.1250",
        "hold_fast_ns = 0.1774",
        "violations = 6",
    ]


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log", "drc.lyrdb", METRICS, ROUTE])
def test_missing_file_fails(run, name):
    (run / name).unlink()

    with pytest.raises(flow_figures.FlowError, match="missing"):
        flow_figures.evaluate(str(run))


@pytest.mark.parametrize("old, new", [
    ("setup_ns = 0.0369", "setup_ns = 0.03x9"),
    ("setup_ns = 0.0369", "setup_ns = "),
    ("setup_ns = 0.0369", "setup_ns: 0.0369"),
    ("hold_ns = 0.2054\n", ""),
    ("hold_ns = 0.2054", "hold_ns = 0.2054\nhold_ns = 0.3000"),
    ("setup_ns = 0.0369", "setup_ns = 1e+30"),
    ("setup_ns = 0.0369", "setup_ns = inf"),
    ("setup_ns = 0.0369", "setup_ns = nan"),
])
def test_garbled_slack_fails(run, old, new):
    replace(run / "sta_slow.log", old, new)

    with pytest.raises(flow_figures.FlowError):
        flow_figures.evaluate(str(run))


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": -2'),
    ('"detailedroute__route__drc_errors": 2,', ''),
    ('"detailedroute__antenna__violating__pins": 3\n', '"detailedroute__antenna__violating__pins": 4\n'),
    ('"detailedroute__design__violations": 0,', '"detailedroute__design__violations": 0'),
])
def test_garbled_metrics_fail(run, old, new):
    replace(run / METRICS, old, new)

    with pytest.raises(flow_figures.FlowError):
        flow_figures.evaluate(str(run))


def test_router_report_must_agree(run):
    replace(run / ROUTE, "  violation type: Metal2.MinStep\n", "")

    with pytest.raises(flow_figures.FlowError, match="lists 1"):
        flow_figures.evaluate(str(run))


def test_antenna_metrics_must_agree(run):
    replace(run / METRICS, '"detailedroute__antenna__violating__pins": 3,', '"detailedroute__antenna__violating__pins": 0,')
    replace(run / METRICS, '"detailedroute__antenna__violating__pins": 3\n', '"detailedroute__antenna__violating__pins": 0\n')

    with pytest.raises(flow_figures.FlowError, match="antenna"):
        flow_figures.evaluate(str(run))


@pytest.mark.parametrize("old, new", [
    ("</report-database>", ""),
    (" <items>", " <things>"),
    ("<report-database>", "<report>"),
])
def test_garbled_klayout_report_fails(run, old, new):
    replace(run / "drc.lyrdb", old, new)

    with pytest.raises(flow_figures.FlowError):
        flow_figures.evaluate(str(run))


def test_main_fails_plainly(run, capsys):
    (run / "sta_fast.log").unlink()

    assert flow_figures.main([str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sta_fast.log" in captured.err

# ==============================================================================
# test_readpath_margin.py
# Known-answer tests of the read margin script
# ==============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "benches", "readpath_margin.py")
VDD = 1.2
PERIOD = 2e-9
STEP = 5e-12
SAE_DELAY = 0.5e-9
SAE_EDGE = 50e-12
SAE_WIDTH = 0.8e-9
RESOLVE = 0.12e-9
REF_START = VDD - 0.02
REF_SLOPE = 0.1 / 1e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def ramp(time, start, edge, low, high):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def waves(reads, sae_width=SAE_WIDTH):
    """Waveforms of one read per period; reads are (dv, outcome) with outcome 0, 1, 'none' or 'both'."""
    time = np.arange(0.0, len(reads) * PERIOD + STEP / 2, STEP)
    sae = np.zeros_like(time)
    rbl = np.full_like(time, VDD)
    ref = np.full_like(time, VDD)
    out1 = np.full_like(time, VDD)
    out0 = np.full_like(time, VDD)
    for index, (dv, outcome) in enumerate(reads):
        start = index * PERIOD
        rise = start + SAE_DELAY
        fall = rise + sae_width
        cycle = (time >= start) & (time < start + PERIOD)
        local = time[cycle]
        sae[cycle] = ramp(local, rise, SAE_EDGE, 0.0, VDD) - ramp(local, fall, SAE_EDGE, 0.0, VDD)

        # both lines discharge; the difference reaches dv as sae crosses half supply
        middle = rise + SAE_EDGE / 2
        ref[cycle] = REF_START - REF_SLOPE * (local - start)
        rbl[cycle] = ref[cycle] + dv * (local - start) / (middle - start)

        falls = {1: (True, False), 0: (False, True), "both": (True, True), "none": (False, False)}[outcome]
        for signal, falling in zip((out1, out0), falls):
            if falling:
                signal[cycle] = VDD - ramp(local, rise + RESOLVE, 40e-12, 0.0, VDD) + ramp(local, fall, 40e-12, 0.0, VDD)
    return time, [sae, rbl, ref, out1, out0]


def write_run(folder, reads, plan, vdd=VDD, header=False, sae_width=SAE_WIDTH):
    time, columns = waves(reads, sae_width)
    with open(os.path.join(folder, "readpath.dat"), "w") as handle:
        if header:
            names = ("v(sae)", "v(rbl)", "v(ref)", "v(out1_n)", "v(out0_n)")
            handle.write(" " + " ".join(f"{'time':<15s} {name:<15s}" for name in names) + "\n")
        for row in range(len(time)):
            handle.write(" " + " ".join(f"{time[row]: .8e} {column[row]: .8e}" for column in columns) + " \n")
    with open(os.path.join(folder, "readpath.plan"), "w") as handle:
        handle.write(f"vdd {vdd}\n")
        for line in plan:
            handle.write(line + "\n")


def staircase(offset_mv, low_mv, high_mv, falling=False):
    """Steps on half-millivolt points so the midway threshold lands on an integer offset."""
    values = np.arange(low_mv + 0.5, high_mv, 1.0)
    if falling:
        values = values[::-1]
    return [(value * 1e-3, 1 if value > offset_mv else 0) for value in values]


def case(offset_mv, dv0_mv, dv1_mv, falling=False, outcome0=0, outcome1=1):
    steps = staircase(offset_mv, offset_mv - 20, offset_mv + 20, falling)
    reads = [(dv0_mv * 1e-3, outcome0), (dv1_mv * 1e-3, outcome1)] + steps
    plan = ["read 0", "read 1"] + ["stair"] * len(steps)
    return reads, plan


def run(folder, use_environment=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, os.path.abspath(SCRIPT)],
        cwd=str(folder) if not use_environment else None,
        env=environment,
        capture_output=True,
        text=True,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_positive_offset(tmp_path):
    write_run(tmp_path, *case(12, -80, 90))
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(12, abs=0.5)
    assert values["margin_mv"] == pytest.approx(92, abs=0.5)
    assert values["margin1_mv"] == pytest.approx(78, abs=0.5)
    assert values["swing0_mv"] == pytest.approx(80, abs=0.5)
    assert values["swing1_mv"] == pytest.approx(90, abs=0.5)
    assert values["errors"] == 0


def test_negative_offset(tmp_path):
    write_run(tmp_path, *case(-15, -80, 90))
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(-15, abs=0.5)
    assert values["margin_mv"] == pytest.approx(65, abs=0.5)
    assert values["margin1_mv"] == pytest.approx(105, abs=0.5)


def test_falling_staircase(tmp_path):
    write_run(tmp_path, *case(7, -60, 110, falling=True))
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(7, abs=0.5)
    assert values["margin_mv"] == pytest.approx(67, abs=0.5)
    assert values["margin1_mv"] == pytest.approx(103, abs=0.5)


def test_default_folder_and_header(tmp_path):
    write_run(tmp_path, *case(3, -100, 70), header=True)
    values = figures(run(tmp_path, use_environment=False))
    assert values["offset_mv"] == pytest.approx(3, abs=0.5)
    assert values["margin_mv"] == pytest.approx(103, abs=0.5)


def test_short_sense_enable(tmp_path):
    # sae falls before the 0.3 ns settling point, so the outputs must be taken before it falls
    write_run(tmp_path, *case(5, -80, 90), sae_width=0.2e-9)
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(5, abs=0.5)
    assert values["margin_mv"] == pytest.approx(85, abs=0.5)


def test_wrong_decision_counts(tmp_path):
    write_run(tmp_path, *case(12, -80, 90, outcome0=1))
    values = figures(run(tmp_path))
    assert values["errors"] == 1
    assert values["margin_mv"] == pytest.approx(92, abs=0.5)


def test_worst_read_sets_margin(tmp_path):
    reads, plan = case(0, -80, 90)
    reads += [(-50e-3, 0), (120e-3, 1)]
    plan += ["read 0", "read 1"]
    write_run(tmp_path, reads, plan)
    values = figures(run(tmp_path))
    assert values["margin_mv"] == pytest.approx(50, abs=0.5)
    assert values["margin1_mv"] == pytest.approx(90, abs=0.5)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def assert_fails(result, words):
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_data(tmp_path):
    write_run(tmp_path, *case(12, -80, 90))
    os.remove(tmp_path / "readpath.dat")
    assert_fails(run(tmp_path), "missing data file")


def test_missing_plan(tmp_path):
    write_run(tmp_path, *case(12, -80, 90))
    os.remove(tmp_path / "readpath.plan")
    assert_fails(run(tmp_path), "missing plan file")


def test_garbled_data_line(tmp_path):
    write_run(tmp_path, *case(12, -80, 90))
    path = tmp_path / "readpath.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path), "garbled line")


def test_short_data_line(tmp_path):
    write_run(tmp_path, *case(12, -80, 90))
    path = tmp_path / "readpath.dat"
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:7])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path), "columns")


def test_garbled_plan_line(tmp_path):
    reads, plan = case(12, -80, 90)
    plan[1] = "read one"
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "unknown plan line")


def test_plan_count_mismatch(tmp_path):
    reads, plan = case(12, -80, 90)
    write_run(tmp_path, reads, plan + ["stair"])
    assert_fails(run(tmp_path), "plan lists")


def test_two_flips(tmp_path):
    reads, plan = case(12, -80, 90)
    dv, decision = reads[-1]
    reads[-1] = (dv, 1 - decision)
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "changes 2 times")


def test_no_flip(tmp_path):
    reads, plan = case(12, -80, 90)
    reads = reads[:2] + [(dv, 0) for dv, _ in reads[2:]]
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "never changes")


def test_inverted_flip(tmp_path):
    reads, plan = case(12, -80, 90)
    reads = reads[:2] + [(dv, 1 - decision) for dv, decision in reads[2:]]
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "falls from 1 to 0")


@pytest.mark.parametrize("outcome", ["none", "both"])
def test_undecidable_read(tmp_path, outcome):
    reads, plan = case(12, -80, 90)
    reads[1] = (reads[1][0], outcome)
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "undecidable read")

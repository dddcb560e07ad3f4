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
RELEASE = 5e-12
PRE_EDGE = 50e-12
REF_SLOPE = 0.1 / 1e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def ramp(time, start, edge, low, high):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


def waves(reads, sae_width=SAE_WIDTH, starts=None):
    """Waveforms of one read per period; reads are (dv, outcome) with outcome 0, 1, 'none' or 'both'.
    starts gives, for some reads, (rbl, ref) less the supply when precharge lets go."""
    starts = starts or {}
    time = np.arange(0.0, len(reads) * PERIOD + STEP / 2, STEP)
    sae = np.zeros_like(time)
    rbl = np.full_like(time, VDD)
    ref = np.full_like(time, VDD)
    out1 = np.full_like(time, VDD)
    out0 = np.full_like(time, VDD)
    pre_n = np.zeros_like(time)
    for index, (dv, outcome) in enumerate(reads):
        start = index * PERIOD
        rise = start + SAE_DELAY
        fall = rise + sae_width
        cycle = (time >= start) & (time < start + PERIOD)
        local = time[cycle]
        sae[cycle] = ramp(local, rise, SAE_EDGE, 0.0, VDD) - ramp(local, fall, SAE_EDGE, 0.0, VDD)

        # precharge lets go at the start of the cycle and returns after sae falls
        pre_n[cycle] = ramp(local, start, PRE_EDGE, 0.0, VDD) - ramp(local, fall + SAE_EDGE, PRE_EDGE, 0.0, VDD)

        # both lines discharge; the difference reaches dv as sae crosses half supply
        rbl_start, ref_start = starts.get(index, (0.0, 0.0))
        middle = rise + SAE_EDGE / 2
        ref[cycle] = VDD + ref_start - REF_SLOPE * (local - start)
        rbl[cycle] = ref[cycle] + (rbl_start - ref_start) + (dv - rbl_start + ref_start) * (local - start) / (middle - start)

        falls = {1: (True, False), 0: (False, True), "both": (True, True), "none": (False, False)}[outcome]
        for signal, falling in zip((out1, out0), falls):
            if falling:
                signal[cycle] = VDD - ramp(local, rise + RESOLVE, 40e-12, 0.0, VDD) + ramp(local, fall, 40e-12, 0.0, VDD)
    return time, [sae, rbl, ref, out1, out0, pre_n]


def write_run(folder, reads, plan, vdd=VDD, header=False, sae_width=SAE_WIDTH, starts=None):
    time, columns = waves(reads, sae_width, starts)
    with open(os.path.join(folder, "readpath.dat"), "w") as handle:
        if header:
            names = ("v(sae)", "v(rbl)", "v(ref)", "v(out1_n)", "v(out0_n)", "v(pre_n)")
            handle.write(" " + " ".join(f"{'time':<15s} {name:<15s}" for name in names) + "\n")
        for row in range(len(time)):
            handle.write(" " + " ".join(f"{time[row]: .8e} {column[row]: .8e}" for column in columns) + " \n")
    with open(os.path.join(folder, "readpath.plan"), "w") as handle:
        handle.write(f"vdd {vdd}\n")
        for line in plan:
            handle.write(line + "\n")


def search(offset_mv, low_mv, high_mv, count=9):
    """Bisection as the deck runs it, on input difference; a read above the offset decides 1."""
    steps = []
    for _ in range(count):
        value = 0.5 * (low_mv + high_mv)
        decision = 1 if value > offset_mv else 0
        steps.append((value * 1e-3, decision))
        if decision:
            high_mv = value
        else:
            low_mv = value
    return steps


def case(offset_mv, dv0_mv, dv1_mv, outcome0=0, outcome1=1, reverse=False):
    steps = search(offset_mv, -150, 150)
    if reverse:
        steps = steps[::-1]
    reads = [(dv0_mv * 1e-3, outcome0), (dv1_mv * 1e-3, outcome1)] + steps
    plan = ["read 0", "read 1"] + ["search"] * len(steps)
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


def test_search_order(tmp_path):
    write_run(tmp_path, *case(7, -60, 110, reverse=True))
    values = figures(run(tmp_path))
    assert values["offset_mv"] == pytest.approx(7, abs=0.5)
    assert values["margin_mv"] == pytest.approx(67, abs=0.5)
    assert values["margin1_mv"] == pytest.approx(103, abs=0.5)


def test_search_step(tmp_path):
    # 300 mV halved nine times
    write_run(tmp_path, *case(7, -60, 110))
    values = figures(run(tmp_path))
    assert values["offset_step_mv"] == pytest.approx(300 / 2**9, abs=0.01)


def test_precharge_start(tmp_path):
    reads, plan = case(12, -80, 90)
    write_run(tmp_path, reads, plan, starts={1: (6e-3, -2e-3), 4: (-3e-3, 4e-3)})
    values = figures(run(tmp_path))
    assert values["rbl_start_mv"] == pytest.approx(6, abs=0.5)
    assert values["ref_start_mv"] == pytest.approx(4, abs=0.5)
    assert values["margin_mv"] == pytest.approx(92, abs=0.5)

    write_run(tmp_path, reads, plan, starts={1: (-3e-3, 4e-3), 4: (6e-3, -2e-3)})
    values = figures(run(tmp_path))
    assert values["rbl_start_mv"] == pytest.approx(6, abs=0.5)
    assert values["ref_start_mv"] == pytest.approx(4, abs=0.5)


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
    lines[200] = " ".join(lines[200].split()[:9])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(tmp_path), "columns")


def test_garbled_plan_line(tmp_path):
    reads, plan = case(12, -80, 90)
    plan[1] = "read one"
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "unknown plan line")


def test_plan_count_mismatch(tmp_path):
    reads, plan = case(12, -80, 90)
    write_run(tmp_path, reads, plan + ["search"])
    assert_fails(run(tmp_path), "plan lists")


@pytest.mark.parametrize("start", [(20e-3, 0.0), (0.0, -20e-3), (11e-3, 0.0), (0.0, 11e-3)])
def test_precharge_not_at_supply(tmp_path, start):
    reads, plan = case(12, -80, 90)
    write_run(tmp_path, reads, plan, starts={3: start})
    name = "rbl" if start[0] else "ref"
    assert_fails(run(tmp_path), f"{name} at ")


def test_missing_precharge_release(tmp_path):
    reads, plan = case(12, -80, 90)
    write_run(tmp_path, reads, plan)
    path = tmp_path / "readpath.dat"
    table = np.loadtxt(path)
    table[:, 11] = 0.0
    np.savetxt(path, table, fmt="% .8e")
    assert_fails(run(tmp_path), "no precharge release")


def test_overlapping_decisions(tmp_path):
    reads, plan = case(12, -80, 90)
    # the first search read, at 0 mV, decided 1 below reads decided 0
    reads[2] = (reads[2][0], 1)
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "decisions overlap")


def test_no_flip(tmp_path):
    reads, plan = case(12, -80, 90)
    reads = reads[:2] + [(dv, 0) for dv, _ in reads[2:]]
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "never change")


def test_inverted_decisions(tmp_path):
    reads, plan = case(12, -80, 90)
    reads = reads[:2] + [(dv, 1 - decision) for dv, decision in reads[2:]]
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "decisions overlap")


@pytest.mark.parametrize("outcome", ["none", "both"])
def test_undecidable_read(tmp_path, outcome):
    reads, plan = case(12, -80, 90)
    reads[1] = (reads[1][0], outcome)
    write_run(tmp_path, reads, plan)
    assert_fails(run(tmp_path), "undecidable read")

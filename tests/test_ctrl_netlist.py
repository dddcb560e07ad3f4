# =============================================================================
# test_ctrl_netlist.py
# Checks of the gate-level to SPICE converter
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_netlist.py"
CASES  = ROOT / "tests" / "cases" / "ctrl"


def convert(verilog, tmp_path):
    spice  = tmp_path / "out.sp"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(verilog), str(spice)],
        capture_output=True, text=True, check=False,
    )
    return result, spice


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------

def test_known_netlist_line_for_line(tmp_path):
    result, spice = convert(CASES / "known.v", tmp_path)

    assert result.returncode == 0, result.stderr
    expected = (CASES / "known.sp").read_text().splitlines()
    written  = spice.read_text().splitlines()
    for number, (line, reference) in enumerate(zip(written, expected), start=1):
        assert line == reference, f"line {number}"
    assert len(written) == len(expected)


def test_kit_pin_order_not_verilog_order(tmp_path):
    result, spice = convert(CASES / "known.v", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert "Xu_flop0 q0 q_n clk d_b_0 rst_n vdd vss sg13g2_dfrbp_1" in lines
    assert "Xu_inv d_b_0 d1 vdd vss sg13g2_inv_1" in lines


def test_assign_aliases_merge_nets(tmp_path):
    result, spice = convert(CASES / "alias.v", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert ".subckt alias a y z0 z1 vdd vss" in lines
    assert "Xu_first y a vdd vss sg13g2_inv_1" in lines
    assert "Xu_second z1 y vdd vss sg13g2_buf_1" in lines
    assert "Xu_third z0 y vdd vss sg13g2_inv_1" in lines
    assert not any(line.split()[0].lower() == ".include" for line in lines if line)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, spice = convert(CASES / "absent.v", tmp_path)

    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not spice.exists()


@pytest.mark.parametrize("case, message", [
    ("garbled_pins.v",  "garbled_pins.v:10: expected )"),
    ("garbled_chars.v", "garbled_chars.v:10: cannot parse"),
    ("unknown_cell.v",  "sg13g2_nand5_1 u_nand: unknown cell"),
    ("extra_pin.v",     "sg13g2_inv_1 u_inv: cell has no pin B"),
    ("open_input.v",    "input pin B is not connected"),
    ("constant.v",      "constant 1'h0 in an assign"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    result, spice = convert(CASES / case, tmp_path)

    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not spice.exists()

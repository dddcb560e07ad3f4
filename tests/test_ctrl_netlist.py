# =============================================================================
# test_ctrl_netlist.py
# Checks of the Yosys JSON to SPICE converter
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "ctrl_netlist.py"
CASES  = ROOT / "tests" / "cases" / "ctrl"


def convert(netlist, tmp_path):
    spice  = tmp_path / "out.sp"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), str(spice)],
        capture_output=True, text=True, check=False,
    )
    return result, spice


# -----------------------------------------------------------------------------
# Conversions
# -----------------------------------------------------------------------------

def test_known_netlist_line_for_line(tmp_path):
    result, spice = convert(CASES / "known.json", tmp_path)

    assert result.returncode == 0, result.stderr
    expected = (CASES / "known.sp").read_text().splitlines()
    written  = spice.read_text().splitlines()
    for number, (line, reference) in enumerate(zip(written, expected), start=1):
        assert line == reference, f"line {number}"
    assert len(written) == len(expected)


def test_kit_pin_order_not_verilog_order(tmp_path):
    result, spice = convert(CASES / "known.json", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert "Xu_flop0 q0 q_n clk d_b_0 rst_n vdd vss sg13g2_dfrbp_1" in lines
    assert "Xu_inv d_b_0 d1 vdd vss sg13g2_inv_1" in lines


def test_shared_bits_are_one_net(tmp_path):
    result, spice = convert(CASES / "alias.json", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert ".subckt alias a y z0 z1 vdd vss" in lines
    assert "Xu_first y a vdd vss sg13g2_inv_1" in lines
    assert "Xu_second z1 y vdd vss sg13g2_buf_1" in lines
    assert "Xu_third z0 y vdd vss sg13g2_inv_1" in lines
    assert not any(line.split()[0].lower() == ".include" for line in lines if line)


def test_bus_bits_keep_their_verilog_index(tmp_path):
    result, spice = convert(CASES / "big_endian.json", tmp_path)

    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert ".subckt big_endian a0 a1 y0 y1 vdd vss" in lines
    assert "Xu0 y1 a1 vdd vss sg13g2_inv_1" in lines
    assert "Xu1 y0 a0 vdd vss sg13g2_buf_1" in lines


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result, spice = convert(CASES / "absent.json", tmp_path)

    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not spice.exists()


@pytest.mark.parametrize("case, message", [
    ("garbled.json",       "garbled.json:2: not JSON"),
    ("missing_bits.json",  "garbled netlist"),
    ("unknown_cell.json",  "sg13g2_nand5_1 u_nand: unknown cell"),
    ("extra_pin.json",     "sg13g2_inv_1 u_inv: kit SPICE pins"),
    ("open_input.json",    "input pin B is not connected"),
    ("constant.json",      "port z is tied to constant 0"),
    ("two_drivers.json",   "has 2 drivers"),
    ("undriven.json",      "has no driver"),
    ("shorted_ports.json", "ports y and z are shorted"),
])
def test_bad_netlist_fails(tmp_path, case, message):
    result, spice = convert(CASES / case, tmp_path)

    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not spice.exists()

# =============================================================================
# test_stimulus.py
# Checks of the standby checks and ce timing in the stimulus writer
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_stimulus as stimulus  # noqa: E402
from gen_stimulus import Cycle  # noqa: E402


# -----------------------------------------------------------------------------
# dout through standby
# -----------------------------------------------------------------------------

def test_standby_checks_follow_the_last_word_read():
    cycles = [Cycle("idle"), Cycle("write", 15, 0x1234), Cycle("read", 15, 0x1234), Cycle("idle"),
              Cycle("read", 3, 0x8000), Cycle("idle")]
    checks = stimulus.standby_checks(cycles)
    after_row = [check for check in checks if check[0].startswith(("s3", "w3"))]
    assert len(after_row) == 32
    assert {(name, bit, value) for name, _, bit, value in after_row if name.startswith("s3")} == {
        (f"s3b{bit}", bit, (0x1234 >> bit) & 1) for bit in range(16)}
    after_column = [check for check in checks if check[0].startswith(("s5", "w5"))]
    assert [(bit, value) for _, _, bit, value in after_column] == [(15, 1), (15, 1)]


def test_standby_checks_sample_mid_standby_and_before_the_wake_edge():
    cycles = [Cycle("idle"), Cycle("read", 15, 0xFFFF), Cycle("idle"), Cycle("read", 15, 0)]
    times = sorted({at for _, at, _, _ in stimulus.standby_checks(cycles)})
    assert times == [stimulus.edge_ns(2) + 5.0, stimulus.edge_ns(3) - stimulus.SAMPLE_BEFORE_NS]


def test_reset_counts_as_a_read_of_zero_and_the_first_idle_is_skipped():
    cycles = [Cycle("idle"), Cycle("write", 1, 0xFFFF), Cycle("idle"), Cycle("read", 1, 0xFFFF)]
    checks = stimulus.standby_checks(cycles)
    assert len(checks) == 32
    assert all(value == 0 for _, _, _, value in checks)
    assert not [check for check in checks if check[0].startswith(("s0", "w0"))]


# -----------------------------------------------------------------------------
# ce setup on wake
# -----------------------------------------------------------------------------

def test_ce_rises_setup_before_the_wake_edge_and_falls_after_the_edge():
    source = stimulus.pin_source("ce", [0, 1, 0, 1])
    points = source.split("pwl(")[1].rstrip(")").split()
    pairs = list(zip(points[0::2], points[1::2]))
    rise = stimulus.edge_ns(1) - stimulus.CE_SETUP_NS - stimulus.EDGE_NS / 2
    fall = stimulus.edge_ns(1) + stimulus.INPUT_DELAY_NS
    second_rise = stimulus.edge_ns(3) - stimulus.CE_SETUP_NS - stimulus.EDGE_NS / 2
    assert (f"{rise:.3f}n", "0") in pairs
    assert (f"{fall:.3f}n", "{vdd}") in pairs
    assert (f"{second_rise:.3f}n", "0") in pairs


def test_other_pins_change_after_the_edge():
    source = stimulus.pin_source("we", [0, 1, 0])
    assert f"{stimulus.edge_ns(0) + stimulus.INPUT_DELAY_NS:.3f}n 0" in source


# -----------------------------------------------------------------------------
# March C-
# -----------------------------------------------------------------------------

def test_march_reads_what_the_element_before_wrote():
    cycles = stimulus.march_program()
    assert len(cycles) == 166
    stored = {}
    reads = 0
    for cycle in cycles:
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
        elif cycle.kind == "read":
            assert stored[cycle.address] == cycle.data
            reads += 1
    assert reads == 16 * 5
    assert [cycle.address for cycle in cycles if cycle.kind == "read"][32:48] == list(range(15, -1, -1))


# -----------------------------------------------------------------------------
# Energy reads
# -----------------------------------------------------------------------------

def stored_words(cycles):
    """What each read returns: the last word written, else 0 (the initial
    state, and the hold loads of every row but the critical one)."""
    stored, returned = {}, {}
    for index, cycle in enumerate(cycles):
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
        elif cycle.kind == "read":
            returned[index] = stored.get(cycle.address, 0)
    return returned


def last_read_before(cycles, index):
    """The dout word and the address held before cycle `index` (0 after reset)."""
    word, address = 0, 0
    for cycle in cycles[:index]:
        if cycle.kind == "read":
            word = cycle.data
        if cycle.kind != "idle":
            address = cycle.address
    return word, address


def test_energy_reads_return_what_was_stored():
    cycles = stimulus.energy_program()
    returned = stored_words(cycles)
    assert returned and all(cycles[index].data == word for index, word in returned.items())
    # Only the critical row holds written cells beside column 15
    assert {cycle.address for cycle in cycles if cycle.kind == "write"} == {stimulus.CRITICAL_ROW}


def test_energy_dearest_reads_change_every_address_and_dout_bit():
    cycles = stimulus.energy_program()
    reads = dict(stimulus.ENERGY_READS)
    for name, rising in (("fall", False), ("rise", True)):
        index = reads[name]
        word, address = last_read_before(cycles, index)
        cycle = cycles[index]
        assert cycles[index - 1].kind == "read"
        assert cycle.address ^ address == 2 ** stimulus.ADDRESS_BITS - 1
        assert cycle.data ^ word == 0xFFFF
        assert cycle.data == (0xFFFF if rising else 0)


def test_energy_nochange_and_written_reads():
    cycles = stimulus.energy_program()
    reads = dict(stimulus.ENERGY_READS)
    word, address = last_read_before(cycles, reads["nochange"])
    assert (cycles[reads["nochange"]].address, cycles[reads["nochange"]].data) == (address, word)
    written = reads["written"]
    assert cycles[written - 1] == stimulus.Cycle("write", cycles[written].address, cycles[written].data)


def test_energy_windows_run_edge_to_edge_inside_the_run():
    cycles = stimulus.energy_program()
    lines = stimulus.energy_measures(cycles)
    for name, index in stimulus.ENERGY_READS:
        window = f"from={stimulus.edge_ns(index):.3f}n to={stimulus.edge_ns(index + 1):.3f}n"
        assert f".meas tran q_{name}_vdd integ i(vvdd) {window}" in lines
        assert stimulus.edge_ns(index + 1) <= stimulus.end_ns(cycles)
    figures = [line.split()[2] for line in lines if line.startswith(".meas")]
    assert "read_pj" in figures and "ctrl_pj" in figures
    assert len(figures) == len(set(figures))


def test_energy_bench_checks_its_reads():
    text = stimulus.files()["energy.inc"]
    assert ".meas tran errors " in text
    assert ".meas tran read_pj param='max(read_pj_fall, read_pj_rise)'" in text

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

def test_early_ce_rises_the_given_time_after_the_standby_edge():
    cycles, early = stimulus.early_ce_program()
    assert [rise for _, rise in sorted(early.items())] == stimulus.EARLY_CE_NS
    assert all(cycles[index].kind == "idle" for index in early)
    source = stimulus.pin_source("ce", stimulus.levels(cycles, "ce"), early)
    points = source.split("pwl(")[1].rstrip(")").split()
    pairs = list(zip(points[0::2], points[1::2]))
    rises = [float(at.rstrip("n")) + stimulus.EDGE_NS / 2
             for (at, level), (_, after) in zip(pairs, pairs[1:]) if level == "0" and after == "{vdd}"]
    first, second = sorted(early)[:2]
    assert abs(rises[1] - (stimulus.edge_ns(first) + 0.3)) < 1e-9
    assert abs(rises[2] - (stimulus.edge_ns(second) + 0.6)) < 1e-9
    # the last standby keeps the stated setup
    assert abs(rises[-1] - (stimulus.edge_ns(len(cycles) - 1) - stimulus.CE_SETUP_NS)) < 1e-9


def test_early_ce_reads_expect_the_word_last_written():
    cycles, _ = stimulus.early_ce_program()
    word = None
    for cycle in cycles:
        if cycle.kind == "write":
            word = cycle.data
        elif cycle.kind == "read":
            assert cycle.data == word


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


def test_plain_march_is_the_march_without_its_standby_cycles():
    plain, full = stimulus.march_program(standby=False), stimulus.march_program()
    assert len(plain) == 161
    assert [cycle.kind for cycle in plain].count("idle") == 1
    assert plain == [cycle for index, cycle in enumerate(full) if cycle.kind != "idle" or index == 0]


# -----------------------------------------------------------------------------
# Wake after power-up and a long standby
# -----------------------------------------------------------------------------

def pwl_points(source):
    values = source.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("n")), level) for time, level in zip(values[0::2], values[1::2])]


def wake_case():
    cycles, lengths = stimulus.wake_program()
    return cycles, lengths, stimulus.wake_edges(lengths)


def test_wake_writes_flip_every_cell_in_the_first_cycles_after_the_standby():
    cycles, lengths, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    assert lengths[standby] == stimulus.WAKE_STANDBY_NS + stimulus.CE_SETUP_NS
    assert cycles[standby + 1] == Cycle("write", 15, 0xFFFF)
    assert cycles[standby + 2] == Cycle("write", 0, 0)
    assert cycles[0] == cycles[standby + 1] and cycles[1] == cycles[standby + 2]
    stored = {}
    for cycle in cycles[:standby]:
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
    assert stored == {15: 0, 0: 0xFFFF}


def test_wake_ce_is_low_for_the_standby_and_rises_setup_before_the_wake_edge():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    points = pwl_points(stimulus.wake_pin_source("ce", stimulus.levels(cycles, "ce"), edges))
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level != "0" and after == "0"]
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after != "0"]
    assert falls == [edges[standby - 1] + stimulus.INPUT_DELAY_NS]
    wake = edges[standby + 1] - stimulus.CE_SETUP_NS - stimulus.EDGE_NS / 2
    assert rises[-1] == wake
    assert wake - edges[standby] == stimulus.WAKE_STANDBY_NS - stimulus.EDGE_NS / 2
    assert rises[0] == edges[0] - stimulus.CE_SETUP_NS - stimulus.EDGE_NS / 2


def test_wake_clock_stops_low_through_the_standby():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    points = pwl_points(stimulus.wake_clock_source(cycles, edges))
    rises = [time for (time, level), (_, after) in zip(points, points[1:]) if level == "0" and after != "0"]
    assert len(rises) == len(cycles)
    assert [rise for rise in rises if edges[standby] < rise < edges[standby + 1] - 1.0] == []


def test_wake_supplies_ramp_from_zero_before_reset_ends():
    lines = stimulus.wake_supplies()
    sources = [line for line in lines if "pwl(" in line]
    assert len(sources) == len(stimulus.WAKE_SUPPLIES)
    for line in sources:
        assert pwl_points(line) == [(0.0, "0"), (stimulus.WAKE_RAMP_NS, "{vdd}")]
    _, _, edges = wake_case()
    assert stimulus.WAKE_RAMP_NS < stimulus.WAKE_RAMP_NS + stimulus.WAKE_RESET_HOLD_NS < edges[0] - stimulus.CE_SETUP_NS


def test_wake_checks_read_back_both_words_after_the_wake():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    checks = stimulus.wake_checks(cycles, edges)
    after = {(name, bit, value) for name, _, bit, value in checks if stimulus.wake_group(int(name[1:].split("b")[0]), standby) == "wake_errors"}
    assert {(bit, value) for name, bit, value in after if name.startswith(f"d{standby + 3}b")} == {(bit, 1) for bit in range(16)}
    assert {(bit, value) for name, bit, value in after if name.startswith(f"d{standby + 4}b")} == {(15, 0)}
    held = [(name, at, value) for name, at, _, value in checks if name.startswith(f"w{standby}b")]
    assert held == [(f"w{standby}b15", edges[standby + 1] - stimulus.SAMPLE_BEFORE_NS, 0)]
    assert len(checks) + len(stimulus.wake_cell_checks(cycles, edges)) == 53


def test_wake_cells_are_checked_against_the_writes_before_the_standby():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    cells = stimulus.wake_cell_checks(cycles, edges)
    assert {at for _, at, _, _ in cells} == {edges[standby] - stimulus.SAMPLE_BEFORE_NS}
    assert [(node, value) for _, _, node, value in cells if value] == [("xdut.xcore.xr0_q", 1)]
    assert ("c15b15", "xdut.xcore.xr15_q") in [(name, node) for name, _, node, _ in cells]
    assert len({node for _, _, node, _ in cells}) == 17


def test_wake_guide_leaves_the_quiet_standby_free():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    source = [line for line in stimulus.wake_guide(cycles, edges) if line.startswith("vguide")][0]
    times = [time for time, _ in pwl_points(source)]
    assert times == sorted(times)
    quiet = [time for time in times if edges[standby] + stimulus.WAKE_ENTRY_GUIDE_NS < time
             < edges[standby + 1] - stimulus.CE_SETUP_NS - stimulus.PERIOD_NS / 2]
    assert quiet == []
    wake = [time for time in times if time >= edges[standby + 1] - stimulus.CE_SETUP_NS]
    assert max(later - earlier for earlier, later in zip(wake, wake[1:])) <= stimulus.WAKE_GUIDE_NS + 1e-9


def test_wake_errors_count_a_low_bit_where_a_one_was_written():
    cycles, _, edges = wake_case()
    standby = stimulus.wake_standby_index(cycles)
    lines = stimulus.wake_measures(cycles, edges)
    groups = {line.split()[2]: line for line in lines if line.startswith(".meas tran") and "param=" in line}
    assert f"(d{standby + 3}b0 < vdd/2 ? 1 : 0)" in groups["wake_errors"]
    assert f"(d{standby + 4}b15 > vdd/2 ? 1 : 0)" in groups["wake_errors"]
    assert "(c15b0 > vdd/2 ? 1 : 0)" in groups["setup_errors"]
    assert "(c0b15 < vdd/2 ? 1 : 0)" in groups["setup_errors"]
    assert groups["errors"].endswith("param='powerup_errors + setup_errors + standby_errors + wake_errors'")
    assert groups["checked"].endswith("param='53'")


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


def test_wake_deck_runs_to_the_end_of_the_program():
    _, _, edges = wake_case()
    deck = (ROOT / "benches" / "wake.sp").read_text().splitlines()
    tran = [line.split() for line in deck if line.startswith(".tran")]
    assert len(tran) == 1
    assert tran[0][2] == f"{stimulus.end_of_wake(edges):g}n"

# ==============================================================================
# gen_stimulus.py
# Writes the cycle programs that drive the kearam benches
# ==============================================================================
"""Turns a list of cycles into the pin sources, loads and checks of a bench.

Run `python3 scripts/gen_stimulus.py` to rewrite benches/stimulus/, or with
--check to fail when a committed file differs from what this script writes.
"""

from dataclasses import dataclass

from generated import write_or_check

BITS = 16
ADDRESS_BITS = 4
CRITICAL_ROW = 15
CRITICAL_BIT = 15

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
INPUT_DELAY_NS = 0.5
CE_SETUP_NS = 5.0
RESET_END_NS = 2.0
SAMPLE_BEFORE_NS = 0.2
DOUT_LOAD_FF = 10

# A data bit written as the deck's parameter state (0 or 1)
STATE = 2


@dataclass(frozen=True)
class Cycle:
    """One clock cycle: 'write', 'read' or 'idle', with its address and data word."""

    kind: str
    address: int = 0
    data: int = 0


def checkerboard(word, inverse=False):
    value = sum(((word + bit) % 2) << bit for bit in range(BITS))
    return value ^ 0xFFFF if inverse else value


def edge_ns(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def end_ns(cycles):
    return edge_ns(len(cycles)) + 1.0


# ------------------------------------------------------------------------------
# Pin waveforms
# ------------------------------------------------------------------------------

def levels(cycles, pin):
    """The value a pin takes in each cycle, from INPUT_DELAY_NS after the cycle's edge."""
    values = []
    for cycle in cycles:
        active = cycle.kind != "idle"
        if pin == "ce":
            values.append(int(active))
        elif pin == "we":
            values.append(int(cycle.kind == "write"))
        elif pin.startswith("addr"):
            values.append((cycle.address >> int(pin[4:])) & 1 if active else 0)
        elif cycle.kind == "write" and cycle.data is None:
            values.append(STATE)
        else:
            values.append((cycle.data >> int(pin[3:])) & 1 if cycle.kind == "write" else 0)
    return values


def pwl(points):
    text = " ".join(f"{time:.3f}n {level}" for time, level in points)
    return f"pwl({text})"


def pin_source(pin, values, early=None):
    """Inputs change INPUT_DELAY_NS after an edge, as a processor's flop would drive them.

    ce rises only CE_SETUP_NS before the edge of the access that ends a
    standby, so that every wake runs on the stated setup time, or, for an
    idle cycle listed in `early`, that many ns after the cycle's own edge."""
    early = early or {}
    level = {0: "0", 1: "{vdd}", STATE: "{state*vdd}"}
    points, now = [(0.0, level[0])], 0
    # The first cycle's value is set up before the first edge.
    start = edge_ns(0) - PERIOD_NS / 2
    if values and values[0] != now:
        points += [(start, level[now]), (start + EDGE_NS, level[values[0]])]
        now = values[0]
    for index, value in enumerate(values[1:], start=1):
        if value != now:
            at = edge_ns(index - 1) + INPUT_DELAY_NS
            if pin == "ce" and value == 1 and index - 1 in early:
                at = edge_ns(index - 1) + early[index - 1] - EDGE_NS / 2
            elif pin == "ce" and value == 1:
                at = edge_ns(index) - CE_SETUP_NS - EDGE_NS / 2
            points += [(at, level[now]), (at + EDGE_NS, level[value])]
            now = value
    return f"v{pin}_s {pin}_s 0 {pwl(points)}"


def clock_source(cycles):
    high = PERIOD_NS / 2
    return (f"vclk_s clk_s 0 pulse(0 {{vdd}} {edge_ns(0) - EDGE_NS / 2:.3f}n {EDGE_NS}n {EDGE_NS}n "
            f"{high - EDGE_NS:.3f}n {PERIOD_NS}n {len(cycles)})")


def reset_source():
    points = [(0.0, "0"), (RESET_END_NS, "0"), (RESET_END_NS + EDGE_NS, "{vdd}")]
    return f"vrst_n_s rst_n_s 0 {pwl(points)}"


def pins():
    return ["ce", "we"] + [f"addr{bit}" for bit in range(ADDRESS_BITS)] + [f"din{bit}" for bit in range(BITS)]


def drive(cycles, early=None):
    lines = section("Pin sources, edges of 0.1 ns")
    lines.append(clock_source(cycles))
    lines.append(reset_source())
    for pin in pins():
        lines.append(pin_source(pin, levels(cycles, pin), early))
    lines += section("Processor-side buffers")
    for pin in ["clk", "rst_n"] + pins():
        lines.append(f"xb{pin:<8} {pin:<8} {pin + '_s':<10} vbench vss sg13g2_buf_2")
    # The processor's input buffer, 2.26 fF by the kit's Liberty against a
    # flop's D pin at 1.55 fF, so the load errs heavy; a whole flop here cost
    # the macro bench a sixth of its run time.
    lines += section("Output loads: one kit buffer input and 10 fF each")
    for bit in range(BITS):
        lines.append(f"xld{bit:<4} ldq{bit} dout{bit} vbench vss sg13g2_buf_1")
        lines.append(f"cwdout{bit:<3} dout{bit} vss {DOUT_LOAD_FF}f")
    return lines


def section(title):
    rule = "* " + "-" * 78
    return ["", rule, f"* {title}", rule]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def read_checks(cycles):
    """Each read of the critical row or column, sampled just before the next edge."""
    checks = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        bits = range(BITS) if cycle.address == CRITICAL_ROW else [CRITICAL_BIT]
        for bit in bits:
            checks.append((f"d{index}b{bit}", edge_ns(index + 1) - SAMPLE_BEFORE_NS, bit, (cycle.data >> bit) & 1))
    return checks


def standby_checks(cycles):
    """dout through each idle cycle after the first: in the middle of the
    standby and just before the edge that ends it, both against the last
    word read (all 0 after reset). Only bits read from storage cells count."""
    checks, word, bits = [], 0, range(BITS)
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read":
            word = cycle.data
            bits = range(BITS) if cycle.address == CRITICAL_ROW else [CRITICAL_BIT]
        if cycle.kind != "idle" or index == 0:
            continue
        for prefix, at in (("s", edge_ns(index) + PERIOD_NS / 2), ("w", edge_ns(index + 1) - SAMPLE_BEFORE_NS)):
            for bit in bits:
                checks.append((f"{prefix}{index}b{bit}", at, bit, (word >> bit) & 1))
    return checks


def error_measures(cycles):
    checks = read_checks(cycles) + standby_checks(cycles)
    lines = section(f"Checks: {len(checks)} bits of the critical row and column, reads and standby")
    terms = []
    for name, at, bit, expected in checks:
        lines.append(f".meas tran {name} find v(dout{bit}) at={at:.3f}n")
        wrong = f"({name} < vdd/2 ? 1 : 0)" if expected else f"({name} > vdd/2 ? 1 : 0)"
        terms.append(wrong)
    groups = [terms[start:start + 16] for start in range(0, len(terms), 16)]
    for number, group in enumerate(groups):
        lines.append(f".meas tran wrong{number} param='{' + '.join(group)}'")
    lines.append(f".meas tran errors param='{' + '.join(f'wrong{number}' for number in range(len(groups)))}'")
    lines.append(f".meas tran checked param='{len(checks)}'")
    return lines


def access_measures(cycles, first):
    """Clock pin to the last dout crossing of vdd/2, over reads from cycle `first` on."""
    lines = section("Access: clk at vdd/2 to the last dout at vdd/2")
    worst = []
    for index in range(first, len(cycles)):
        if cycles[index].kind != "read":
            continue
        lines.append(f".meas tran clk{index} when v(clk)={{vdd/2}} rise={index + 1}")
        delays = []
        for bit in range(BITS):
            name = f"t{index}b{bit}"
            lines.append(f".meas tran {name} when v(dout{bit})={{vdd/2}} td={edge_ns(index):.3f}n cross=1")
            delays.append(name)
        nested = delays[0]
        for name in delays[1:]:
            nested = f"max({nested},{name})"
        lines.append(f".meas tran last{index} param='{nested} - clk{index}'")
        worst.append(f"last{index}")
    nested = worst[0]
    for name in worst[1:]:
        nested = f"max({nested},{name})"
    lines.append(f".meas tran access_ns param='1e9*{nested}'")
    return lines


# ------------------------------------------------------------------------------
# Programs
# ------------------------------------------------------------------------------

def macro_program():
    """Idle, checkerboard written and read, inverse written and read, idle between phases."""
    cycles = [Cycle("idle")]
    for inverse in (False, True):
        cycles += [Cycle("write", word, checkerboard(word, inverse)) for word in range(16)]
        cycles.append(Cycle("idle"))
        cycles += [Cycle("read", word, checkerboard(word, inverse)) for word in range(16)]
    return cycles


def march_program(standby=True):
    """March C- over the 16 words with all-0 and all-1 words, and a standby
    cycle between its elements: up w0; up r0 w1; up r1 w0; down r0 w1;
    down r1 w0; up r0. 166 cycles, longer than the macro bench's 67, or
    161 with no standby between elements."""
    up, down = list(range(16)), list(range(15, -1, -1))
    cycles = [Cycle("idle")] + [Cycle("write", word, 0) for word in up]
    for order, old, new in ((up, 0, 0xFFFF), (up, 0xFFFF, 0), (down, 0, 0xFFFF), (down, 0xFFFF, 0)):
        if standby:
            cycles.append(Cycle("idle"))
        for word in order:
            cycles += [Cycle("read", word, old), Cycle("write", word, new)]
    if standby:
        cycles.append(Cycle("idle"))
    cycles += [Cycle("read", word, 0) for word in up]
    return cycles


def access_program():
    """Word 15, the critical row, is written and read in turn with 0x5555 and
    0xaaaa, so every dout bit toggles on each read after the first."""
    first, second = 0x5555, 0xAAAA
    return [Cycle("idle"), Cycle("write", 15, first), Cycle("read", 15, first), Cycle("write", 15, second),
            Cycle("read", 15, second), Cycle("write", 15, first), Cycle("read", 15, first)]


def energy_program():
    """Reads whose energy the energy bench measures, after one write.

    Word 15, the critical row, is written with 0xffff over the initial 0s
    and read back; word 0's bits are the hold loads of the critical deck
    and cell (0, 15), all of which read as 0. Word 0 read after word 15 is
    the dearest read: every address bit and every dout bit changes and every
    bit reads 0, which discharges its bitline to ground (3.20 pJ against
    3.16 pJ for the rise at tt before the latches were shortened,
    doc/notes/read_energy.rst). Word 0 read again changes nothing, and word
    15 read after it changes every address bit and every dout bit, rising."""
    return [Cycle("idle"), Cycle("write", 15, 0xFFFF), Cycle("read", 15, 0xFFFF), Cycle("read", 0, 0),
            Cycle("read", 0, 0), Cycle("read", 15, 0xFFFF)]


# Energy figures of the energy bench: the name's suffix and the read's cycle
ENERGY_READS = (("written", 2), ("fall", 3), ("nochange", 4), ("rise", 5))


def energy_measures(cycles, reads=ENERGY_READS):
    """Charge from the periphery (vdd), array (vdda) and controller (vddc)
    supplies over each named read, from its rising clock edge to the next.
    read_pj is the dearer of the all-bits-change reads, fall and rise, with
    its controller share as ctrl_pj."""
    lines = section("Read energy: each read from its clock edge to the next")
    for name, index in reads:
        assert cycles[index].kind == "read"
        start, stop = edge_ns(index), edge_ns(index + 1)
        for supply in ("vdd", "vdda", "vddc"):
            lines.append(f".meas tran q_{name}_{supply} integ i(v{supply}) from={start:.3f}n to={stop:.3f}n")
        lines.append(f".meas tran read_pj_{name} param='-1e12*(q_{name}_vdd+q_{name}_vdda)*vdd'")
        lines.append(f".meas tran ctrl_pj_{name} param='-1e12*q_{name}_vddc*vdd'")
    lines.append(".meas tran read_pj param='max(read_pj_fall, read_pj_rise)'")
    lines.append(".meas tran ctrl_pj param='read_pj_fall >= read_pj_rise ? ctrl_pj_fall : ctrl_pj_rise'")
    return lines


EARLY_CE_NS = [0.3, 0.6, 1.0, 2.0]


def early_ce_program():
    """Word 15 written with 0xFFFF, then a standby cycle for each of
    EARLY_CE_NS, whose ce rises that long after the edge that starts it,
    each followed by a read of word 15 and a write of its inverse, and a
    last standby on the stated setup with a read. Returns the cycles and
    the early rises by cycle."""
    cycles = [Cycle("idle"), Cycle("write", 15, 0xFFFF)]
    word, early = 0xFFFF, {}
    for rise in EARLY_CE_NS:
        early[len(cycles)] = rise
        cycles += [Cycle("idle"), Cycle("read", 15, word), Cycle("write", 15, word ^ 0xFFFF)]
        word ^= 0xFFFF
    cycles += [Cycle("idle"), Cycle("read", 15, word)]
    return cycles, early


def initial_state(full, state="0", settled=False, array="xdut.xarr", core="xdut.xcore"):
    """Every storage cell starts holding `state`; 0 is the worst leakage for a read of 1.

    With settled, only q, qb1 and qb2 are set, and the operating point leaves
    a and b at the levels that leakage gives them in hold. That point fails to
    converge for the whole macro at -40 C, where those nodes carry femtoamps,
    so the other benches set a and b too. Column 15 lies in the drawn core
    `core`, whose extraction names a cell's node xr15_q for xr15/q; with no
    core the column is the array's.
    """
    one, zero = ("{vdd}", "0") if state == "1" else ("0", "{vdd}") if state == "0" else ("{state*vdd}", "{vdd-state*vdd}")
    lines = section(f"Initial state: every storage cell holds {state}")
    for row in range(16):
        for bit in range(BITS):
            if full or row == CRITICAL_ROW or bit == CRITICAL_BIT:
                if core and bit == BITS - 1:
                    cell = f"{core}.xr{row}_"
                else:
                    cell = f"{array}.xr{row}c{bit}."
                nodes = f".ic v({cell}q)={one} v({cell}qb1)={zero} v({cell}qb2)={zero}"
                if not settled:
                    nodes += f" v({cell}a)={one} v({cell}b)={one}"
                lines.append(nodes)
    return lines


def initial_zero(full):
    return initial_state(full, "0")


def leakage_program():
    """One write of the state into word 15, then ce low and the clock stopped low."""
    return [Cycle("idle"), Cycle("write", 15, None), Cycle("idle")]


# ------------------------------------------------------------------------------
# Wake: power-up and a long standby
# ------------------------------------------------------------------------------

WAKE_RAMP_NS = 1000.0
WAKE_RESET_HOLD_NS = 50.0
WAKE_STANDBY_NS = 10000.0
WAKE_GUIDE_NS = 0.5
WAKE_RAMP_GUIDE_NS = 2.0
WAKE_ENTRY_GUIDE_NS = 50.0
WAKE_LATE_NS = 1000.0
WAKE_SUPPLIES = ["vdd", "vdda", "vddc", "vbench"]

# Levels that an access relies on, probed at the first edge after power-up,
# before the long standby, 1 us before its end, at its end and 5 ns after ce
# rises
WAKE_PROBES = [
    ("vddp", "xdut.vddp"),
    ("vddwl", "xdut.vddwl"),
    ("vddch", "xdut.vddch"),
    ("vwr", "xdut.vwr"),
    ("vclamp", "xdut.xrail.vclamp"),
    ("vmid", "xdut.xrail.vmid"),
    ("kick", "xdut.xrail.kick"),
    ("ref", "xdut.ref"),
    ("rblt", "xdut.rblt"),
    ("rbl15", "xdut.rbl15"),
    ("wbl15", "xdut.wbl15"),
    ("pre_n", "xdut.pre_n"),
    ("wde", "xdut.wde"),
    ("sae", "xdut.sae"),
    ("rd_en", "xdut.rd_en"),
    ("wr_en", "xdut.wr_en"),
    ("wr_en_d", "xdut.wr_en_d"),
    ("iso", "xdut.iso"),
    ("header_off", "xdut.header_off"),
    ("q0", "xdut.xcore.xr0_q"),
    ("q15", "xdut.xcore.xr15_q"),
]


def wake_program():
    """The first accesses after power-up, then the same after a standby of
    WAKE_STANDBY_NS: word 15 written with 0xFFFF, word 0 with 0x0000 (every
    address bit changes) and both read. Before the standby word 15 is set to
    0 and word 0 to 0xFFFF, so that both writes after the wake flip their
    cells; the cells themselves are checked there, in place of two reads.
    Returns the cycles and the length of each."""
    first = [Cycle("write", 15, 0xFFFF), Cycle("write", 0, 0), Cycle("read", 15, 0xFFFF), Cycle("read", 0, 0)]
    setup = [Cycle("write", 15, 0), Cycle("write", 0, 0xFFFF)]
    cycles = first + setup + [Cycle("idle")] + first
    lengths = [PERIOD_NS] * len(cycles)
    lengths[wake_standby_index(cycles)] = WAKE_STANDBY_NS + CE_SETUP_NS
    return cycles, lengths


def wake_standby_index(cycles):
    return [cycle.kind for cycle in cycles].index("idle")


def wake_edges(lengths):
    """Rising edges from the first access after reset to the end of the run."""
    first = WAKE_RAMP_NS + WAKE_RESET_HOLD_NS + PERIOD_NS
    edges = [first]
    for length in lengths:
        edges.append(edges[-1] + length)
    return edges


def wake_pin_source(pin, values, edges):
    """As pin_source, on the edges given: ce rises CE_SETUP_NS before each
    edge that follows ce low, the first cycle included."""
    level = {0: "0", 1: "{vdd}"}
    points, now = [(0.0, "0")], 0
    for index, value in enumerate(values):
        if value == now:
            continue
        if pin == "ce" and value == 1:
            at = edges[index] - CE_SETUP_NS - EDGE_NS / 2
        elif index == 0:
            at = edges[0] - PERIOD_NS / 2
        else:
            at = edges[index - 1] + INPUT_DELAY_NS
        points += [(at, level[now]), (at + EDGE_NS, level[value])]
        now = value
    return f"v{pin}_s {pin}_s 0 {pwl(points)}"


def wake_clock_source(cycles, edges):
    """One pulse at each cycle's edge; stopped low from the standby's first
    falling edge until the wake's edge."""
    high = PERIOD_NS / 2
    points = [(0.0, "0")]
    for edge in edges[:len(cycles)]:
        rise = edge - EDGE_NS / 2
        fall = rise + high
        points += [(rise, "0"), (rise + EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_NS, "0")]
    return f"vclk_s clk_s 0 {pwl(points)}"


def wake_supplies():
    """Every supply of the macro and the bench from 0 V to vdd."""
    lines = section(f"Supplies ramped from 0 V over {WAKE_RAMP_NS:g} ns")
    for supply in WAKE_SUPPLIES:
        lines.append(f"v{supply:<7} {supply:<7} 0 {pwl([(0.0, '0'), (WAKE_RAMP_NS, '{vdd}')])}")
    lines.append("vvss     vss     0 0")
    return lines


def wake_guide(cycles, edges):
    """Breakpoints every WAKE_RAMP_GUIDE_NS through the ramp and every
    WAKE_GUIDE_NS through the accesses, none through the quiet part of the
    standby, on a node that nothing else touches."""
    standby = wake_standby_index(cycles)
    spans = [(0.0, WAKE_RAMP_NS, WAKE_RAMP_GUIDE_NS),
             (edges[0] - PERIOD_NS, edges[standby] + WAKE_ENTRY_GUIDE_NS, WAKE_GUIDE_NS),
             (edges[standby + 1] - CE_SETUP_NS - PERIOD_NS / 2, end_of_wake(edges), WAKE_GUIDE_NS)]
    points = []
    for start, stop, spacing in spans:
        count = int(round((stop - start) / spacing))
        points += [(start + step * spacing, "0") for step in range(count + 1)]
    lines = section(f"Step guide: breakpoints every {WAKE_RAMP_GUIDE_NS:g} ns through the ramp "
                    f"and every {WAKE_GUIDE_NS:g} ns through the accesses")
    lines.append(f"vguide guide 0 {pwl(points)}")
    lines.append("rguide guide 0 1k")
    return lines


def end_of_wake(edges):
    return edges[-1] + 1.0


def wake_drive(cycles, edges):
    lines = wake_supplies()
    lines += section("Pin sources, edges of 0.1 ns")
    lines.append(wake_clock_source(cycles, edges))
    reset = WAKE_RAMP_NS + WAKE_RESET_HOLD_NS
    lines.append(f"vrst_n_s rst_n_s 0 {pwl([(0.0, '0'), (reset, '0'), (reset + EDGE_NS, '{vdd}')])}")
    for pin in pins():
        lines.append(wake_pin_source(pin, levels(cycles, pin), edges))
    lines += section("Processor-side buffers")
    for pin in ["clk", "rst_n"] + pins():
        lines.append(f"xb{pin:<8} {pin:<8} {pin + '_s':<10} vbench vss sg13g2_buf_2")
    lines += section("Output loads: one kit buffer input and 10 fF each")
    for bit in range(BITS):
        lines.append(f"xld{bit:<4} ldq{bit} dout{bit} vbench vss sg13g2_buf_1")
        lines.append(f"cwdout{bit:<3} dout{bit} vss {DOUT_LOAD_FF}f")
    return lines + wake_guide(cycles, edges)


def wake_checks(cycles, edges):
    """Each read of the critical row or column before the next edge, and dout
    in the middle and at the end of the standby against the last word read."""
    checks, word, bits = [], 0, range(BITS)
    for index, cycle in enumerate(cycles):
        if cycle.kind == "read":
            word = cycle.data
            bits = range(BITS) if cycle.address == CRITICAL_ROW else [CRITICAL_BIT]
            for bit in bits:
                checks.append((f"d{index}b{bit}", edges[index + 1] - SAMPLE_BEFORE_NS, bit, (word >> bit) & 1))
        elif cycle.kind == "idle":
            middle = (edges[index] + edges[index + 1]) / 2
            for prefix, at in (("s", middle), ("w", edges[index + 1] - SAMPLE_BEFORE_NS)):
                for bit in bits:
                    checks.append((f"{prefix}{index}b{bit}", at, bit, (word >> bit) & 1))
    return checks


def wake_group(index, standby):
    """Which part of the run a check of cycle `index` belongs to."""
    if index == standby:
        return "standby_errors"
    if index > standby:
        return "wake_errors"
    return "powerup_errors" if index < standby - 2 else "setup_errors"


def wake_cell_checks(cycles, edges):
    """Every cell of word 15 and bit 15 of word 0 as the standby starts,
    against what the writes before it stored."""
    standby = wake_standby_index(cycles)
    stored = {}
    for cycle in cycles[:standby]:
        if cycle.kind == "write":
            stored[cycle.address] = cycle.data
    at = edges[standby] - SAMPLE_BEFORE_NS
    checks = []
    for bit in range(BITS):
        node = "xdut.xcore.xr15_q" if bit == CRITICAL_BIT else f"xdut.xarr.xr15c{bit}.q"
        checks.append((f"c15b{bit}", at, node, (stored[CRITICAL_ROW] >> bit) & 1))
    checks.append(("c0b15", at, "xdut.xcore.xr0_q", (stored[0] >> CRITICAL_BIT) & 1))
    return checks


def wake_measures(cycles, edges):
    checks = wake_checks(cycles, edges)
    standby = wake_standby_index(cycles)
    lines = section(f"Checks: {len(checks)} bits of the critical row and column, reads and standby")
    groups = {"powerup_errors": [], "setup_errors": [], "standby_errors": [], "wake_errors": []}
    for name, at, bit, expected in checks:
        lines.append(f".meas tran {name} find v(dout{bit}) at={at:.3f}n")
        wrong = f"({name} < vdd/2 ? 1 : 0)" if expected else f"({name} > vdd/2 ? 1 : 0)"
        groups[wake_group(int(name[1:].split("b")[0]), standby)].append(wrong)
    cells = wake_cell_checks(cycles, edges)
    lines += section(f"Checks: {len(cells)} cells as the standby starts")
    for name, at, node, expected in cells:
        lines.append(f".meas tran {name} find v({node}) at={at:.3f}n")
        groups["setup_errors"].append(f"({name} < vdd/2 ? 1 : 0)" if expected else f"({name} > vdd/2 ? 1 : 0)")
    lines += section("Errors")
    for group, terms in groups.items():
        lines.append(f".meas tran {group} param='{' + '.join(terms)}'")
    lines.append(f".meas tran errors param='{' + '.join(groups)}'")
    lines.append(f".meas tran checked param='{len(checks) + len(cells)}'")
    lines += section("Probes: first edge after power-up, before the standby, 1 us before its end, "
                     "at its end, 5 ns after ce rises")
    times = {"powerup": edges[0] - EDGE_NS,
             "before": edges[standby] - SAMPLE_BEFORE_NS,
             "late": edges[standby + 1] - CE_SETUP_NS - WAKE_LATE_NS,
             "end": edges[standby + 1] - CE_SETUP_NS - EDGE_NS,
             "wake": edges[standby + 1] - EDGE_NS}
    for label, node in WAKE_PROBES:
        for when, at in times.items():
            lines.append(f".meas tran {label}_{when} find v({node}) at={at:.3f}n")
    return lines


def wake_stimulus():
    cycles, lengths = wake_program()
    edges = wake_edges(lengths)
    header = [
        "* " + "=" * 78,
        "* wake.inc",
        "* Power-up, then a long standby, each with its first accesses",
        "* " + "=" * 78,
        "* Written by scripts/gen_stimulus.py; edit the script, not this file.",
        f"* Supplies ramp over {WAKE_RAMP_NS:g} ns, rst_n rises {WAKE_RESET_HOLD_NS:g} ns later, first edge at "
        f"{edges[0]:g} ns, standby of {WAKE_STANDBY_NS:g} ns, run ends at {end_of_wake(edges):g} ns.",
        "* " + " ".join(f"{edge:g}:{cycle.kind[0].upper()}{cycle.address if cycle.kind != 'idle' else ''}"
                        for edge, cycle in zip(edges, cycles)),
    ]
    return "\n".join(header + wake_drive(cycles, edges) + wake_measures(cycles, edges)) + "\n"


def stimulus(name, title, cycles, measures, early=None):
    header = [
        "* " + "=" * 78,
        f"* {name}.inc",
        f"* {title}",
        "* " + "=" * 78,
        "* Written by scripts/gen_stimulus.py; edit the script, not this file.",
        f"* Cycles of {PERIOD_NS:g} ns, first rising edge at {FIRST_EDGE_NS:g} ns, run ends at {end_ns(cycles):g} ns.",
        "* " + " ".join(f"{index}:{cycle.kind[0].upper()}{cycle.address if cycle.kind != 'idle' else ''}"
                        for index, cycle in enumerate(cycles)),
    ]
    return "\n".join(header + drive(cycles, early) + measures) + "\n"


def decoder_drive():
    """Controller outputs for 16 reads, idle, 16 writes, idle, at 5 ns a cycle."""
    period, settle, read_width = 5.0, 0.35, 1.5
    level = {0: "0", 1: "{vdd}"}
    addresses = list(range(16)) + [15] + list(range(16)) + [15]
    kinds = ["read"] * 16 + ["idle"] + ["write"] * 16 + ["idle"]

    def source(name, spans):
        points, now = [(0.0, "0")], 0
        for start, value in spans:
            if value != now:
                points += [(start, level[now]), (start + EDGE_NS, level[value])]
                now = value
        return f"v{name}_s {name}_s 0 {pwl(points)}"

    lines = section("Controller outputs, 5 ns cycles from 2.5 ns")
    for bit in range(ADDRESS_BITS):
        spans = [(2.5 + index * period + settle, (address >> bit) & 1) for index, address in enumerate(addresses)]
        lines.append(source(f"addr_q{bit}", spans))
    read, write = [], []
    for index, kind in enumerate(kinds):
        edge = 2.5 + index * period
        if kind == "read":
            read += [(edge + settle, 1), (edge + settle + read_width, 0)]
        if kind == "write":
            write += [(edge + settle, 1), (edge + period / 2 + settle, 0)]
    lines.append(source("rd_en", read))
    lines.append(source("wr_en", write))
    lines.append(source("ce", [(0.5, 1)]))
    lines += section("Controller output buffers")
    for name in [f"addr_q{bit}" for bit in range(ADDRESS_BITS)] + ["rd_en", "wr_en"]:
        lines.append(f"xb{name:<8} {name:<8} {name + '_s':<10} vbench vss sg13g2_buf_2")
    lines.append(f"xb{'ce':<8} {'ce':<8} {'ce_s':<10} vbench vss sg13g2_buf_2")
    lines.append(f"xb{'ce_q':<8} {'ce_q':<8} {'ce_s':<10} vbench vss sg13g2_buf_2")
    lines += initial_state(False, "0", array="xarr", core=None)
    header = [
        "* " + "=" * 78,
        "* decoder.inc",
        "* Controller outputs for every address in read and write",
        "* " + "=" * 78,
        "* Written by scripts/gen_stimulus.py; edit the script, not this file.",
    ]
    return "\n".join(header + lines) + "\n"


def files():
    macro, access, energy = macro_program(), access_program(), energy_program()
    march, march_plain = march_program(), march_program(standby=False)
    early_ce, early_rises = early_ce_program()
    return {
        "macro.inc": stimulus("macro", "Checkerboard and inverse over 16 words", macro,
                              error_measures(macro) + initial_zero(False)),
        "march.inc": stimulus("march", "March C- over 16 words with standby between elements", march,
                              error_measures(march) + initial_zero(False)),
        "march_plain.inc": stimulus("march_plain", "March C- over 16 words with no standby between elements",
                                    march_plain, error_measures(march_plain)),
        "access.inc": stimulus("access", "Six cycles with every dout bit toggling", access,
                               access_measures(access, 3) + initial_zero(False)),
        "energy.inc": stimulus("energy", "One write, then reads with and without every bit changing", energy,
                               energy_measures(energy) + error_measures(energy) + initial_zero(False)),
        "decoder.inc": decoder_drive(),
        "leakage.inc": stimulus("leakage", "Every cell in the state, then standby", leakage_program(),
                                initial_state(True, "state", settled=True)),
        "wake.inc": wake_stimulus(),
        "early_ce.inc": stimulus("early_ce", "Standby cycles whose ce rises soon after their edge", early_ce,
                                 error_measures(early_ce), early_rises),
    }


def main():
    write_or_check(__doc__, "benches/stimulus", files())


if __name__ == "__main__":
    main()

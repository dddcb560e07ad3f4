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


def pin_source(pin, values):
    """Inputs change INPUT_DELAY_NS after an edge, as a processor's flop would drive them.

    ce rises only CE_SETUP_NS before the edge of the access that ends a
    standby, so that every wake runs on the stated setup time."""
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
            if pin == "ce" and value == 1:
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


def drive(cycles):
    lines = section("Pin sources, edges of 0.1 ns")
    lines.append(clock_source(cycles))
    lines.append(reset_source())
    for pin in pins():
        lines.append(pin_source(pin, levels(cycles, pin)))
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


def march_program():
    """March C- over the 16 words with all-0 and all-1 words, and a standby
    cycle between its elements: up w0; up r0 w1; up r1 w0; down r0 w1;
    down r1 w0; up r0. 166 cycles, longer than the macro bench's 67."""
    up, down = list(range(16)), list(range(15, -1, -1))
    cycles = [Cycle("idle")] + [Cycle("write", word, 0) for word in up]
    for order, old, new in ((up, 0, 0xFFFF), (up, 0xFFFF, 0), (down, 0, 0xFFFF), (down, 0xFFFF, 0)):
        cycles.append(Cycle("idle"))
        for word in order:
            cycles += [Cycle("read", word, old), Cycle("write", word, new)]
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


def stimulus(name, title, cycles, measures):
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
    return "\n".join(header + drive(cycles) + measures) + "\n"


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
    march = march_program()
    return {
        "macro.inc": stimulus("macro", "Checkerboard and inverse over 16 words", macro,
                              error_measures(macro) + initial_zero(False)),
        "march.inc": stimulus("march", "March C- over 16 words with standby between elements", march,
                              error_measures(march) + initial_zero(False)),
        "access.inc": stimulus("access", "Six cycles with every dout bit toggling", access,
                               access_measures(access, 3) + initial_zero(False)),
        "energy.inc": stimulus("energy", "One write, then reads with and without every bit changing", energy,
                               energy_measures(energy) + error_measures(energy) + initial_zero(False)),
        "decoder.inc": decoder_drive(),
        "leakage.inc": stimulus("leakage", "Every cell in the state, then standby", leakage_program(),
                                initial_state(True, "state", settled=True)),
    }


def main():
    write_or_check(__doc__, "benches/stimulus", files())


if __name__ == "__main__":
    main()

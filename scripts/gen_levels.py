# ==============================================================================
# gen_levels.py
# Writes the kearam level netlists above the leaf cells
# ==============================================================================
"""Tiles the leaf cells of ip/ into the levels of ip/levels/.

Run `python3 scripts/gen_levels.py` to rewrite them, or with --check to fail
when a committed level differs from what this script writes.
"""

from generated import write_or_check

ROWS = 16
BITS = 16
CRITICAL_ROW = ROWS - 1
CRITICAL_BIT = BITS - 1
CORE_BIT = BITS - 1        # drawn in kearam_core with the replica column
OUTER_BITS = range(CORE_BIT)

# Wire estimates at 0.2 fF/um on a 6.0 um by 3.0 um cell
FF_PER_UM = 0.2
CELL_WIDTH_UM = 6.0
CELL_HEIGHT_UM = 3.0
ROW_WIRE_FF = FF_PER_UM * CELL_WIDTH_UM * BITS
COLUMN_WIRE_FF = FF_PER_UM * CELL_HEIGHT_UM * ROWS

# Replica column roles, counted from the periphery end
TIMING_CELLS = 4
REFERENCE_CELLS = 8
REF_PRECHARGES = 16
REF_PAD_UM = 11.0

# Standby: 8 um header units a headed rail. The rails carry no decoupling
# beyond their own load (doc/notes/standby_wake.rst).
HEADERS = {"vddp": 6, "vddwl": 2, "vddch": 3}

HEADER = """\
* ==============================================================================
* {name}.sp
* {title}
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at {ff} fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.
"""


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))


def wire(name, node, femtofarads):
    return f"{name:<14} {node:<10} vss  {femtofarads:.1f}f"


def wrap(first, words, width=100):
    """A card split into continuation lines of at most `width` characters."""
    lines, line = [], first
    for word in words.split():
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def level(name, title, ports, body):
    lines = [HEADER.format(name=name, title=title, ff=FF_PER_UM), *wrap(f".subckt {name}", ports)]
    lines += body
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def section(title):
    rule = "* " + "-" * 78
    return ["", rule, f"* {title}", rule]


# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

def array(name, title, real, bits=range(BITS)):
    ports = " ".join([bus("rwl", ROWS), bus("wwl", ROWS), " ".join(f"rbl{bit}" for bit in bits),
                      " ".join(f"wbl{bit}" for bit in bits), "vdd vss"])
    body = []
    for row in range(ROWS):
        body += section(f"Row {row}")
        for bit in bits:
            cell = "kearam_bitcell" if real(row, bit) else "kearam_hold_load"
            body.append(f"xr{row}c{bit:<3} rbl{bit} wbl{bit} rwl{row} wwl{row} vdd vss {cell}")
    body += section("Wire estimates")
    for row in range(ROWS):
        body.append(wire(f"cwrwl{row}", f"rwl{row}", ROW_WIRE_FF))
        body.append(wire(f"cwwwl{row}", f"wwl{row}", ROW_WIRE_FF))
    for bit in bits:
        body.append(wire(f"cwrbl{bit}", f"rbl{bit}", COLUMN_WIRE_FF))
        body.append(wire(f"cwwbl{bit}", f"wbl{bit}", COLUMN_WIRE_FF))
    return level(name, title, ports, body)


def readpath_array():
    """Row 14 of columns 0 to 14 as hold loads and row 15 as read stubs
    holding the checkerboard, rows 0 to 13 as one idle bank a column.
    Column 15 is the drawn core's."""
    ports = " ".join(["rwl14 rwl15", bus("rbl", CORE_BIT), bus("wbl", CORE_BIT), "vdd vss"])
    body = section("Idle rows 0 to 13")
    for bit in OUTER_BITS:
        body.append(f"xbank{bit:<3} rbl{bit} wbl{bit} vdd vss kearam_hold_bank")
    for row in (14, 15):
        body += section(f"Row {row}")
        if row == CRITICAL_ROW:
            body.append("* the checkerboard, 1 in even columns")
        for bit in OUTER_BITS:
            if row == CRITICAL_ROW:
                q = "vdd" if bit % 2 == 0 else "vss"
                body.append(f"xr{row}c{bit:<3} rbl{bit} wbl{bit} rwl{row} vss {q} vss kearam_read_stub")
            else:
                body.append(f"xr{row}c{bit:<3} rbl{bit} wbl{bit} rwl{row} vss vdd vss kearam_hold_load")
    body += section("Wire estimates")
    for row in (14, 15):
        body.append(wire(f"cwrwl{row}", f"rwl{row}", ROW_WIRE_FF))
    for bit in OUTER_BITS:
        body.append(wire(f"cwrbl{bit}", f"rbl{bit}", COLUMN_WIRE_FF))
        body.append(wire(f"cwwbl{bit}", f"wbl{bit}", COLUMN_WIRE_FF))
    return level("kearam_array_readpath", "Read-path array beside the core, idle rows lumped", ports, body)


# ------------------------------------------------------------------------------
# Row decoder
# ------------------------------------------------------------------------------

def row_decoder():
    ports = " ".join([bus("addr_q", 4), "rd_en wr_en", bus("rwl", ROWS), bus("wwl", ROWS), "rd_en_d wr_en_d vddwl vwr vdd vss"])
    body = section("Predecoders")
    body.append("xplow   addr_q0 addr_q1 pl0 pl1 pl2 pl3 vdd vss kearam_predecoder")
    body.append("xphigh  addr_q2 addr_q3 ph0 ph1 ph2 ph3 vdd vss kearam_predecoder")
    body += section("Enables")
    body.append("xrden   rd_en rd_en_d vdd vss kearam_enable_delay")
    body.append("xwren   wr_en wr_en_d vdd vss kearam_enable_delay")
    for row in range(ROWS):
        low, high = row % 4, row // 4
        body += section(f"Row {row}")
        body.append(f"xrn{row:<4} pl{low} ph{high} rd_en_d rsel{row} vdd vss kearam_row_nand3")
        body.append(f"xri{row:<4} rsel{row} rwl{row} vddwl vss kearam_wl_inverter")
        body.append(f"xwn{row:<4} pl{low} ph{high} wr_en_d wsel{row} vwr vss kearam_row_nand3")
        body.append(f"xwi{row:<4} wsel{row} wwl{row} vwr vss kearam_wl_inverter")
    body += section("Wire estimates")
    line = FF_PER_UM * CELL_HEIGHT_UM * ROWS
    for index in range(4):
        body.append(wire(f"cwpl{index}", f"pl{index}", line))
        body.append(wire(f"cwph{index}", f"ph{index}", line))
    body.append(wire("cwrden", "rd_en_d", line))
    body.append(wire("cwwren", "wr_en_d", line))
    return level("kearam_row_decoder", "Row decoder and wordline drivers", ports, body)


# ------------------------------------------------------------------------------
# Column periphery and replica column
# ------------------------------------------------------------------------------

def column_periphery(kind="headed"):
    """A column's precharge, amplifier and write driver, with its output latch.

    "headed" is the macro's column, with its amplifier and write logic on
    vddp and the latch isolated by iso. "single" keeps the older ports on one
    supply with the latch never isolated, for the column benches. "sense" has
    no latch and no write driver and is the read-path bench's reference load,
    since that bench takes its margin on the critical column alone and writes
    nothing."""
    if kind == "headed":
        ports, supply, iso = "din wde pre_n sae rst_n iso rbl wbl ref dout vddp vdd vss", "vddp", "iso"
    elif kind == "single":
        ports, supply, iso = "din wde pre_n sae rst_n rbl wbl ref dout vdd vss", "vdd", "vss"
    else:
        ports, supply, iso = "pre_n sae rbl ref vdd vss", "vdd", None
    body = section("Read")
    body.append("xpre   rbl pre_n vdd kearam_precharge")
    body.append(f"xsa    sae rbl ref out1_n out0_n {supply} vss kearam_sense_amp")
    if iso:
        body.append(f"xlat   out1_n out0_n rst_n {iso} dout vdd vss kearam_out_latch")
    if kind != "sense":
        body += section("Write")
        body.append(f"xwd    din wde wbl {supply} vdd vss kearam_write_driver")
    names = {
        "headed": ("kearam_column_headed", "Column periphery on the headed rail, latch always on"),
        "single": ("kearam_column_periphery", "Precharge, write driver, sense amplifier and output latch"),
        "sense": ("kearam_column_sense", "Precharge and sense amplifier"),
    }
    return level(*names[kind], ports, body)


def replica_wordlines(supply):
    """The dummy row's driver, ended by sense enable, and the tracking
    wordline, driven as the data rows are and with no cells, which holds
    the precharge off until the data wordlines have fallen."""
    body = section("Dummy row driver, ended by sense enable")
    body.append(f"xdn    {supply} sae_n rd_en_d rsel {supply} vss kearam_row_nand3")
    body.append("xdi    rsel rwlr vddwl vss kearam_wl_inverter")
    body += section("Tracking wordline for the precharge")
    body.append(f"xdt    {supply} {supply} rd_en_d tsel {supply} vss kearam_row_nand3")
    body.append("xti    tsel rwlt vddwl vss kearam_wl_inverter")
    return body


def replica_column(headed=True):
    """The replica column. Headed, its row driver, cells and timing run from
    vddp and only the precharge devices stay on vdd."""
    supply = "vddp" if headed else "vdd"
    ports = f"rd_en_d pre_n ref rdone sae rwlr rwlt vddwl {'vddp ' if headed else ''}vdd vss"
    body = replica_wordlines(supply)
    body += section("Replica cells")
    for index in range(ROWS):
        if index < TIMING_CELLS:
            role, line = "timing", f"rblt ref rwlr"
        elif index < TIMING_CELLS + REFERENCE_CELLS:
            role, line = "reference", f"ref ref rwlr"
        else:
            role, line = "load", f"rblt ref vss"
        body.append(f"xrc{index:<4} {line:<14} {supply} vss kearam_cell_replica   $ {role}")
    body += section("Precharge")
    body.append("xpt    rblt pre_n vdd kearam_precharge")
    for index in range(REF_PRECHARGES):
        body.append(f"xpr{index}   ref pre_n vdd kearam_precharge")
    body += section("Reference padding")
    body.append(f"xcpad  ref vss cap_cmim w={REF_PAD_UM:.2f}u l={REF_PAD_UM:.2f}u")
    body += section("Timing")
    body.append(f"xrt    rblt rdone sae sae_n {supply} vss kearam_replica_timing")
    body += section("Wire estimates")
    body.append(wire("cwrblt", "rblt", COLUMN_WIRE_FF))
    body.append(wire("cwref", "ref", COLUMN_WIRE_FF))
    body.append(wire("cwrwlr", "rwlr", ROW_WIRE_FF))
    if headed:
        return level("kearam_replica_headed", "Replica column on the headed rail", ports, body)
    return level("kearam_replica_column", "Replica column, reference track and sense timing", ports, body)


def replica_drive():
    """What the replica column needs beyond the drawn core: its dummy row
    driver, ended by sense enable so that the reference cells stop drawing
    once the amplifiers have fired; a tracking wordline with the data rows'
    driver and no cells, which holds the precharge off until the data
    wordlines have fallen; and the timing inverter on rblt. The rail is a
    port, vddp in the macro and vdd in the column benches; it is not named
    vdd, which the decks' parameter pass would take."""
    ports = "rd_en_d rblt rdone sae rwlr rwlt vddwl vsup vss"
    body = replica_wordlines("vsup")
    body += section("Timing")
    body.append("xrt    rblt rdone sae sae_n vsup vss kearam_replica_timing")
    return level("kearam_replica_drive", "Replica row driver and sense timing beside the core", ports, body)


def core_column(indent="xcore "):
    """The drawn core: column 15, its periphery and the replica column."""
    return wrap(indent.strip(), f"{bus('rwl', ROWS)} {bus('wwl', ROWS)} din_q{CORE_BIT} wde pre_n sae "
                                f"out1_n{CORE_BIT} out0_n{CORE_BIT} rbl{CORE_BIT} wbl{CORE_BIT} rwlr rblt ref "
                                f"vdda vdd vddp vss kearam_core")


# ------------------------------------------------------------------------------
# Core and macro
# ------------------------------------------------------------------------------

def core():
    """Everything but the array. It is written into each macro level rather than
    kept as a subcircuit of its own: with its 107 ports, ngspice's parameter
    pass replaced the port vdd by the deck's parameter vdd and left it open."""
    body = section("Standby control and headers")
    body.append("xsby   clk ce rst_n header_off iso iso_n vdd vss kearam_standby_control")
    for rail, count in HEADERS.items():
        supply = "vddc" if rail == "vddch" else "vdd"
        for index in range(count):
            body.append(f"{'xh' + rail[3:] + str(index):<7} {rail:<6} header_off {supply} kearam_header")
    body += section("Controller")
    body += wrap("xctrl", f"clk rst_n iso_n ce we {bus('addr', 4)} {bus('din', BITS)} rdone "
                          f"{bus('addr_q', 4)} {bus('din_q', BITS)} rd_en wr_en vddch vss kearam_ctrl")
    body += section("Write rail")
    body.append("xrail  wr_en_d iso vwr vddwl vddp vss kearam_write_rail")
    body += section("Row decoder")
    body += wrap("xdec", f"{bus('addr_q', 4)} rd_en wr_en {bus('rwl', ROWS)} "
                         f"{bus('wwl', ROWS)} rd_en_d wr_en_d vddwl vwr vddp vss kearam_row_decoder")
    body += section("Replica drive and bitline control")
    body.append("xrepd  rd_en_d rblt rdone sae rwlr rwlt vddwl vddp vss kearam_replica_drive")
    body.append("xblc   rd_en rwlt wr_en wr_en_d pre_n wde vddp vss kearam_bitline_control")
    body += section("Standby clamps")
    for row in range(ROWS):
        body.append(f"xcr{row:<4} rwl{row:<6} iso vss kearam_clamp")
        body.append(f"xcw{row:<4} wwl{row:<6} iso vss kearam_clamp")
    for node in ("rwlr", "pre_n", "wde"):
        body.append(f"xc{node.replace('_', ''):<5} {node:<9} iso vss kearam_clamp")
    body += section("Columns 0 to 14")
    for bit in OUTER_BITS:
        body.append(f"xcol{bit:<3} din_q{bit} wde pre_n sae rst_n iso rbl{bit} wbl{bit} ref dout{bit} "
                    f"vddp vdd vss kearam_column_headed")
    body += section(f"Drawn core: column {CORE_BIT}, its periphery and the replica column")
    body += core_column()
    body.append(f"xlat{CORE_BIT:<3} out1_n{CORE_BIT} out0_n{CORE_BIT} rst_n iso dout{CORE_BIT} vdd vss kearam_out_latch")
    body += section("Wire estimates")
    across = FF_PER_UM * CELL_WIDTH_UM * (BITS + 1)
    for node in ("sae", "pre_n", "wde", "ref"):
        body.append(wire(f"cw{node.replace('_', '')}", node, across))
    body.append(wire("cwiso", "iso", across + FF_PER_UM * CELL_HEIGHT_UM * ROWS))
    for bit in range(BITS):
        body.append(wire(f"cwdin{bit}", f"din_q{bit}", across / 2))
    return body


def macro(name, title, array_name):
    pins = " ".join(["clk rst_n ce we", bus("addr", 4), bus("din", BITS), bus("dout", BITS)])
    inner = " ".join([bus("rwl", ROWS), bus("wwl", ROWS), bus("rbl", CORE_BIT), bus("wbl", CORE_BIT)])
    body = core() + section("Array") + wrap("xarr", f"{inner} vdda vss {array_name}")
    return level(name, title, f"{pins} vdda vddc vdd vss", body)


def column():
    ports = " ".join([bus("rwl", ROWS), bus("wwl", ROWS), "rbl wbl vdd vss"])
    body = section("Cells")
    for row in range(ROWS):
        body.append(f"xr{row:<4} rbl wbl rwl{row} wwl{row} vdd vss kearam_bitcell")
    body += section("Wire estimates")
    body.append(wire("cwrbl", "rbl", COLUMN_WIRE_FF))
    body.append(wire("cwwbl", "wbl", COLUMN_WIRE_FF))
    return level("kearam_column", "One data column of 16 storage cells", ports, body)


def levels():
    def critical(row, bit):
        return row == CRITICAL_ROW or bit == CRITICAL_BIT

    return {
        "kearam_array_critical": array("kearam_array_critical", "Array with the critical row and column as cells", critical),
        "kearam_array_readpath": readpath_array(),
        "kearam_column": column(),
        "kearam_row_decoder": row_decoder(),
        "kearam_column_headed": column_periphery("headed"),
        "kearam_column_periphery": column_periphery("single"),
        "kearam_column_sense": column_periphery("sense"),
        "kearam_replica_headed": replica_column(headed=True),
        "kearam_replica_column": replica_column(headed=False),
        "kearam_array_outer": array("kearam_array_outer", "Columns 0 to 14 of the array, beside the core",
                                    lambda row, bit: True, OUTER_BITS),
        "kearam_array_critical_outer": array("kearam_array_critical_outer", "Columns 0 to 14 with the critical row as cells",
                                             critical, OUTER_BITS),
        "kearam_replica_drive": replica_drive(),
        "kearam": macro("kearam", "The kearam macro", "kearam_array_outer"),
        "kearam_critical": macro("kearam_critical", "The macro with hold loads off the critical row", "kearam_array_critical_outer"),
    }


def main():
    write_or_check(__doc__, "ip/levels", {f"{name}.sp": text for name, text in levels().items()})


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# datasheet.py
# Writes the datasheet's tables and plots from a run
# ==============================================================================

import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet_plots as plots                                    # noqa: E402
from datasheet_run import (RunError, Run, log_figure, read_config,    # noqa: E402
                           read_leakage_log, read_pending, read_record, read_strike_log,
                           read_text, read_wave, record_figure, strike_cases, strike_timing)

ROOT  = Path(__file__).resolve().parent.parent
WIDTH = 78

BEGIN = re.compile(r"^\.\. datasheet: begin (\w+)\s*$")
END   = re.compile(r"^\.\. datasheet: end (\w+)\s*$")

PLOTS = {
    "access":  "datasheet_access.png",
    "margin":  "datasheet_margin.png",
    "samples": "datasheet_margin_samples.png",
    "strike":  "datasheet_strike.png",
}
CORE_PICTURE = "kearam_core.png"

# Block bench figures that the model bench prints at each corner and the model takes
MODEL_PARAMETERS = (
    ("t_address_ns",  "ns", "clock edge to predecoder outputs"),
    ("t_decode_ns",   "ns", "clock edge to wordline enable at the NAND3s"),
    ("t_wordline_ns", "ns", "enable to replica wordline"),
    ("t_bitline_ns",  "ns", "replica wordline to replica inverter trip"),
    ("t_replica_ns",  "ns", "replica inverter to sense enable"),
    ("t_sense0_ns",   "ns", "sense enable to dout falling"),
    ("t_sense1_ns",   "ns", "sense enable to dout rising"),
    ("t_write_ns",    "ns", "write enable to cell settled"),
    ("leak0_na",      "nA", "one cell holding 0 in standby"),
    ("leak1_na",      "nA", "one cell holding 1 in standby"),
)
FORMATS = {"ns": "{:.2f}", "mV": "{:.1f}", "pJ": "{:.2f}", "nA": "{:.1f}", "uA": "{:.2f}", "V": "{:.2f}", "%": "{:.1f}"}


def quantity(text, unit):
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}".strip()


def show(value, unit):
    if unit == "ns" and abs(value) < 0.1:
        return f"{value:.3f}"
    return FORMATS.get(unit, "{:.4g}").format(value)


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

def simple_table(header, rows):
    """A simple table with columns aligned; the first column may not be empty."""
    table = [header] + rows
    for row in table:
        if len(row) != len(header):
            raise ValueError(f"table row {row} has {len(row)} cells, header {len(header)}")
        if not str(row[0]).strip():
            raise ValueError("a simple table's first column may not be empty")
    widths = [max(len(str(row[column])) for row in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def wrap(text, indent=""):
    """Fills text to the page width. Spaces inside literals stay on one line."""
    literals = re.sub(r"``[^`]*``", lambda match: match[0].replace(" ", "\0"), text)
    filled = textwrap.fill(literals, WIDTH, initial_indent=indent, subsequent_indent=indent,
                           break_on_hyphens=False, break_long_words=False)
    return filled.replace("\0", " ")


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append(lead + wrap(str(cell), " " * len(lead)).lstrip())
    return "\n".join(lines)


def figure(name, caption):
    return f".. figure:: {name}\n   :width: 75%\n\n" + wrap(caption, "   ")


def paragraph(*sentences):
    return wrap(" ".join(sentences))


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

@dataclass
class Sources:
    label:   str
    macro:   Run
    core:    Run
    pending: list
    records: Path

    def pending_row(self, run, name):
        for item in self.pending:
            if item.covers(run.config.name, "spec", name):
                return item
        return None

    def has_row(self, run, name):
        """Whether a row was measured. A row with no value must be pending."""
        if run.measured(name):
            return True
        if self.pending_row(run, name):
            return False
        raise RunError(f"{run.folder}/spec/values.csv: no value of row {name}, which is not pending")


# ------------------------------------------------------------------------------
# Section 5: electrical characteristics
# ------------------------------------------------------------------------------

def row_line(run, name, title, corners, text=None, unit=None):
    """One line of the characteristics table from a row's worst value at each corner."""
    row = run.config.row(name)
    netlist = run.netlist(run.worst(name), row.bench)
    cells = {}
    for corner in run.row_corners(name):
        value = run.worst(name, corner)
        cells[corner] = text(value) if text else show(value.value, row.unit)
    return [title, unit or row.unit, row.limit_text()] + [cells.get(corner, "not run") for corner in corners] + [netlist]


def strike_count(run, value):
    log = run.bench_folder("strike", value.where) / "run.log"
    return f"{int(value.value)} of {int(log_figure(log, 'strikes'))}"


def macro_count(run, value):
    log = run.bench_folder("macro", value.where) / "run.log"
    return f"{int(value.value)} of {int(log_figure(log, 'checked'))}"


def core_count(run, value):
    """The core bench measures dout once a read, as dout0, dout1 and so on."""
    log = run.bench_folder("core", value.where) / "run.log"
    reads = {int(match[1]) for match in re.finditer(r"(?m)^dout(\d+)\s*=\s*\S+", read_text(log, "core log"))}
    if not reads or reads != set(range(len(reads))):
        raise RunError(f"{log}: no reads dout0 to doutN measured without a gap")
    return f"{int(value.value)} of {len(reads)}"


def model_figures(run, corner):
    log = run.bench_folder("model", corner) / "command.log"
    names = ["access_ns", "tran_access_ns", "accesses", "errors"] + [name for name, _, _ in MODEL_PARAMETERS]
    return {name: log_figure(log, name) for name in names}


def electrical(sources):
    macro = sources.macro
    config = macro.config
    corners = config.corner_names
    lines = [
        row_line(macro, "read_access", "Read access", corners),
        row_line(macro, "read_margin", "Read margin, read 0", corners),
        row_line(macro, "read_margin_one", "Read margin, read 1", corners),
        row_line(macro, "read_energy", "Read energy, analog macro", corners),
    ]

    energy = macro.worst("read_energy")
    control = log_figure(macro.bench_folder("energy", energy.where) / "run.log", "ctrl_pj")
    lines.append(["Read energy, controller", "pJ", "none"]
                 + [show(control, "pJ") if corner == energy.corner else "not run" for corner in corners]
                 + [lines[-1][-1]])

    leakage = macro.worst("standby_leakage")
    states = read_leakage_log(macro.bench_folder("leakage", leakage.where) / "run.log")
    printed = sorted(value.value for value in macro.row_values("standby_leakage", leakage.corner))
    logged = sorted(figures["per_bit_na"] for figures in states.values())
    if len(logged) != len(printed) or not all(map(math.isclose, logged, printed)):
        raise RunError(f"{macro.folder}: the leakage log and values.csv give different per-bit figures")
    row = config.row("standby_leakage")
    for state in sorted(states):
        lines.append([f"Standby leakage a bit, every cell at {state}", row.unit, row.limit_text()]
                     + [show(states[state]["per_bit_na"], "nA") if corner == leakage.corner else "not run" for corner in corners]
                     + [macro.netlist(leakage, "leakage")])

    lines += [
        row_line(macro, "strike", f"Wrong reads after {charge_text(config.row('strike'))}", corners,
                 lambda value: strike_count(macro, value), "reads"),
        row_line(macro, "strike_stretch", f"Wrong reads after {charge_text(config.row('strike_stretch'))}", corners,
                 lambda value: strike_count(macro, value), "reads"),
        row_line(macro, "strike_recovery", f"Recovery of q after {charge_text(config.row('strike_recovery'))}", corners),
        row_line(macro, "checkerboard", "Checkerboard errors", corners, lambda value: macro_count(macro, value), "bits"),
        row_line(sources.core, "core_function", "Drawn core alone, errors", corners,
                 lambda value: core_count(sources.core, value), "reads"),
    ]

    model = {}
    if sources.has_row(macro, "model_access"):
        model = {corner: model_figures(macro, corner) for corner in macro.row_corners("model_access")}
        kind = macro.netlist(macro.worst("model_access"), "model")
        lines.insert(1, ["Read access, model bench run", "ns", "none"]
                     + [show(model[corner]["tran_access_ns"], "ns") if corner in model else "not run" for corner in corners]
                     + [kind])
        lines.append(["Write time", "ns", "none"]
                     + [show(model[corner]["t_write_ns"], "ns") if corner in model else "not run" for corner in corners]
                     + [kind])

    samples = macro.worst("read_margin").samples
    text = [
        paragraph(
            f"The characteristics below are from the {sources.label}.",
            f"The read margins are the mean less three sigma of {samples} mismatch samples at each corner,",
            "and every other figure is from one run without mismatch.",
            "A corner at which a row is not simulated reads 'not run'.",
            "The last column gives the netlist.",
        ),
        simple_table(["Characteristic", "Unit", "Limit"] + corners + ["Netlist"], lines),
    ]
    if not model:
        item = sources.pending_row(macro, "model_access")
        text.append(paragraph("The model bench did not run, so the model's access and write times are missing",
                              f"(pending: {item.reason})."))
    return "\n\n".join(text), model


def leakage_split(sources):
    macro = sources.macro
    leakage = macro.worst("standby_leakage")
    states = read_leakage_log(macro.bench_folder("leakage", leakage.where) / "run.log")
    rows = [[str(state)] + [f"{states[state][name] / 1e3:.3f}" for name in ("array_na", "periphery_na", "controller_na")]
            + [show(states[state]["per_bit_na"], "nA")] for state in sorted(states)]
    return "\n\n".join([
        paragraph(
            f"The standby current at {leakage.corner} is split by supply below",
            f"(leakage bench, {macro.netlist(leakage, 'leakage')}, {sources.label}).",
            "The periphery part includes the current that the bitlines feed into the cells.",
        ),
        simple_table(["Cells hold", "Array (uA)", "Periphery (uA)", "Controller (uA)", "Per bit (nA)"], rows),
    ])


def corners_table(sources):
    rows = [[corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}"] for corner in sources.macro.config.corners]
    return "\n\n".join([
        "The corners of the sign-off runs are listed below.",
        simple_table(["Corner", "Process", "Supply (V)", "Temperature (C)"], rows),
    ])


# ------------------------------------------------------------------------------
# Plots of section 5
# ------------------------------------------------------------------------------

def access_plot(sources, model):
    macro = sources.macro
    corners = macro.config.corner_names
    series = [("read_access row (extracted core)", "o",
               {corner: macro.worst("read_access", corner).value for corner in macro.row_corners("read_access")})]
    if model:
        series += [("model bench access run", "s", {corner: figures["tran_access_ns"] for corner, figures in model.items()}),
                   ("model", "x", {corner: figures["access_ns"] for corner, figures in model.items()})]
    limits = [("limit", macro.config.row("read_access").max)]
    stretch = macro.config.row("read_access_stretch")
    if stretch.max is not None:
        limits.append(("stretch goal", stretch.max))
    caption = paragraph(
        f"Read access from the clock edge to the last dout bit over the corners ({sources.label}).",
        "The row's figure is from the extracted core" + (", the others from the model bench." if model else "."),
    )
    return ("access", lambda path: plots.over_corners(path, corners, series, limits, "ns", "Read access"), caption)


def margin_plot(sources):
    macro = sources.macro
    corners = macro.config.corner_names
    series = [(f"{name.replace('_', ' ')}", marker,
               {corner: macro.worst(name, corner).value for corner in macro.row_corners(name)})
              for name, marker in (("read_margin", "o"), ("read_margin_one", "s"))]
    series[0] = ("read 0", "o", series[0][2])
    series[1] = ("read 1", "s", series[1][2])
    limit = macro.config.row("read_margin").min
    caption = paragraph(
        "Read margin, the mean less three sigma of the mismatch samples at each corner,",
        f"for a read of 0 and a read of 1 (readpath bench, extracted core, {sources.label}).",
    )
    return ("margin", lambda path: plots.over_corners(path, corners, series, [("limit", limit)], "mV", "Read margin"), caption)


def sample_plot(sources, corner):
    macro = sources.macro
    where = f"at {corner}"
    if corner is None:
        corner = macro.worst("read_margin").corner
        where = f"at {corner}, where the read-0 margin is lowest"
    groups = []
    for name, figure_name, label in (("read_margin", "margin_mv", "read 0"), ("read_margin_one", "margin1_mv", "read 1")):
        bound = macro.worst(name, corner)
        folders = macro.sample_folders(macro.config.row(name).bench, corner)
        if len(folders) != bound.samples:
            raise RunError(f"{macro.folder}: {len(folders)} sample folders of {name} at {corner}, "
                           f"values.csv counts {bound.samples}")
        values = [log_figure(folder / "post.log", figure_name) for folder in folders]
        groups.append((label, values, bound.value))
    limit = macro.config.row("read_margin").min
    caption = paragraph(
        f"Read margins of the {len(groups[0][1])} mismatch samples {where}",
        f"(readpath bench, extracted core, {sources.label}). The dotted lines are the mean less three sigma.",
    )
    return ("samples", lambda path: plots.samples(path, groups, limit, "mV", f"Read margin at {corner}"), caption)


# ------------------------------------------------------------------------------
# Section 6: hardening
# ------------------------------------------------------------------------------

def strike_runs(sources, name):
    macro = sources.macro
    runs = {}
    for corner in macro.row_corners(name):
        value = macro.worst(name, corner)
        folder = macro.bench_folder("strike", value.where)
        cases = strike_cases(folder / "run.sp")
        run = read_strike_log(folder / "run.log", cases)
        if run.errors != int(value.value):
            raise RunError(f"{folder}: the log counts {run.errors} wrong reads, values.csv {value.value:g}")
        runs[corner] = (value, cases, run, folder)
    return runs


def charge_text(row):
    """The strike charge of a row's conditions, in fC."""
    if "charge" not in row.at:
        raise RunError(f"row {row.name} sets no charge")
    return f"{float(row.at['charge']) * 1e15:g} fC"


def describe_case(case):
    return f"{case.node} struck {case.sense} in hold {case.stored}"


def strike_table(sources, runs):
    macro = sources.macro
    corners = [corner for corner in macro.config.corner_names if corner in runs]
    first = runs[corners[0]][1]
    for corner in corners:
        if runs[corner][1] != first:
            raise RunError(f"the strike cases differ between {corners[0]} and {corner}")
    rows = []
    for case_number, case in sorted(first.items()):
        cells = []
        for corner in corners:
            run = runs[corner][2]
            cells.append(f"right, {run.recovery[case_number]:.1f}" if run.right[case_number] else "wrong")
        rows.append([case.node, "1" if case.stored else "0", case.sense] + cells)
    value, _, _, folder = runs[corners[0]]
    start, read = strike_timing(folder / "run.sp")
    text = [
        paragraph(
            f"Each sensitive node of cell (15, 15) is struck in hold with {charge_text(macro.config.row('strike'))},",
            f"and the read of row 15 begins {1e9 * (read - start):g} ns after the strike",
            f"(strike bench, {macro.netlist(value, 'strike')}, {sources.label}).",
            "A cell of the table gives the read and, for a right read, the time in ns from the strike's start",
            "until q stays within 10% of its rail.",
        ),
        simple_table(["Node", "Holds", "Strike"] + corners, rows),
    ]
    late = [corner for corner in corners if runs[corner][2].late]
    for corner in late:
        run = runs[corner][2]
        delays = sorted({delay for delay, _ in run.late})
        rows = [[first[case].node, "1" if first[case].stored else "0", first[case].sense]
                + ["right" if run.late[(delay, case)] else "wrong" for delay in delays] for case in sorted(first)]
        text += [
            paragraph(f"At {corner} each case is also read later, while the struck cell's floating nodes drift",
                      "by leakage, as listed below."),
            simple_table(["Node", "Holds", "Strike"] + [f"After {delay * 1e6:g} us" for delay in delays], rows),
        ]
    return "\n\n".join(text)


def strike_plot(sources, runs, corner, chosen):
    if corner not in runs:
        raise RunError(f"the strike row has no run at {corner}")
    value, cases, run, folder = runs[corner]
    if chosen is None:
        right = [case for case in sorted(cases) if run.right[case]]
        chosen = max(right, key=lambda case: run.recovery[case]) if right else min(cases)
    if chosen not in cases:
        raise RunError(f"the strike deck has no case {chosen}")
    times, values = read_wave(folder / f"strike_q{chosen}")
    start, read = (1e9 * time for time in strike_timing(folder / "run.sp"))
    vdd = sources.macro.config.corner(corner).vdd
    case = cases[chosen]
    charge = charge_text(sources.macro.config.row("strike"))
    title = f"{describe_case(case)}, {corner}, {charge}"
    caption = paragraph(
        f"q of cell (15, 15) with {describe_case(case)}, at {corner} with {charge}",
        f"(strike bench, {sources.macro.netlist(value, 'strike')}, {sources.label}).",
        f"The strike begins at {start:g} ns and the read of row 15 at {read:g} ns.",
        "The dotted lines bound q's band of 10% about its rail, and the recovery time is",
        f"the last time that q leaves it, {run.recovery[chosen]:.1f} ns after the strike for this case.",
    )
    times_ns = [time * 1e9 for time in times]
    return ("strike", lambda path: plots.waveform(path, times_ns, values, start, read, 0.1 * vdd, case.stored * vdd, title),
            caption)


def hardened_table(sources):
    path = sources.records / "hardened_bench.txt"
    record = read_record(path, "hardened")
    rows = []
    for corner, (figures, netlist) in record.items():
        rows.append([corner,
                     show(record_figure(path, record, corner, "b_10us"), "V"),
                     "right" if record_figure(path, record, corner, "right_10us") else "wrong",
                     show(record_figure(path, record, corner, "b_1ms"), "V"),
                     "right" if record_figure(path, record, corner, "right_1ms") else "wrong"])
    kinds = sorted({netlist for _, netlist in record.values()})
    return "\n\n".join([
        paragraph(
            "A cell stays hardened against a downward strike on a only while b is still high after its last write.",
            "The hardening bench writes 1, strikes a down with 200 fC 10 us or 1 ms later and reads the cell",
            f"(``make hardened-bench``, runs/hardened_bench.txt, {' and '.join(kinds)}). Its results are below.",
        ),
        simple_table(["Corner", "b at 10 us (V)", "Read at 10 us", "b at 1 ms (V)", "Read at 1 ms"], rows),
    ])


def standby_strike_table(sources):
    path = sources.records / "standby_strike_bench.txt"
    record = read_record(path, "standby_strike")
    rows = []
    for corner in record:
        rows.append([corner,
                     show(record_figure(path, record, corner, "wbl_min", "low"), "V"),
                     f"{int(record_figure(path, record, corner, 'changed'))}",
                     f"{int(record_figure(path, record, corner, 'late'))}",
                     show(record_figure(path, record, corner, "wake_ns"), "ns")])
    kinds = sorted({netlist for _, netlist in record.values()})
    return "\n\n".join([
        paragraph(
            "In standby the write bitline of the critical column is struck with 200 fC, and ce then rises",
            f"(``make standby-strike-bench``, runs/standby_strike_bench.txt, {' and '.join(kinds)}).",
            "The table counts the cells of the column whose q changed before the wake and after it,",
            "and gives the time from ce rising to the isolation's release.",
        ),
        simple_table(["Corner", "Lowest wbl (V)", "Changed before wake", "Changed after wake", "Wake (ns)"], rows),
    ])


# ------------------------------------------------------------------------------
# Section 7: layout
# ------------------------------------------------------------------------------

def core_size(path):
    """Width and height of the top cell's bounding box, in um."""
    import klayout.db as db

    if not Path(path).is_file():
        raise RunError(f"missing layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RunError(f"{path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RunError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise RunError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def layout_table(sources, images):
    core = sources.core
    area = core.figure("kearam_core.area_um2")
    width, height = core_size(core.folder / "cells" / "kearam_core" / "flat.gds")
    if abs(width * height - area) > 0.01 * area:
        raise RunError(f"{core.folder}: the layout's box, {width:.2f} um by {height:.2f} um, is not the reported {area:.1f} um2")
    if not (Path(images) / CORE_PICTURE).is_file():
        raise RunError(f"missing picture {Path(images) / CORE_PICTURE} (make core-png)")
    checks = {name: core.check(name) for name in ("drc", "lvs")}
    rows = [
        ["Width", f"{width:.2f} um"],
        ["Height", f"{height:.2f} um"],
        ["Area", f"{area:.0f} um2"],
        ["DRC", checks["drc"]["status"]],
        ["LVS", checks["lvs"]["status"]],
        ["Verdict of the core's run", f"SIGNOFF {core.verdict}"],
    ]
    return "\n\n".join([
        paragraph(
            f"The drawn core's size and its checks in the {sources.label} are listed below",
            f"({core.folder}, report.json, and the layout that the run read).",
        ),
        simple_table(["Item", "Value"], rows),
    ])


# ------------------------------------------------------------------------------
# Section 8: model
# ------------------------------------------------------------------------------

def model_tables(sources, model):
    macro = sources.macro
    if not model:
        item = sources.pending_row(macro, "model_access")
        return paragraph(f"The model bench did not run in the {sources.label}, so the model's parameters are missing",
                         f"(pending: {item.reason}).")
    corners = [corner for corner in macro.config.corner_names if corner in model]
    # a cell's leakage spans four decades over the corners
    rows = [[name, unit] + [f"{model[corner][name]:.2g}" if unit == "nA" else show(model[corner][name], unit)
                            for corner in corners] + [words]
            for name, unit, words in MODEL_PARAMETERS]
    agreement = []
    for corner in corners:
        value = macro.worst("model_access", corner)
        agreement.append([corner, show(model[corner]["access_ns"], "ns"), show(model[corner]["tran_access_ns"], "ns"),
                          show(value.value, "%"), f"{int(model[corner]['errors'])} of {int(model[corner]['accesses'])}"])
    row = macro.config.row("model_access")
    kind = macro.netlist(macro.worst("model_access"), "model")
    return "\n\n".join([
        paragraph(
            f"The parameters that the model bench measured at each corner ({kind}, {sources.label}) are listed below.",
        ),
        simple_table(["Parameter", "Unit"] + corners + ["Measures"], rows),
        paragraph(
            "The model's read access is compared below with the short access run of the same bench on the transistors.",
            f"The error is held to {quantity(row.limit_text(), row.unit)} by the row model_access.",
            "The last column counts the model's wrong reads among the accesses of its random run.",
        ),
        simple_table(["Corner", "Model (ns)", "Transistors (ns)", "Error (%)", "Wrong reads"], agreement),
    ])


# ------------------------------------------------------------------------------
# Section 9 and 10: rows and open items
# ------------------------------------------------------------------------------

def status_of(sources, run, name):
    row = run.config.row(name)
    words = run.status.get(name)
    if words is None:
        raise RunError(f"{run.folder}/spec/table.md: no row {row.label!r}")
    item = sources.pending_row(run, name)
    if item:
        return "unmet, pending"
    if words.startswith("met"):
        return "met"
    if words.startswith("missed"):
        return "unmet" + ", stretch" * row.stretch
    raise RunError(f"{run.folder}/spec/table.md: row {name} is {words!r}")


def figure_of(run, name):
    row = run.config.row(name)
    if not run.measured(name):
        return "not measured", ""
    value = run.worst(name)
    return quantity(show(value.value, row.unit), row.unit), value.where


def controller_table(sources):
    macro = sources.macro
    names = [row.name for row in macro.config.rows if row.bench in ("logic", "flow")]
    if not names:
        raise RunError(f"configuration {macro.config.name} has no logic or flow row")
    rows = []
    for name in names:
        row = macro.config.row(name)
        figure_text, _ = figure_of(macro, name)
        if not sources.has_row(macro, name):
            figure_text = "not measured"
        rows.append([name, quantity(row.limit_text(), row.unit), figure_text, status_of(sources, macro, name)])
    return "\n\n".join([
        f"The controller's rows in the {sources.label} are listed below.",
        simple_table(["Row", "Limit", "Figure", "Status"], rows),
    ])


def rows_table(sources):
    rows = []
    for run in (sources.macro, sources.core):
        for row in run.config.rows:
            if not run.measured(row.name) and not sources.pending_row(run, row.name) and not row.stretch:
                raise RunError(f"{run.folder}/spec/values.csv: no value of row {row.name}, which is not pending")
            figure_text, where = figure_of(run, row.name)
            rows.append([row.name, quantity(row.limit_text(), row.unit), figure_text, where or "none",
                         status_of(sources, run, row.name)])
    return "\n\n".join([
        paragraph(
            f"Every row of the two sign-off configurations is listed below with its worst figure in the {sources.label}.",
            "A read margin's figure is the mean less three sigma of its samples.",
        ),
        simple_table(["Row", "Limit", "Figure", "Where", "Status"], rows),
    ])


def unmet_table(sources):
    rows, used = [], set()
    for run in (sources.macro, sources.core):
        for row in run.config.rows:
            item = sources.pending_row(run, row.name)
            state = status_of(sources, run, row.name)
            if not state.startswith("unmet"):
                continue
            figure_text, where = figure_of(run, row.name)
            if where:
                figure_text += f" at {where}"
            rows.append([row.name, quantity(row.limit_text(), row.unit), figure_text,
                         item.reason if item else "stretch goal, missed" if row.stretch else "missed, not in the pending list"])
            if item:
                used.add(item.key)
    others = [[item.key, item.reason] for item in sources.pending if item.key not in used and ":spec:" not in item.key]
    if rows:
        text = [
            paragraph(
                f"The rows below are unmet in the {sources.label}.",
                "Each is given with its figure in that run and the reason that signoff/pending records.",
            ),
            list_table(["Row", "Limit", "Figure in this run", "Reason"], rows, widths=[14, 12, 18, 56]),
        ]
    else:
        text = [f"Every row is met in the {sources.label}."]
    if others:
        text += [
            "The parts of the project that are not built or not met outside the rows are listed below, from signoff/pending.",
            list_table(["Item", "Reason"], others, widths=[20, 80]),
        ]
    return "\n\n".join(text)


def run_sentence(sources):
    return paragraph(
        f"The tables and plots of sections 5 to 10 were written by scripts/datasheet.py from the {sources.label}:",
        f"{sources.macro.folder} (SIGNOFF {sources.macro.verdict}) and {sources.core.folder} (SIGNOFF {sources.core.verdict}).",
        "The records of the design benches in section 6 are named where they are used.",
    )


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def replace_blocks(text, blocks, path):
    lines = text.split("\n")
    out, seen, open_name = [], [], None
    for line_number, line in enumerate(lines, start=1):
        if match := BEGIN.match(line):
            if open_name:
                raise RunError(f"{path}:{line_number}: block {match[1]} begins inside block {open_name}")
            open_name = match[1]
            if open_name not in blocks:
                raise RunError(f"{path}:{line_number}: no generator for block {open_name}")
            if open_name in seen:
                raise RunError(f"{path}:{line_number}: block {open_name} appears twice")
            seen.append(open_name)
            comment = f".. Written by scripts/datasheet.py from the {blocks['label']}; edit the script, not this block."
            out += [line, "", comment, "", blocks[open_name].strip(), ""]
        elif match := END.match(line):
            if match[1] != open_name:
                raise RunError(f"{path}:{line_number}: end of block {match[1]} without its beginning")
            open_name = None
            out.append(line)
        elif not open_name:
            out.append(line)
    if open_name:
        raise RunError(f"{path}: block {open_name} has no end")
    missing = [name for name in blocks if name != "label" and name not in seen]
    if missing:
        raise RunError(f"{path}: no place for the blocks {', '.join(missing)}")
    return "\n".join(out)


def build(sources, images, margin_corner, strike_corner, strike_case):
    """Every block's text and every plot's drawing, before anything is written."""
    electrical_text, model = electrical(sources)
    strikes = strike_runs(sources, "strike")
    drawings = [access_plot(sources, model), margin_plot(sources), sample_plot(sources, margin_corner),
                strike_plot(sources, strikes, strike_corner, strike_case)]
    captions = {name: figure(PLOTS[name], caption) for name, _, caption in drawings}
    blocks = {
        "label":          sources.label,
        "run":            run_sentence(sources),
        "corners":        corners_table(sources),
        "electrical":     "\n\n".join([electrical_text, captions["access"], captions["margin"], captions["samples"]]),
        "leakage":        leakage_split(sources),
        "strike":         "\n\n".join([strike_table(sources, strikes), captions["strike"]]),
        "hardened":       hardened_table(sources),
        "standby_strike": standby_strike_table(sources),
        "layout":         layout_table(sources, images),
        "model":          model_tables(sources, model),
        "controller":     controller_table(sources),
        "rows":           rows_table(sources),
        "unmet":          unmet_table(sources),
    }
    return blocks, [(name, draw) for name, draw, _ in drawings]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a sign-off run.")
    parser.add_argument("--run", required=True, help='the run\'s name in the text, e.g. "clean-clone CI run of 2026-12-24 10:00"')
    parser.add_argument("--run-dir", default="build/signoff", help="folder holding each configuration's run folder")
    parser.add_argument("--config", default="signoff/kearam.toml")
    parser.add_argument("--core-config", default="signoff/kearam_core.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--records", default="runs", help="folder of the design bench records")
    parser.add_argument("--doc", default="doc/datasheet.rst")
    parser.add_argument("--images", default="doc", help="folder of the plots, beside the document")
    parser.add_argument("--root", default=str(ROOT), help="project root, for the configurations' includes")
    parser.add_argument("--margin-corner", help="corner of the margin samples' plot (default: lowest read-0 margin)")
    parser.add_argument("--strike-corner", default="tt")
    parser.add_argument("--strike-case", type=int, help="strike case to plot (default: slowest right read)")
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise RunError("--run needs the run's name")
        macro_config = read_config(args.config, args.root)
        core_config = read_config(args.core_config, args.root)
        sources = Sources(
            label=args.run.strip(),
            macro=Run(Path(args.run_dir) / Path(args.config).stem, macro_config),
            core=Run(Path(args.run_dir) / Path(args.core_config).stem, core_config),
            pending=read_pending(args.pending),
            records=Path(args.records),
        )
        document = read_text(args.doc, "datasheet")
        blocks, drawings = build(sources, args.images, args.margin_corner, args.strike_corner, args.strike_case)
        text = replace_blocks(document, blocks, args.doc)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for name, draw in drawings:
        draw(Path(args.images) / PLOTS[name])
    Path(args.doc).write_text(text)
    print(f"datasheet: wrote {args.doc} and {len(drawings)} plots from the {sources.label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

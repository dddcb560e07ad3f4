# ==============================================================================
# datasheet_run.py
# Reads the tables, reports and logs of a sign-off run
# ==============================================================================

import csv
import fnmatch
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE  = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)")
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
TABLE_HEAD  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NETLISTS    = ("layout", "schematic", "configured")
EXTRACTED   = re.compile(r"^\* (\S+), extracted by ")


class RunError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise RunError(f"{where}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"{where}: {text.strip()!r} is not finite")
    return value


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"missing {what}: {path}")
    return path.read_text()


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name:      str
    config:    str
    figure:    str = ""
    unit:      str = ""
    about:     str = ""
    min:       float = None
    max:       float = None
    stretch:   bool = False
    samples:   int = 0
    statistic: str = "worst"
    corners:   list = field(default_factory=list)
    at:        dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def label(self):
        return self.about or self.name

    def margin(self, value):
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides, default=0.0)

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return " and ".join(parts) or "none"


@dataclass
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


@dataclass
class Config:
    name:    str
    rows:    list
    corners: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise RunError(f"configuration {self.name} has no row {name}")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise RunError(f"configuration {self.name} has no corner {name}")

    @property
    def corner_names(self):
        return [corner.name for corner in self.corners]


def _load_toml(path, root, seen):
    path = Path(path)
    if not path.is_absolute():
        path = Path(root) / path
    if path in seen:
        raise RunError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    tables = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables += _load_toml(name, root, seen)
    return tables + [data]


def read_config(path, root):
    """Rows and corners of a configuration and its includes, in order."""
    name = data_name = Path(path).stem
    rows, corners = [], []
    for data in _load_toml(path, root, set()):
        data_name = data.get("name", data_name)
        for corner in data.get("corner", []):
            try:
                corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"])))
            except (KeyError, TypeError, ValueError):
                raise RunError(f"{path}: a [[corner]] needs name, process, vdd and temp") from None
        for entry in data.get("spec", []):
            known = {key: entry[key] for key in Row.__dataclass_fields__ if key in entry and key != "config"}
            if "name" not in known:
                raise RunError(f"{path}: a [[spec]] row has no name")
            rows.append(Row(config=name, **known))
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    return Config(data_name, rows, corners)


# ------------------------------------------------------------------------------
# Values and status table
# ------------------------------------------------------------------------------

@dataclass
class Value:
    row:        str
    where:      str
    corner:     str
    conditions: dict
    statistic:  str
    samples:    int
    value:      float
    unit:       str
    netlist:    str


def worst_value(row, values, corners=()):
    """The value nearest its limit or furthest past it. Equals go to the
    earlier corner of the configuration, so the file's order never matters."""
    order = {name: index for index, name in enumerate(corners)}
    return min(values, key=lambda value: (row.margin(value.value), order.get(value.corner, len(order)), value.where))


def parse_where(text, place):
    """'tt', 'tt charge=2e-13', 'tt sample 3' or 'tt, 3sigma of 40 samples'."""
    head, comma, tail = text.partition(", ")
    statistic, samples = "", 0
    if comma:
        found = re.fullmatch(r"(\S+) of (\d+) samples", tail)
        if not found:
            raise RunError(f"{place}: garbled place {text!r}")
        statistic, samples = found[1], int(found[2])
    words = head.split()
    if not words or "=" in words[0]:
        raise RunError(f"{place}: garbled place {text!r}")
    conditions = {}
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            conditions["sample"] = words[index + 1]
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise RunError(f"{place}: garbled place {text!r}")
        conditions[name] = value
        index += 1
    return words[0], conditions, statistic, samples


def read_values(path):
    text = read_text(path, "values table")
    lines = text.splitlines()
    if not lines or lines[0].split(",") != VALUES_HEAD:
        raise RunError(f"{path}:1: expected the header {','.join(VALUES_HEAD)}")
    values = []
    for line_number, fields in enumerate(csv.reader(lines[1:]), start=2):
        place = f"{path}:{line_number}"
        if not fields:
            continue
        if len(fields) != len(VALUES_HEAD):
            raise RunError(f"{place}: {len(fields)} fields, expected {len(VALUES_HEAD)}")
        row, where, value, unit, netlist = fields
        if not re.fullmatch(r"\w[\w.+-]*", row):
            raise RunError(f"{place}: garbled row name {row!r}")
        if netlist not in NETLISTS:
            raise RunError(f"{place}: unknown netlist {netlist!r}")
        corner, conditions, statistic, samples = parse_where(where, place)
        values.append(Value(row, where, corner, conditions, statistic, samples, number(value, place), unit, netlist))
    return values


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_status(path, rows):
    """{row name: signoff's status words} from the run's table.md."""
    lines = [line for line in read_text(path, "status table").splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEAD:
        raise RunError(f"{path}:1: expected the header {' | '.join(TABLE_HEAD)}")
    names = {row.label: row.name for row in rows}
    status = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if cells is None or len(cells) != len(TABLE_HEAD):
            raise RunError(f"{path}:{line_number}: garbled table line")
        if cells[0] not in names:
            raise RunError(f"{path}:{line_number}: row {cells[0]!r} is in no configuration read")
        status[names[cells[0]]] = cells[7]
    return status


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def log_values(path):
    """{name in lower case: [text, ...]} of the lines 'name = value' of a log."""
    found = {}
    for line in read_text(path, "log").splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def log_figure(path, name):
    found = log_values(path).get(name.lower())
    if not found:
        raise RunError(f"{path}: no line '{name} = number'")
    values = {number(text, f"{path}: {name}") for text in found}
    if len(values) > 1:
        raise RunError(f"{path}: {name} printed {len(found)} times with different values")
    return values.pop()


def read_wave(path):
    """Time and value columns that ngspice's wrdata writes for one vector."""
    times, values = [], []
    for line_number, line in enumerate(read_text(path, "waveform").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise RunError(f"{path}:{line_number}: {len(words)} columns, expected 2")
        times.append(number(words[0], f"{path}:{line_number}"))
        values.append(number(words[1], f"{path}:{line_number}"))
    if len(times) < 2:
        raise RunError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RunError(f"{path}: time runs backwards")
    return times, values


# ------------------------------------------------------------------------------
# Strike bench
# ------------------------------------------------------------------------------

CASE_LINE = re.compile(r"^case (\d+): read right (\S+), q at (\S+) V after the read, "
                       r"back in its band (\S+) s after the strike\s*$")
LATE_LINE = re.compile(r"^case (\d+), read (\S+) s after the strike: q at (\S+) V before the read, "
                       r"read right (\S+)\s*$")


@dataclass
class StrikeCase:
    node:   str
    stored: int
    sense:  str


@dataclass
class StrikeRun:
    right:    dict
    recovery: dict
    late:     dict
    errors:   int
    strikes:  int


def strike_cases(deck):
    """{case: StrikeCase} from the deck's parameters: state={case < N ? 1 : 0}
    and, for each node, s<node>={case == K ? -1 : case == L ? 1 : 0}."""
    text = read_text(deck, "strike deck")
    state = re.search(r"(?m)^\.param state=\{case < (\d+) \? 1 : 0\}\s*$", text)
    if not state:
        raise RunError(f"{deck}: no '.param state={{case < N ? 1 : 0}}'")
    cases = {}
    for node, expression in re.findall(r"(?m)^\.param s(q|qb1|qb2|a|b)=\{(.*)\}\s*$", text):
        for case, sign in re.findall(r"case == (\d+) \? (-?1)\b", expression):
            if int(case) in cases:
                raise RunError(f"{deck}: case {case} strikes two nodes")
            stored = 1 if int(case) < int(state[1]) else 0
            cases[int(case)] = StrikeCase(node, stored, "up" if sign == "1" else "down")
    if not cases or sorted(cases) != list(range(len(cases))):
        raise RunError(f"{deck}: strike cases {sorted(cases)} are not numbered from 0 without a gap")
    return dict(sorted(cases.items()))


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise RunError(f"{where}: {text.strip()!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def strike_timing(deck):
    """Start of the strikes and of the read after them, in seconds, from the deck."""
    text = read_text(deck, "strike deck")
    starts = re.findall(r"(?mi)^ist\w*\s+\S+\s+\S+\s+exp\(\s*0\s+\{[^}]*\}\s+(\S+)", text)
    read = re.search(r"(?mi)^\.param tread=(\S+)\s*$", text)
    if not starts or len(set(starts)) != 1 or not read:
        raise RunError(f"{deck}: no common start of the strike sources, or no '.param tread'")
    return spice_number(starts[0], deck), spice_number(read[1], deck)


def _flag(text, where):
    value = number(text, where)
    if value not in (0.0, 1.0):
        raise RunError(f"{where}: read right is {text}, not 0 or 1")
    return int(value)


def read_strike_log(path, cases):
    right, recovery, late = {}, {}, {}
    for line_number, line in enumerate(read_text(path, "strike log").splitlines(), start=1):
        where = f"{path}:{line_number}"
        if match := CASE_LINE.match(line):
            case = int(match[1])
            right[case] = _flag(match[2], where)
            recovery[case] = 1e9 * number(match[4], where)
        elif match := LATE_LINE.match(line):
            late[(number(match[2], where), int(match[1]))] = _flag(match[4], where)
        elif line.startswith("case "):
            raise RunError(f"{where}: garbled case line")
    if sorted(right) != sorted(cases):
        raise RunError(f"{path}: read results for cases {sorted(right)}, the deck has {sorted(cases)}")
    errors = int(log_figure(path, "errors"))
    strikes = int(log_figure(path, "strikes"))
    if strikes != len(right) + len(late):
        raise RunError(f"{path}: {strikes} strikes printed, {len(right) + len(late)} case lines")
    if errors != strikes - sum(right.values()) - sum(late.values()):
        raise RunError(f"{path}: {errors} errors printed, the case lines give another count")
    return StrikeRun(right, recovery, late, errors, strikes)


# ------------------------------------------------------------------------------
# Leakage bench
# ------------------------------------------------------------------------------

def read_leakage_log(path):
    """{stored value: {per_bit_na, array_na, periphery_na, controller_na}} in the order printed."""
    states, current = {}, None
    wanted = ("per_bit_na", "array_na", "periphery_na", "controller_na")
    for line_number, line in enumerate(read_text(path, "leakage log").splitlines(), start=1):
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match[1].lower()
        if name == "state":
            current = int(number(match[2], f"{path}:{line_number}"))
            if current in states:
                raise RunError(f"{path}:{line_number}: state {current} printed twice")
            states[current] = {}
        elif name in wanted + ("per_bit_floor_na",) and current is not None:
            states[current][name] = number(match[2], f"{path}:{line_number}")
    if not states:
        raise RunError(f"{path}: no line 'state = number'")
    for state, figures in states.items():
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise RunError(f"{path}: state {state} has no {', '.join(missing)}")
    return states


# ------------------------------------------------------------------------------
# Design bench records
# ------------------------------------------------------------------------------

def read_record(path, bench):
    """{corner: ({name: text}, netlist words)} from a record of `signoff sim` runs."""
    corners, corner = {}, None
    for line_number, line in enumerate(read_text(path, "bench record").splitlines(), start=1):
        if match := re.fullmatch(rf"== {re.escape(bench)} (\S+)\s*", line):
            corner = match[1]
            corners[corner] = [None, None]
        elif corner and line.startswith(f"{bench} {corner}: "):
            figures = {}
            for part in line.split(": ", 1)[1].split(", "):
                name, equals, value = part.partition("=")
                if not equals:
                    raise RunError(f"{path}:{line_number}: {line.split(': ', 1)[1][:60]!r}")
                figures[name.strip().lower()] = value.strip()
            corners[corner][0] = figures
        elif corner and line.startswith("Not a sign-off."):
            words = line.split(".", 1)[1].strip()
            corners[corner][1] = "schematic" if words.startswith("Schematic of") else "extracted"
    if not corners:
        raise RunError(f"{path}: no '== {bench} CORNER' section")
    for name, (figures, netlist) in corners.items():
        if figures is None or netlist is None:
            raise RunError(f"{path}: the {bench} run at {name} printed no figures")
    return {name: tuple(entry) for name, entry in corners.items()}


def record_figure(path, record, corner, name, end=None):
    """One figure of a record. A spread over runs (low..high) needs end, 'low' or 'high'."""
    if corner not in record:
        raise RunError(f"{path}: no run at {corner}")
    figures = record[corner][0]
    if name not in figures:
        raise RunError(f"{path}: the run at {corner} printed no {name}")
    place = f"{path}: {name} at {corner}"
    spread = re.fullmatch(rf"({NUMBER})\.\.({NUMBER})(?:\(sigma [^)]*\))?", figures[name])
    if not spread:
        return number(figures[name], place)
    if end not in ("low", "high"):
        raise RunError(f"{place}: {figures[name]!r} is a spread, not one number")
    return number(spread[1] if end == "low" else spread[2], place)


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

@dataclass
class Pending:
    key:    str
    reason: str

    def covers(self, config, check, item):
        parts = self.key.split(":")
        if len(parts) < 2:
            return False
        name, wanted = parts[0], parts[1]
        target = parts[2] if len(parts) > 2 else "*"
        return fnmatch.fnmatchcase(config, name) and wanted == check and fnmatch.fnmatchcase(item, target)


def read_pending(path):
    items = []
    for line_number, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2 or not words[1].strip():
            raise RunError(f"{path}:{line_number}: a pending row needs a key and a reason")
        items.append(Pending(words[0], words[1].strip()))
    return items


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def point_folder(where):
    return re.sub(r"[^\w.+-]", "_", where)


class Run:
    """One configuration's output folder of `signoff run`."""

    def __init__(self, folder, config):
        self.folder = Path(folder)
        self.config = config
        if not self.folder.is_dir():
            raise RunError(f"missing run folder {self.folder}")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.status = read_status(self.folder / "spec" / "table.md", config.rows)
        self.report = self._report()
        known = {row.name for row in config.rows}
        for value in self.values:
            if value.row not in known:
                raise RunError(f"{self.folder}/spec/values.csv: row {value.row} is in no configuration read")

    def _report(self):
        path = self.folder / "report.json"
        try:
            report = json.loads(read_text(path, "report"))
        except json.JSONDecodeError as error:
            raise RunError(f"{path}: {error}") from None
        for key in ("verdict", "figures", "checks"):
            if key not in report:
                raise RunError(f"{path}: no {key}")
        return report

    @property
    def verdict(self):
        return self.report["verdict"]

    def figure(self, name):
        if name not in self.report["figures"]:
            raise RunError(f"{self.folder}/report.json: no figure {name}")
        value = self.report["figures"][name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"{self.folder}/report.json: figure {name} is not a number")
        return float(value)

    def check(self, name):
        if name not in self.report["checks"] or "status" not in self.report["checks"][name]:
            raise RunError(f"{self.folder}/report.json: no check {name}")
        return self.report["checks"][name]

    def row_values(self, name, corner=None, **conditions):
        chosen = [value for value in self.values if value.row == name and (corner is None or value.corner == corner)]
        return [value for value in chosen if all(value.conditions.get(key) == text for key, text in conditions.items())]

    def measured(self, name):
        return bool(self.row_values(name))

    def worst(self, name, corner=None, **conditions):
        row = self.config.row(name)
        chosen = self.row_values(name, corner, **conditions)
        if not chosen:
            place = f" at {corner}" if corner else ""
            raise RunError(f"{self.folder}/spec/values.csv: no value of row {name}{place}")
        return worst_value(row, chosen, self.config.corner_names)

    def row_corners(self, name):
        return list(dict.fromkeys(value.corner for value in self.row_values(name)))

    def bench_folder(self, bench, where):
        folder = self.folder / "spec" / bench / point_folder(where)
        if not folder.is_dir():
            raise RunError(f"missing run folder {folder}")
        return folder

    def sample_folders(self, bench, corner):
        folders = sorted((self.folder / "spec" / bench).glob(f"{corner}_sample_*"))
        if not folders:
            raise RunError(f"no sample folders {self.folder}/spec/{bench}/{corner}_sample_*")
        return folders

    def netlist(self, value, bench):
        """'extracted layout', 'extracted core' or 'schematic', for a row's value."""
        if value.netlist == "layout":
            return "extracted layout"
        folder = self.folder / "spec" / bench
        where = value.where.partition(", ")[0]
        place = folder / point_folder(where) if (folder / point_folder(where)).is_dir() else None
        if place is None:
            found = sorted(folder.glob(f"{point_folder(where)}_sample_*"))
            place = found[0] if found else None
        if place is None:
            raise RunError(f"missing run folder for {bench} at {value.where} under {folder}")
        cells = read_text(place / "cells.spice", "cell netlist")
        extracted = [match[1] for match in map(EXTRACTED.match, cells.splitlines()) if match]
        if not extracted:
            return "schematic"
        return "extracted core" if extracted == ["kearam_core"] else "extracted " + ", ".join(extracted)

# ==============================================================================
# model_bench.py
# Block delays, access run and model at one corner
# ==============================================================================
"""The model bench's command, which signoff runs once a corner from the
project's root with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK_FOLDER = ROOT / "benches" / "model"
OSDI_FOLDER = Path("ihp-sg13g2", "libs.tech", "ngspice", "osdi")
MODEL_SOURCES = ("model/kearam_pattern.sv", "model/kearam_model.sv", "rtl/kearam_ctrl.sv")

# Each deck and the figures it must print, in the order they run
DECKS = {
    "decode":       ("t_address_ns", "t_decode_ns"),
    "column":       ("t_wordline_ns", "t_bitline_ns", "t_replica_ns", "t_sense0_ns", "t_sense1_ns",
                     "dout_errors"),
    "write":        ("t_write1_ns", "t_write0_ns", "t_write_ns", "write_errors"),
    "cell_leakage": ("leak0_na", "leak1_na", "hold0_v", "hold1_v", "supply_v"),
    "access":       ("access_rise_ns", "access_fall_ns", "tran_access_ns", "dout_errors"),
}

# The model's plusargs, each a block figure of the same name
PARAMETERS = ("t_address_ns", "t_decode_ns", "t_wordline_ns", "t_bitline_ns", "t_replica_ns",
              "t_sense0_ns", "t_sense1_ns", "t_write_ns", "leak0_na", "leak1_na")
DELAYS = PARAMETERS[:8] + ("t_write1_ns", "t_write0_ns", "access_rise_ns", "access_fall_ns")
MODEL_FIGURES = ("access_ns", "write_ns", "leakage0_na", "leakage1_na", "accesses", "errors")

HOLD_FRACTION = 0.1

# Lines of an ngspice log that void its figures
FAILURES = re.compile(
    r"^\s*(error\b|fatal\b)|failed!|timestep too small|simulation\(s\) aborted|"
    r"undefined parameter|cannot compute|unable to open|could not find|no such|"
    r"unknown subckt|too (few|many) parameters",
    re.IGNORECASE,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures from text
# ------------------------------------------------------------------------------

def parse_figures(text, names, source):
    """The named figures of a log, each printed once as 'name = number'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = VALUE.match(line)
        if not match or match[1] not in names:
            continue
        name, word = match[1], match[2]
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{source}:{number}: {name} is {word!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}:{number}: {name} is {word}")
        if name in found:
            raise BenchError(f"{source}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return found


def spice_failures(text):
    return [line.strip() for line in text.splitlines() if FAILURES.search(line)]


def check_deck(name, figures):
    """Stop on a wrong read or write, a cell out of its state, or a delay that is not positive."""
    for key in ("dout_errors", "write_errors"):
        if figures.get(key, 0) != 0:
            raise BenchError(f"{name}: {key} = {figures[key]:g}")
    if "supply_v" in figures:
        supply = figures["supply_v"]
        if not figures["hold0_v"] < HOLD_FRACTION * supply:
            raise BenchError(f"{name}: the cell holding 0 has q at {figures['hold0_v']:.4g} V")
        if not figures["hold1_v"] > (1 - HOLD_FRACTION) * supply:
            raise BenchError(f"{name}: the cell holding 1 has q at {figures['hold1_v']:.4g} V")
        for key in ("leak0_na", "leak1_na"):
            if figures[key] <= 0:
                raise BenchError(f"{name}: {key} = {figures[key]:g}, not a current drawn")
    for key in DELAYS:
        if key in figures and figures[key] <= 0:
            raise BenchError(f"{name}: {key} = {figures[key]:g}, not a delay")


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"transistor access of {transistor_ns:g} ns")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def startup_lines(pdk_root):
    folder = Path(pdk_root) / OSDI_FOLDER
    libraries = sorted(folder.glob("*.osdi"))
    if not libraries:
        raise BenchError(f"no OSDI models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return lines + [f"osdi {path}" for path in libraries]


def prepare_deck(source, header, netlist):
    """The deck's text with the corner's header and cells first and every include made absolute."""
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"missing deck {source}")
    lines = source.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise BenchError(f"{source}: no title line")

    body = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"{source}:{number}: garbled include {line.strip()!r}")
            path = Path(words[1].strip("\"'"))
            if not path.is_absolute():
                path = ROOT / path
            if not path.is_file():
                raise BenchError(f"{source}:{number}: missing include {path}")
            line = f'.include "{path}"'
        elif words and words[0].lower() in (".lib", ".temp", ".model"):
            raise BenchError(f"{source}:{number}: {words[0]} belongs to the corner's header")
        body.append(line)
    if not any(line.strip().lower() == ".end" for line in body):
        raise BenchError(f"{source}: no .end")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def run_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(prepare_deck(DECK_FOLDER / f"{name}.sp", header, netlist))
    log.unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    before = os.times()
    # stderr is kept apart, so that no message lands inside a printed number
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log.write_text(f"{done.stdout}\n* stderr\n{done.stderr}")
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"model_bench: {name} took {seconds:.1f} CPU seconds", file=sys.stderr)

    failures = spice_failures(done.stdout + "\n" + done.stderr)
    if failures:
        raise BenchError(f"{name}: {failures[0]} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode} (see {log})")
    figures = parse_figures(done.stdout, DECKS[name], str(log))
    check_deck(name, figures)
    return figures


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def plusargs(parameters):
    return [f"+{name}={parameters[name]:.6g}" for name in PARAMETERS]


def run_tool(command, folder, log):
    """The command's standard output, with both outputs appended to log."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    with log.open("a") as handle:
        handle.write(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exit code {done.returncode} (see {log})")
    return done.stdout


def run_model(folder, parameters):
    """The model's figures with the measured parameters, and with its built-in set (no plusargs)."""
    sources = [ROOT / path for path in MODEL_SOURCES]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing model source {path}")
    program = folder / "pattern.vvp"
    program.unlink(missing_ok=True)
    log = folder / "model.log"
    log.write_text("")
    default_log = folder / "model_default.log"
    default_log.write_text("")
    arguments = plusargs(parameters)
    (folder / "parameters.txt").write_text("\n".join(arguments) + "\n")

    run_tool(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in sources], folder, log)
    measured = run_tool(["vvp", "-n", str(program)] + arguments, folder, log)
    built_in = run_tool(["vvp", "-n", str(program)], folder, default_log)
    return (parse_figures(measured, MODEL_FIGURES, str(log)),
            parse_figures(built_in, MODEL_FIGURES, str(default_log)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment_paths():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        values[key] = Path(value).resolve()
    if not values["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"missing run folder {values['SIGNOFF_DIR']}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise BenchError(f"missing {key} file {values[key]}")
    return values


def bench():
    paths = environment_paths()
    folder = paths["SIGNOFF_DIR"]
    (folder / ".spiceinit").write_text("\n".join(startup_lines(paths["PDK_ROOT"])) + "\n")

    figures = {}
    for name in DECKS:
        for key, value in run_deck(name, folder, paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]).items():
            figures.setdefault(key, value)

    model, default = run_model(folder, figures)
    result = {
        "access_error_pct":  access_error_pct(model["access_ns"], figures["tran_access_ns"]),
        "access_ns":         model["access_ns"],
        "default_error_pct": access_error_pct(default["access_ns"], figures["tran_access_ns"]),
        "default_access_ns": default["access_ns"],
        "tran_access_ns":    figures["tran_access_ns"],
        "tran_rise_ns":      figures["access_rise_ns"],
        "tran_fall_ns":      figures["access_fall_ns"],
    }
    result.update((name, figures[name]) for name in PARAMETERS)
    result.update((name, figures[name]) for name in ("t_write1_ns", "t_write0_ns"))
    result.update((name, model[name]) for name in MODEL_FIGURES)
    return result


def main():
    try:
        result = bench()
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

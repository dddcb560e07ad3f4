# ==============================================================================
# logic_bench.py
# Logic bench and reset test of the controller
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

BENCH = "benches/logic/kearam_logic_tb.sv"
RESET = "benches/logic/kearam_reset_tb.sv"
MODEL = "model/kearam_model.sv"
RTL = "rtl/kearam_ctrl.sv"
NETLIST = "build/ctrl/kearam_ctrl.v"
SYNTHESIS = "flow/synth_ctrl.tcl"
CELL_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
FOLDER = "build/logic"


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read_figure(text, name, source):
    """The one 'name = count' line of a run's output."""
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"{source}: no {name} line")
    if len(lines) > 1:
        raise LogicError(f"{source}: {len(lines)} {name} lines")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"{source}: garbled line {lines[0].strip()!r}")
    return int(match.group(1))


def check_fresh(netlist, sources):
    """The gate-level netlist must be newer than what it is built from."""
    if not os.path.isfile(netlist):
        raise LogicError(f"missing {netlist}; run make build")
    built = os.path.getmtime(netlist)
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"missing {source}")
        if os.path.getmtime(source) > built:
            raise LogicError(f"{netlist} is older than {source}; run make build")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def simulate(folder, name, sources, plusargs=()):
    """Compile and run one bench in folder; its output is name.log."""
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"missing {source}")
    program = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", program, *sources],
                                  stdout=handle, stderr=subprocess.STDOUT)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed, see {log}")
    run = subprocess.run(["vvp", "-n", program, *plusargs], capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp failed, see {log}")
    return run.stdout


def evaluate(folder, kit):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    cells = [os.path.join(kit, CELL_FOLDER, model) for model in CELL_MODELS]
    check_fresh(NETLIST, [RTL, SYNTHESIS])

    bench = simulate(folder, "logic", [BENCH, MODEL, RTL])
    reset_rtl = simulate(folder, "reset_rtl", [RESET, MODEL, RTL])
    reset_gate = simulate(folder, "reset_gate", [RESET, MODEL, NETLIST, *cells])

    rtl_unknowns = read_figure(reset_rtl, "reset_unknowns", "reset test, RTL")
    gate_unknowns = read_figure(reset_gate, "reset_unknowns", "reset test, gates")
    return {
        "failures": read_figure(bench, "failures", "logic bench"),
        "reset_unknowns": rtl_unknowns + gate_unknowns,
        "reset_unknowns_rtl": rtl_unknowns,
        "reset_unknowns_gate": gate_unknowns,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench and reset test in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or FOLDER)
    args = parser.parse_args(argv)
    kit = os.environ.get("PDK_ROOT")
    try:
        if not kit:
            raise LogicError("PDK_ROOT is not set")
        os.makedirs(args.out, exist_ok=True)
        figures = evaluate(args.out, kit)
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

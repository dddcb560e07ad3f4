# ==============================================================================
# readpath_margin.py
# Read margin and sense offset from a readpath run
# ==============================================================================

import math
import os
import sys

import numpy as np

DATA_NAME = "readpath.dat"
PLAN_NAME = "readpath.plan"
VECTORS = ("sae", "rbl", "ref", "out1_n", "out0_n")
COLUMNS = 2 * len(VECTORS)
HIGH_FRACTION = 0.9


class ReadpathError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_plan(path):
    if not os.path.isfile(path):
        raise ReadpathError(f"missing plan file {path}")
    vdd = None
    reads = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if vdd is None:
                if len(words) != 2 or words[0] != "vdd":
                    raise ReadpathError(f"{path}:{number}: expected 'vdd <volts>', got {line.strip()!r}")
                try:
                    vdd = float(words[1])
                except ValueError:
                    raise ReadpathError(f"{path}:{number}: bad supply {words[1]!r}") from None
                if not math.isfinite(vdd) or vdd <= 0:
                    raise ReadpathError(f"{path}:{number}: bad supply {words[1]!r}")
            elif words == ["read", "0"]:
                reads.append(0)
            elif words == ["read", "1"]:
                reads.append(1)
            elif words == ["stair"]:
                reads.append("stair")
            else:
                raise ReadpathError(f"{path}:{number}: unknown plan line {line.strip()!r}")
    if vdd is None:
        raise ReadpathError(f"{path}: empty plan")
    return vdd, reads


def read_waves(path):
    if not os.path.isfile(path):
        raise ReadpathError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue

            # ngspice writes this header when wr_vecnames is set
            if not rows and len(words) == COLUMNS and words[0] == "time":
                if words[0::2] != ["time"] * len(VECTORS):
                    raise ReadpathError(f"{path}:{number}: garbled header")
                continue

            if len(words) != COLUMNS:
                raise ReadpathError(f"{path}:{number}: {len(words)} columns, expected {COLUMNS}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ReadpathError(f"{path}:{number}: garbled line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ReadpathError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise ReadpathError(f"{path}: fewer than two samples")

    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, COLUMNS, 2):
        if not np.allclose(table[:, column], time, rtol=1e-9, atol=1e-18):
            raise ReadpathError(f"{path}: time columns differ between vectors")
    if np.any(np.diff(time) < 0):
        raise ReadpathError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    before = values[:-1]
    after = values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def decision_time(time, sae, vdd, rise):
    """The last moment before sae starts to fall, when the output latch has
    taken whatever the amplifier gave. A read near the offset resolves late,
    so an earlier sample would call it undecided."""
    falls = crossings(time, sae, vdd / 2, rising=False)
    falls = falls[falls > rise]
    end = falls[0] if len(falls) else time[-1]

    window = (time > rise) & (time < end)
    high = HIGH_FRACTION * vdd
    if np.any(sae[window] >= high):
        drops = crossings(time, sae, high, rising=False)
        drops = drops[(drops > rise) & (drops <= end)]
        fall_start = drops[0] if len(drops) else end
    elif np.any(window):
        fall_start = time[window][np.argmax(sae[window])]
    else:
        fall_start = end
    return min(fall_start, time[-1])


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def measure_reads(time, waves, vdd):
    half = vdd / 2
    reads = []
    for rise in crossings(time, waves["sae"], half, rising=True):
        dv = value_at(time, waves["rbl"], rise) - value_at(time, waves["ref"], rise)
        moment = decision_time(time, waves["sae"], vdd, rise)
        out1 = value_at(time, waves["out1_n"], moment)
        out0 = value_at(time, waves["out0_n"], moment)
        if out1 < half < out0:
            decision = 1
        elif out0 < half < out1:
            decision = 0
        else:
            raise ReadpathError(
                f"undecidable read at {rise * 1e9:.3f} ns: out1_n {out1:.3f} V, out0_n {out0:.3f} V"
            )
        reads.append((rise, dv, decision))
    return reads


def staircase_offset(steps):
    """Input difference where the decision turns from 0 to 1, midway between steps."""
    if len(steps) < 2:
        raise ReadpathError(f"staircase has {len(steps)} steps, needs at least two")
    dvs = np.array([dv for dv, _ in steps])
    decisions = [decision for _, decision in steps]

    rising = np.all(np.diff(dvs) > 0)
    if not rising and not np.all(np.diff(dvs) < 0):
        raise ReadpathError("staircase input difference is not monotonic")

    flips = [index for index in range(len(steps) - 1) if decisions[index] != decisions[index + 1]]
    if not flips:
        raise ReadpathError(f"staircase never changes decision (all {decisions[0]})")
    if len(flips) > 1:
        raise ReadpathError(f"staircase decision changes {len(flips)} times")

    index = flips[0]
    low, high = (index, index + 1) if rising else (index + 1, index)
    if decisions[low] != 0 or decisions[high] != 1:
        raise ReadpathError("staircase decision falls from 1 to 0 as the input difference rises")
    return 0.5 * (dvs[index] + dvs[index + 1])


def evaluate(folder):
    vdd, plan = read_plan(os.path.join(folder, PLAN_NAME))
    time, waves = read_waves(os.path.join(folder, DATA_NAME))
    reads = measure_reads(time, waves, vdd)
    if len(reads) != len(plan):
        raise ReadpathError(f"plan lists {len(plan)} reads, data holds {len(reads)} sense enables")

    zeros = [dv for (_, dv, _), kind in zip(reads, plan) if kind == 0]
    ones = [dv for (_, dv, _), kind in zip(reads, plan) if kind == 1]
    steps = [(dv, decision) for (_, dv, decision), kind in zip(reads, plan) if kind == "stair"]
    if not zeros or not ones:
        raise ReadpathError("plan needs at least one 'read 0' and one 'read 1'")
    errors = sum(1 for (_, _, decision), kind in zip(reads, plan) if kind in (0, 1) and decision != kind)

    offset = staircase_offset(steps)

    # The worst read of each kind sets its margin.
    dv0 = max(zeros)
    dv1 = min(ones)
    return {
        "offset_mv": 1e3 * offset,
        "margin_mv": 1e3 * (offset - dv0),
        "margin1_mv": 1e3 * (dv1 - offset),
        "swing0_mv": -1e3 * dv0,
        "swing1_mv": 1e3 * dv1,
        "errors": errors,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures = evaluate(folder)
    except ReadpathError as error:
        print(f"readpath_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

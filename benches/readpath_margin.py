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
VECTORS = ("sae", "rbl", "ref", "out1_n", "out0_n", "pre_n")
COLUMNS = 2 * len(VECTORS)
HIGH_FRACTION = 0.9

# Precharge ends when pre_n leaves ground by a tenth of the supply. Both lines
# must sit within 10 mV of the supply there, about a tenth of the smallest
# swing at sense enable, or the read does not start from a precharged state.
RELEASE_FRACTION = 0.1
PRECHARGE_TOLERANCE = 10e-3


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
            elif words == ["search"]:
                reads.append("search")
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

def precharge_start(time, waves, vdd, rise, previous):
    """rbl and ref where the precharge before this sense enable let go."""
    releases = crossings(time, waves["pre_n"], RELEASE_FRACTION * vdd, rising=True)
    releases = releases[(releases > previous) & (releases < rise)]
    if not len(releases):
        raise ReadpathError(f"no precharge release before the read at {rise * 1e9:.3f} ns")
    moment = releases[-1]
    rbl = value_at(time, waves["rbl"], moment)
    ref = value_at(time, waves["ref"], moment)
    for name, value in (("rbl", rbl), ("ref", ref)):
        if abs(value - vdd) > PRECHARGE_TOLERANCE:
            raise ReadpathError(
                f"{name} at {value:.4f} V, not at the {vdd:.4f} V supply, when precharge ends at {moment * 1e9:.3f} ns"
            )
    return moment, rbl, ref


def measure_reads(time, waves, vdd):
    half = vdd / 2
    reads = []
    previous = -math.inf
    for rise in crossings(time, waves["sae"], half, rising=True):
        release, rbl_start, ref_start = precharge_start(time, waves, vdd, rise, previous)
        previous = rise
        print(
            f"read {len(reads) + 1}: precharge ends at {release * 1e9:.3f} ns, rbl {rbl_start:.4f} V, ref {ref_start:.4f} V",
            file=sys.stderr,
        )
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
        reads.append((rise, dv, decision, rbl_start - vdd, ref_start - vdd))
    return reads


def search_offset(steps):
    """Input difference midway between the closest reads decided 0 and 1."""
    zeros = [dv for dv, decision in steps if decision == 0]
    ones = [dv for dv, decision in steps if decision == 1]
    if not zeros or not ones:
        raise ReadpathError(f"search reads never change decision (all {steps[0][1] if steps else 'absent'})")
    below = max(zeros)
    above = min(ones)
    if below >= above:
        raise ReadpathError(
            f"search decisions overlap: 0 at {1e3 * below:.1f} mV, 1 at {1e3 * above:.1f} mV"
        )
    return 0.5 * (below + above), above - below


def evaluate(folder):
    vdd, plan = read_plan(os.path.join(folder, PLAN_NAME))
    time, waves = read_waves(os.path.join(folder, DATA_NAME))
    reads = measure_reads(time, waves, vdd)
    if len(reads) != len(plan):
        raise ReadpathError(f"plan lists {len(plan)} reads, data holds {len(reads)} sense enables")

    zeros = [dv for (_, dv, _, _, _), kind in zip(reads, plan) if kind == 0]
    ones = [dv for (_, dv, _, _, _), kind in zip(reads, plan) if kind == 1]
    steps = [(dv, decision) for (_, dv, decision, _, _), kind in zip(reads, plan) if kind == "search"]
    if not zeros or not ones:
        raise ReadpathError("plan needs at least one 'read 0' and one 'read 1'")
    errors = sum(1 for (_, _, decision, _, _), kind in zip(reads, plan) if kind in (0, 1) and decision != kind)
    rbl_start = max((read[3] for read in reads), key=abs)
    ref_start = max((read[4] for read in reads), key=abs)

    offset, step = search_offset(steps)

    # The worst read of each kind sets its margin.
    dv0 = max(zeros)
    dv1 = min(ones)
    return {
        "offset_mv": 1e3 * offset,
        "offset_step_mv": 1e3 * step,
        "margin_mv": 1e3 * (offset - dv0),
        "margin1_mv": 1e3 * (dv1 - offset),
        "swing0_mv": -1e3 * dv0,
        "swing1_mv": 1e3 * dv1,
        "errors": errors,
        "rbl_start_mv": 1e3 * rbl_start,
        "ref_start_mv": 1e3 * ref_start,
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

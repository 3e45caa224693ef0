#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

import staircase
from staircase import SETTLE, WaveError, find_arrivals

# SCHEDULE
FIRST_NS = 500.0
SLOT_NS = 80.0  # one pair or one reference count a slot
RANGE_PAUSE_NS = 200.0  # range changes in this pause
REFERENCE_EVERY = 4  # pairs between reference counts
WIDTH_NS = 0.5
EDGE_NS = 0.1

# MEASUREMENT
PAIR_WINDOW = 30e-9  # arrivals closer than this belong to one slot (s)
AFTER = 70e-9  # level after a slot, sampled this long after its first arrival (s)
WHOLE = 0.1  # largest distance from a whole number of steps (LSB)
SECOND_STEP = 1.5  # a pair's second step is timed where the level passes 1.5 single steps


def spacings():
    fine = [2.0 + 0.25 * index for index in range(33)]
    return [0.0, 1.0, 1.5] + fine + [float(value) for value in range(11, 26)]


def schedule():
    """Arrival times in ns of one range, the reference counts between groups of pairs."""
    slots = []
    for index, spacing in enumerate(spacings()):
        if index % REFERENCE_EVERY == 0:
            slots.append([0.0])
        slots.append([0.0] if spacing == 0 else [0.0, spacing])
    slots.append([0.0])
    return slots


def pulse(start_ns):
    rise = start_ns - EDGE_NS / 2
    fall = rise + WIDTH_NS
    points = [(rise, 0.0), (rise + EDGE_NS, 1.0), (fall, 1.0), (fall + EDGE_NS, 0.0)]
    return " ".join(f"{time_ns:.2f}n {volts:g}" for time_ns, volts in points)


def write_pwl(path):
    slots = schedule()
    times = []
    start = FIRST_NS
    for _ in ("fine", "coarse"):
        for slot in slots:
            times += [start + offset for offset in slot]
            start += SLOT_NS
        start += RANGE_PAUSE_NS
    coarse_start = FIRST_NS + len(slots) * SLOT_NS + RANGE_PAUSE_NS
    lines = [
        f"* generated file, do not edit: python3 tools/pairs.py pwl {path}",
        f"* {len(slots)} slots of {SLOT_NS:g} ns a range, fine from {FIRST_NS:g} ns, coarse from {coarse_start:g} ns",
        f"* last slot ends at {start - RANGE_PAUSE_NS:g} ns",
        "vtrig trig 0 pwl(",
        "+ 0 0",
    ]
    lines += [f"+ {pulse(time_ns)}" for time_ns in times]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


# READING

def read_wave(name, needed):
    """The staircase reader, after dropping samples that repeat the time before them.

    A long run can write two time points that differ below the printed precision, and those
    carry no information of their own.
    """
    path = Path(name)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}")
    kept = lines[:1]
    last = -np.inf
    for line in lines[1:]:
        fields = line.split()
        try:
            time = float(fields[0])
        except (IndexError, ValueError):
            kept.append(line)
            continue
        if time > last:
            kept.append(line)
            last = time
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / path.name
        copy.write_text("\n".join(kept) + "\n")
        wave = staircase.read_wave(copy, needed)
    wave["path"] = path
    return wave


# SLOTS

def group(arrivals):
    slots = [[arrivals[0]]]
    for arrival in arrivals[1:]:
        if arrival - slots[-1][0] < PAIR_WINDOW:
            slots[-1].append(arrival)
        else:
            slots.append([arrival])
    if any(len(slot) > 2 for slot in slots):
        raise WaveError("a slot has more than two arrivals")
    return slots


def slot_steps(wave, slots):
    starts = np.array([slot[0] for slot in slots])
    if np.any(np.diff(starts) <= AFTER) or wave["time"][-1] < starts[-1] + AFTER:
        raise WaveError(f"{wave['path']} leaves less than {AFTER * 1e9:g} ns after a slot")
    before = np.interp(starts - SETTLE, wave["time"], wave["int"])
    after = np.interp(starts + AFTER, wave["time"], wave["int"])
    return after - before


def second_step_time(wave, slot, before, lsb):
    """Time from a pair's first arrival to the middle of its second step."""
    window = (wave["time"] > slot[0]) & (wave["time"] < slot[0] + AFTER)
    above = np.flatnonzero(wave["int"][window] >= before + SECOND_STEP * lsb)
    if len(above) == 0:
        return np.nan
    return wave["time"][window][above[0]] - slot[0]


def measure_range(slots, steps, name, wave=None):
    single = np.array([len(slot) == 1 for slot in slots])
    if single.sum() < 2:
        raise WaveError(f"the {name} range has fewer than two single counts")
    positions = np.arange(len(slots))

    # LSB at each slot, interpolated between the neighbouring single counts
    lsb = np.interp(positions, positions[single], steps[single])
    if np.any(lsb <= 0):
        raise WaveError(f"the {name} range has a single count that does not step up")

    pairs = ~single
    if not pairs.any():
        raise WaveError(f"the {name} range has no pairs")
    counted = steps[pairs] / lsb[pairs]
    spacing_ns = np.array([(slot[1] - slot[0]) * 1e9 for slot in np.array(slots, dtype=object)[pairs]])
    distance = np.abs(counted - np.round(counted))

    # smallest spacing from which every pair counts two whole steps
    whole_two = (np.round(counted) == 2) & (distance <= WHOLE)

    order = np.argsort(spacing_ns)
    dead_time = np.nan
    for index in range(len(order) - 1, -1, -1):
        if not whole_two[order[index]]:
            break
        dead_time = spacing_ns[order[index]]
    figures = {
        "lsb_mv": steps[single].mean() * 1e3,
        "partial_steps": int(np.count_nonzero(distance > WHOLE)),
        "worst_lsb": distance.max(),
        "dead_time_ns": dead_time,
        "pairs": int(pairs.sum()),
    }

    # A pair that arrives inside the coarse wait is deferred, so its second step comes late.
    if wave is not None:
        second = np.nan
        if whole_two.any():
            pair_slots = [slot for slot, flag in zip(slots, pairs) if flag]
            before = np.interp([slot[0] - SETTLE for slot in pair_slots], wave["time"], wave["int"])
            times = [second_step_time(wave, slot, level, step)
                     for slot, level, step, whole in zip(pair_slots, before, lsb[pairs], whole_two) if whole]
            second = np.nanmax(times) if not np.all(np.isnan(times)) else np.nan
        figures["second_step_ns"] = second * 1e9
    return figures


def load_slots(name):
    wave = read_wave(name, ("int", "range"))
    arrivals = find_arrivals(wave["time"], wave["trig"])
    if len(arrivals) < 3:
        raise WaveError(f"{wave['path']} has {len(arrivals)} arrivals")
    slots = group(arrivals)
    return wave, slots, slot_steps(wave, slots)


def coarse_slots(wave, slots):
    """Which slots start in the coarse range, and the range level that splits them."""
    select = wave["range"]
    threshold = (select.min() + select.max()) / 2
    coarse = np.array([np.interp(slot[0], wave["time"], select) > threshold for slot in slots])
    if coarse.all() or not coarse.any():
        raise WaveError(f"{wave['path']} has slots in one range only")
    return coarse, threshold


def measure(name, top=None):
    wave, slots, steps = load_slots(name)
    coarse, threshold = coarse_slots(wave, slots)

    fine = measure_range([slot for slot, flag in zip(slots, coarse) if not flag], steps[~coarse], "fine")
    rough = measure_range([slot for slot, flag in zip(slots, coarse) if flag], steps[coarse], "coarse", wave)
    if np.isnan(fine["dead_time_ns"]):
        raise WaveError("no fine pair counted two whole steps at the widest spacing")

    figures = dict(fine)
    if top is not None:
        # The top run holds the fine sweep alone, from the top of the staircase.
        top_wave, top_slots, top_steps = load_slots(top)
        if top_wave["range"].max() > threshold:
            raise WaveError(f"{top_wave['path']} is not in the fine range")
        high = measure_range(top_slots, top_steps, "top fine")
        if np.isnan(high["dead_time_ns"]):
            raise WaveError("no fine pair at the top counted two whole steps at the widest spacing")
        figures["partial_steps"] = fine["partial_steps"] + high["partial_steps"]
        figures["worst_lsb"] = max(fine["worst_lsb"], high["worst_lsb"])
        figures["dead_time_ns"] = max(fine["dead_time_ns"], high["dead_time_ns"])
        for key in ("lsb_mv", "partial_steps", "worst_lsb", "dead_time_ns", "pairs"):
            figures[f"bottom_{key}"] = fine[key]
            figures[f"top_{key}"] = high[key]
    for key, value in rough.items():
        figures[f"coarse_{key}"] = value
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Count whole steps of close avalanche pairs.")
    modes = parser.add_subparsers(dest="mode", required=True)
    sub = modes.add_parser("measure")
    sub.add_argument("file")
    sub.add_argument("--top", help="fine sweep from the top of the staircase")
    sub = modes.add_parser("pwl")
    sub.add_argument("file")
    args = parser.parse_args(argv)

    if args.mode == "pwl":
        write_pwl(args.file)
        return 0
    try:
        figures = measure(args.file, args.top)
    except WaveError as error:
        print(f"pairs: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

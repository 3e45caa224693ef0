#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

import staircase
from staircase import LONGEST_WAIT_NS, SETTLE, WaveError, falls, find_arrivals

# SCHEDULE
FIRST_NS = 500.0
FINE_SLOT_NS = 80.0  # one pair or one reference count a slot
COARSE_SLOT_NS = 2 * LONGEST_WAIT_NS + 10.0  # the held second count opens a wait of its own
RANGE_PAUSE_NS = 200.0  # range changes in this pause
REFERENCE_EVERY = 4  # pairs between reference counts
WIDTH_NS = 0.5
EDGE_NS = 0.1

# MEASUREMENT
PAIR_WINDOW = 30e-9  # arrivals closer than this belong to one slot (s)
AFTER = 70e-9  # level after a fine slot, sampled this long after its first arrival (s)
COARSE_AFTER = (LONGEST_WAIT_NS + 30.0) * 1e-9  # a count held for the longest wait, then settled (s)
WHOLE = 0.1  # largest distance from a whole number of steps (LSB)
SECOND_STEP = 1.5  # a pair's second step is timed where the level passes 1.5 single steps
HELD = 0.5e-9  # a second count that starts this much later than a direct one was held (s)
TABLE = "second_step.csv"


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
    starts = {}
    for name, slot_ns in (("fine", FINE_SLOT_NS), ("coarse", COARSE_SLOT_NS)):
        starts[name] = start
        for slot in slots:
            times += [start + offset for offset in slot]
            start += slot_ns
        start += RANGE_PAUSE_NS
    lines = [
        f"* generated file, do not edit: python3 tools/pairs.py pwl {path}",
        f"* {len(slots)} slots a range, fine from {starts['fine']:g} ns in slots of {FINE_SLOT_NS:g} ns, "
        f"coarse from {starts['coarse']:g} ns in slots of {COARSE_SLOT_NS:g} ns",
        f"* last slot ends at {start - RANGE_PAUSE_NS:g} ns",
        *trig_source(times),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def trig_source(times_ns):
    """The trigger source's lines, one pulse at each time in ns."""
    return ["vtrig trig 0 pwl(", "+ 0 0", *[f"+ {pulse(time_ns)}" for time_ns in times_ns], "+ )"]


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


def slot_steps(wave, slots, after=AFTER):
    """Step of each slot, with the level after it read at after (s), one figure or one a slot."""
    starts = np.array([slot[0] for slot in slots])
    after = np.broadcast_to(np.asarray(after, dtype=float), starts.shape)
    if np.any(np.diff(starts) <= after[:-1]) or wave["time"][-1] < starts[-1] + after[-1]:
        raise WaveError(f"{wave['path']} leaves less than {after.max() * 1e9:g} ns after a slot")
    before = np.interp(starts - SETTLE, wave["time"], wave["int"])
    later = np.interp(starts + after, wave["time"], wave["int"])
    return later - before


def passing_time(wave, start, level, after=AFTER):
    """First time (s) after start and within after of it at which int reaches level, else nan."""
    window = (wave["time"] > start) & (wave["time"] < start + after)
    above = np.flatnonzero(wave["int"][window] >= level)
    if len(above) == 0:
        return np.nan
    return wave["time"][window][above[0]]


def second_step_time(wave, slot, before, lsb, after=AFTER):
    """Time from a pair's first arrival to the middle of its second step."""
    return passing_time(wave, slot[0], before + SECOND_STEP * lsb, after) - slot[0]


def held_waits(wave, slots, after):
    """Wait of each pair, from its first avalanche to the hold fall that starts a held second count.

    A direct count's hold falls one latency after its avalanche, the median over the first
    counts. A pair with no second hold fall, or whose second count starts within HELD of that
    latency, was not held and has no wait.
    """
    found = falls(wave["time"], wave["hold"])
    inside = []
    for slot in slots:
        slot_falls = found[(found > slot[0]) & (found < slot[0] + after)]
        if len(slot_falls) == 0 or len(slot_falls) > 2:
            raise WaveError(f"{wave['path']} has {len(slot_falls)} hold falls in the slot at {slot[0] * 1e9:.1f} ns")
        inside.append(slot_falls)
    latency = np.median([slot_falls[0] - slot[0] for slot, slot_falls in zip(slots, inside)])
    waits = []
    for slot, slot_falls in zip(slots, inside):
        held = len(slot_falls) == 2 and slot_falls[1] - slot[1] > latency + HELD
        waits.append(slot_falls[1] - slot[0] if held else np.nan)
    return np.array(waits)


def measure_range(slots, steps, name, wave=None, after=AFTER):
    """Figures of one range, and the second step of each pair over the local single step by spacing.

    With a wave the coarse figures are added: the latest second step, the wait and the worst
    held pair.
    """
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
    pair_slots = [slot for slot, flag in zip(slots, pairs) if flag]
    counted = steps[pairs] / lsb[pairs]
    spacing_ns = np.array([(slot[1] - slot[0]) * 1e9 for slot in pair_slots])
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
    curve = list(zip(spacing_ns[order], counted[order] - 1))

    # A pair that arrives inside the coarse wait is deferred, so its second step comes late.
    if wave is not None:
        second = np.nan
        if whole_two.any():
            before = np.interp([slot[0] - SETTLE for slot in pair_slots], wave["time"], wave["int"])
            times = [second_step_time(wave, slot, level, step, after)
                     for slot, level, step, whole in zip(pair_slots, before, lsb[pairs], whole_two) if whole]
            second = np.nanmax(times) if not np.all(np.isnan(times)) else np.nan
        figures["second_step_ns"] = second * 1e9

        # The held pairs alone, which the wait sets. The distance over every pair stays under
        # its own name.
        waits = held_waits(wave, pair_slots, after)
        held = ~np.isnan(waits)
        figures["worst_all_lsb"] = figures.pop("worst_lsb")
        figures["wait_ns"] = waits[held].max() * 1e9 if held.any() else np.nan
        figures["worst_lsb"] = distance[held].max() if held.any() else np.nan
        figures["held_pairs"] = int(held.sum())
    return figures, curve


def load_slots(name, needed=("int", "range")):
    wave = read_wave(name, needed)
    arrivals = find_arrivals(wave["time"], wave["trig"])
    if len(arrivals) < 3:
        raise WaveError(f"{wave['path']} has {len(arrivals)} arrivals")
    return wave, group(arrivals)


def coarse_slots(wave, slots):
    """Which slots start in the coarse range, and the range level that splits them."""
    select = wave["range"]
    threshold = (select.min() + select.max()) / 2
    coarse = np.array([np.interp(slot[0], wave["time"], select) > threshold for slot in slots])
    if coarse.all() or not coarse.any():
        raise WaveError(f"{wave['path']} has slots in one range only")
    return coarse, threshold


def write_table(path, curves):
    lines = ["range,spacing_ns,second_over_isolated"]
    for name, curve in curves.items():
        lines += [f"{name},{spacing:g},{second:.5f}" for spacing, second in curve]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(name, top=None):
    """Figures of the pair sweeps, and the second-step table written beside the first file."""
    wave, slots = load_slots(name, ("int", "range", "hold"))
    coarse, threshold = coarse_slots(wave, slots)
    steps = slot_steps(wave, slots, np.where(coarse, COARSE_AFTER, AFTER))

    fine, fine_curve = measure_range([slot for slot, flag in zip(slots, coarse) if not flag], steps[~coarse], "fine")
    rough, coarse_curve = measure_range([slot for slot, flag in zip(slots, coarse) if flag], steps[coarse],
                                        "coarse", wave, COARSE_AFTER)
    if np.isnan(fine["dead_time_ns"]):
        raise WaveError("no fine pair counted two whole steps at the widest spacing")
    curves = {"fine_bottom": fine_curve}

    figures = dict(fine)
    if top is not None:
        # The top run holds the fine sweep alone, from the top of the staircase.
        top_wave, top_slots = load_slots(top)
        if top_wave["range"].max() > threshold:
            raise WaveError(f"{top_wave['path']} is not in the fine range")
        high, curves["fine_top"] = measure_range(top_slots, slot_steps(top_wave, top_slots), "top fine")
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
    curves["coarse"] = coarse_curve
    write_table(wave["path"].parent / TABLE, curves)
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

#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

CINT = 1.4e-12  # integration capacitor (F)
SETTLE = 0.5e-9  # level sampled this long before an arrival (s)
HOLD_START = 1e-6  # droop hold begins this long after the last arrival (s)
TAIL = 64  # steps in the tail mean
LONGEST_WAIT_NS = 40.0  # coarse wait at its longest corner, which every coarse spacing allows for


class WaveError(Exception):
    pass


# READING

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    """Figures printed as name = number, by a bench, a post script or a command."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def short_name(vector):
    match = re.fullmatch(r"v\((.*)\)", vector, re.IGNORECASE)
    inner = match.group(1) if match else vector
    return inner.rsplit(".", 1)[-1].lower()


def read_wave(name, needed):
    path = Path(name)
    if not path.is_absolute():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}")

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty")
    header = lines[0]
    if header[0].lower() != "time":
        raise WaveError(f"{path} has no header line starting with time")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveError(f"{path} line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path} line {number} has a non-numeric field")
    data = np.array(rows).reshape(-1, len(header))
    if len(data) < 2:
        raise WaveError(f"{path} has fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} has a non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path} has time that does not increase")

    names = [short_name(vector) for vector in header[1:]]
    wave = {"time": data[:, 0], "path": path}
    for column in ("trig",) + tuple(needed):
        if names.count(column) != 1:
            found = "no" if column not in names else "more than one"
            raise WaveError(f"{path} has {found} {column} column")
        wave[column] = data[:, 1 + names.index(column)]
    return wave


# ARRIVALS AND LEVELS

def falls(time, signal):
    """Times at which signal falls through the midpoint of its range, interpolated."""
    threshold = (signal.min() + signal.max()) / 2
    index = np.flatnonzero((signal[:-1] >= threshold) & (signal[1:] < threshold))
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def find_arrivals(time, trig):
    threshold = (trig.min() + trig.max()) / 2
    rising = np.flatnonzero((trig[:-1] < threshold) & (trig[1:] >= threshold))
    fraction = (threshold - trig[rising]) / (trig[rising + 1] - trig[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def load(name, needed, counts):
    wave = read_wave(name, needed)
    arrivals = find_arrivals(wave["time"], wave["trig"])
    if len(arrivals) < 2:
        raise WaveError(f"{wave['path']} has {len(arrivals)} arrivals, at least 2 are needed")
    if counts is not None and len(arrivals) != counts:
        raise WaveError(f"{wave['path']} has {len(arrivals)} arrivals, expected {counts}")
    return wave, arrivals


def sample_levels(wave, column, arrivals):
    times = np.append(arrivals - SETTLE, wave["time"][-1])
    return np.interp(times, wave["time"], wave[column])


def mean_step(levels):
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def positive(value, what):
    if not value > 0:
        raise WaveError(f"{what} is {value:.4g}, a positive step is needed")
    return value


def count_miscounts(wave, arrivals, step):
    # A staircase that does not rise has counted nothing, so every step is
    # taken as a miscount instead of dividing by a step of the wrong sign.
    if step <= 0:
        return len(arrivals)
    ratio = np.diff(sample_levels(wave, "col", arrivals)) / step
    return int(np.count_nonzero((ratio < 0.5) | (ratio >= 1.5)))


def linearity(levels, step):
    line = levels[0] + step * np.arange(len(levels))
    inl = np.max(np.abs(levels - line)) / step
    dnl = np.max(np.abs(np.diff(levels) / step - 1))
    return inl, dnl


# MODES

def run_count(args):
    wave, arrivals = load(args.file, ("int", "col"), args.counts)
    levels = sample_levels(wave, "int", arrivals)
    step = positive(mean_step(levels), "mean step")
    inl, dnl = linearity(levels, step)
    return {
        "step_mv": step * 1e3,
        "tail_step_mv": np.diff(levels)[-TAIL:].mean() * 1e3,
        "top_v": levels[-1],
        "start_v": levels[0],
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "miscounts": count_miscounts(wave, arrivals, step),
    }


def run_dnl(args):
    wave, arrivals = load(args.file, ("int",), args.counts)
    levels = sample_levels(wave, "int", arrivals)
    step = positive(mean_step(levels), "mean step")
    return {"dnl_lsb": linearity(levels, step)[1], "step_mv": step * 1e3}


def run_step(args):
    wave, arrivals = load(args.file, ("int", "col"), args.counts)
    step = mean_step(sample_levels(wave, "int", arrivals))
    return {"step_mv": step * 1e3, "miscounts": count_miscounts(wave, arrivals, step)}


def find_groups(coarse):
    edges = np.flatnonzero(np.diff(coarse.astype(int))) + 1
    return list(zip(np.concatenate(([0], edges)), np.concatenate((edges, [len(coarse)]))))


def group_levels(wave, arrivals, start, end, threshold):
    """Int before the second count of a group and one spacing after its last count."""
    times = arrivals[start:end]
    if len(times) < 2:
        raise WaveError(f"{wave['path']} has a single arrival at {times[0] * 1e9:.1f} ns "
                        "between two range changes, at least 2 are needed")

    # The last count is read one spacing after its arrival, so the range change and the pause
    # that follow it stay out of the group's steps.
    finish = times[-1] + np.median(np.diff(times)) - SETTLE
    if end < len(arrivals) and finish >= arrivals[end] - SETTLE:
        raise WaveError(f"{wave['path']} has no pause after the group ending at {times[-1] * 1e9:.1f} ns")
    if finish > wave["time"][-1]:
        raise WaveError(f"{wave['path']} ends less than one spacing after its last arrival")
    inside = (wave["time"] >= times[0] - SETTLE) & (wave["time"] <= finish)
    selected = wave["range"][inside] > threshold
    if selected.any() and not selected.all():
        raise WaveError(f"{wave['path']} changes range within one spacing of the group "
                        f"starting at {times[0] * 1e9:.1f} ns")
    return np.interp([times[1] - SETTLE, finish], wave["time"], wave["int"])


def run_coarse(args):
    wave, arrivals = load(args.file, ("int", "range"), args.counts)
    select = wave["range"]
    threshold = (select.min() + select.max()) / 2
    coarse = np.interp(arrivals, wave["time"], select) > threshold
    if coarse.all() or not coarse.any():
        raise WaveError(f"{wave['path']} has steps in one range only")
    groups = find_groups(coarse)
    if args.groups is not None and len(groups) != args.groups:
        raise WaveError(f"{wave['path']} has {len(groups)} range groups, expected {args.groups}")

    # GROUP MEANS
    # The first count of a group follows a pause or carries the other range's residual, so it
    # is left out. Both means pool the steps of every group in their range.
    rise = {False: 0.0, True: 0.0}
    steps = {False: 0, True: 0}
    bottom = None
    for start, end in groups:
        low, top = group_levels(wave, arrivals, start, end, threshold)
        in_coarse = bool(coarse[start])
        rise[in_coarse] += top - low
        steps[in_coarse] += end - start - 1
        if not in_coarse and (bottom is None or low < bottom[0]):
            bottom = (low, (top - low) / (end - start - 1))

    fine_step = positive(rise[False] / steps[False], "mean fine step")
    coarse_step = positive(rise[True] / steps[True], "mean coarse step")
    bottom_step = positive(bottom[1], "mean step of the bottom fine group")
    return {
        "fine_step_mv": fine_step * 1e3,
        "coarse_step_mv": coarse_step * 1e3,
        "ratio": coarse_step / fine_step,
        "ratio_bottom": coarse_step / bottom_step,
        "groups": len(groups),
    }


def run_ripple(args):
    quiet, quiet_arrivals = load(args.quiet, ("int",), args.counts)
    lsb = positive(mean_step(sample_levels(quiet, "int", quiet_arrivals)), "quiet mean step")
    shifts = []
    for name in args.phases:
        wave, arrivals = load(name, ("int",), args.counts)
        if len(arrivals) != len(quiet_arrivals):
            raise WaveError(f"{wave['path']} has {len(arrivals)} arrivals, quiet run has {len(quiet_arrivals)}")
        shifts.append(abs(wave["int"][-1] - quiet["int"][-1]) / lsb)

    figures = {"shift_lsb": max(shifts)}
    for index, shift in enumerate(shifts, start=1):
        figures[f"shift_lsb_phase{index}"] = shift
    return figures


def run_droop(args):
    droops = []
    leaks = []
    for name in args.files:
        wave, arrivals = load(name, ("int",), args.counts)
        time = wave["time"]
        hold_start = arrivals[-1] + HOLD_START
        hold = time[-1] - hold_start
        if hold <= 0:
            raise WaveError(f"{wave['path']} ends less than 1 us after its last arrival")

        # The count staircase ends where the hold begins, not at the last sample.
        held = np.interp(hold_start, time, wave["int"])
        first = np.interp(arrivals[0] - SETTLE, time, wave["int"])
        lsb = positive((held - first) / len(arrivals), f"mean step of {wave['path']}")
        change = abs(wave["int"][-1] - held)
        droops.append(change / lsb)
        leaks.append(change * CINT / hold)

    figures = {"droop_lsb": max(droops)}
    for index, droop in enumerate(droops, start=1):
        figures[f"droop_lsb_run{index}"] = droop
    figures["leak_pa"] = max(leaks) * 1e12
    return figures


# COMMAND LINE

def parse(argv):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--counts", type=int, help="fail unless exactly this many arrivals are found")
    parser = argparse.ArgumentParser(description="Measure the count staircase in ngspice wrdata files.")
    modes = parser.add_subparsers(dest="mode", required=True)

    for mode, run in (("count", run_count), ("dnl", run_dnl), ("step", run_step), ("coarse", run_coarse)):
        sub = modes.add_parser(mode, parents=[common])
        sub.add_argument("file")
        sub.set_defaults(run=run)
        if mode == "coarse":
            sub.add_argument("--groups", type=int, help="fail unless exactly this many range groups are found")

    sub = modes.add_parser("ripple", parents=[common])
    sub.add_argument("quiet")
    sub.add_argument("phases", nargs="+")
    sub.set_defaults(run=run_ripple)

    sub = modes.add_parser("droop", parents=[common])
    sub.add_argument("files", nargs="+")
    sub.set_defaults(run=run_droop)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        figures = args.run(args)
    except WaveError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

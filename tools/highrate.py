#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import staircase
from staircase import WaveError

ROOT = Path(__file__).resolve().parent.parent
RATES_MHZ = (30, 100)


# TRAIN

def read_train(path):
    """Photon times (s) and the train's duration (s) from the header of a generated train."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    photons = []
    duration = None
    for line in path.read_text().splitlines():
        if not line.startswith("*"):
            continue
        match = re.match(r"\* photon (\S+)$", line)
        if match:
            photons.append(float(match.group(1)) * 1e-9)
        match = re.search(r"for (\S+) ns,", line)
        if match:
            duration = float(match.group(1)) * 1e-9
    if not photons or duration is None:
        raise WaveError(f"{path} lists no photons or no duration")
    return np.array(photons), duration


def non_paralyzable(photons, dead_time):
    counts = 0
    free = -math.inf
    for time in photons:
        if time >= free:
            counts += 1
            free = time + dead_time
    return counts


def paralyzable(photons, dead_time):
    # Every photon restarts the dead time, counted or not.
    counts = 0
    last = -math.inf
    for time in photons:
        if time - last >= dead_time:
            counts += 1
        last = time
    return counts


# CHANNEL

def count_sequences(name, train):
    """Counts of the channel as falls of hold, and the photons of the train."""
    wave = staircase.read_wave(name, ("hold",))
    photons, duration = read_train(train)
    hold = wave["hold"]
    threshold = (hold.min() + hold.max()) / 2
    falls = np.count_nonzero((hold[:-1] >= threshold) & (hold[1:] < threshold))
    if wave["time"][-1] < photons[-1] + 50e-9:
        raise WaveError(f"{wave['path']} ends before the last photon has been counted")
    return {
        "photons": len(photons),
        "counts": int(falls),
        "rate_in_mhz": len(photons) / duration * 1e-6,
        "rate_counted_mhz": falls / duration * 1e-6,
    }


# TABLE

def read_figures(path):
    try:
        return staircase.parse_figures(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}")


def results(folder, corner):
    """Dead time of the model run, and each train's photons, channel counts and both responses."""
    model = read_figures(Path(folder) / "spec" / "model" / corner / "command.log")
    if "dead_time_ns" not in model:
        raise WaveError(f"the model run at {corner} printed no dead_time_ns")
    dead_time = model["dead_time_ns"] * 1e-9
    trains = []
    for rate in RATES_MHZ:
        channel = read_figures(Path(folder) / "spec" / f"highrate_{rate}" / corner / "post.log")
        if "counts" not in channel:
            raise WaveError(f"the highrate_{rate} run at {corner} printed no counts")
        photons, duration = read_train(ROOT / "benches" / "pwl" / f"highrate_{rate}.inc")
        trains.append({
            "rate_mhz": rate,
            "photons": photons,
            "duration": duration,
            "counts": channel["counts"],
            "non-paralyzable": non_paralyzable(photons, dead_time),
            "paralyzable": paralyzable(photons, dead_time),
        })
    return dead_time, trains


def table(folder, corner):
    dead_time, trains = results(folder, corner)
    rows = [
        f"Dead time {dead_time * 1e9:g} ns from the model's pair sweep at {corner}.",
        "",
        "| train (Mcounts/s) | photons | channel counts | non-paralyzable | paralyzable | n/(1+nT) | n exp(-nT) |",
        "|---|---|---|---|---|---|---|",
    ]
    for train in trains:
        duration = train["duration"]
        rate_in = len(train["photons"]) / duration
        rows.append(
            f"| {train['rate_mhz']} | {len(train['photons'])} | {train['counts']:.0f} "
            f"| {train['non-paralyzable']} | {train['paralyzable']} "
            f"| {rate_in / (1 + rate_in * dead_time) * duration:.1f} "
            f"| {rate_in * math.exp(-rate_in * dead_time) * duration:.1f} |"
        )
    return "\n".join(rows)


def follows(folder, corner):
    """A sentence on the response that the channel follows at the highest rate."""
    dead_time, trains = results(folder, corner)
    train = max(trains, key=lambda entry: entry["rate_mhz"])
    channel = train["counts"]
    nearer, other = sorted(("non-paralyzable", "paralyzable"), key=lambda name: abs(train[name] - channel))
    return (
        f"The channel follows the {nearer} response: at {train['rate_mhz']} Mcounts/s it counts {channel:.0f} of "
        f"{len(train['photons'])} photons, against {train[nearer]} {nearer} and {train[other]} {other} "
        f"counts of the same train with T_dead = {dead_time * 1e9:g} ns. A photon that arrives while "
        "the anode recovers after the passive quench starts a new avalanche and restarts the recovery, "
        "so the channel is dead for longer than T_dead after a close pair."
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel counts of a Poisson train against both dead-time responses.")
    modes = parser.add_subparsers(dest="mode", required=True)
    sub = modes.add_parser("count")
    sub.add_argument("file")
    sub.add_argument("train")
    sub = modes.add_parser("table")
    sub.add_argument("folder")
    sub.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        if args.mode == "count":
            for name, value in count_sequences(args.file, args.train).items():
                print(f"{name} = {value:.6g}")
        else:
            print(table(args.folder, args.corner))
    except WaveError as error:
        print(f"highrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

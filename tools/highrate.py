#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import staircase
from staircase import WaveError

ROOT = Path(__file__).resolve().parent.parent
RATES_MHZ = (30, 100)
RESPONSES = ("nonparalyzable", "paralyzable")
MODEL_SOURCES = (ROOT / "model" / "bogtally.sv", ROOT / "model" / "bogtally_tb.sv")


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


def pwl_arrivals(path):
    """Rising edges (s) of the trig source in a PWL file."""
    numbers = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            numbers += [token for token in line[1:].split() if token not in ("(", ")")]
    if len(numbers) < 4 or len(numbers) % 2:
        raise WaveError(f"{path} holds no trig points")
    try:
        values = [float(token[:-1]) * 1e-9 if token.endswith("n") else float(token) for token in numbers]
    except ValueError:
        raise WaveError(f"{path} has a trig point that is not a number")
    return staircase.find_arrivals(np.array(values[0::2]), np.array(values[1::2]))


# MODEL

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder.resolve() / "bogtally.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "bogtally_tb", "-o", str(binary), *map(str, MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise WaveError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, name, plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True,
                            timeout=1200)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveError(f"the model failed in its {name} run; see {folder / name}.log")
    return staircase.parse_figures(result.stdout)


def model_counts(binary, params, arrivals, folder, name, response):
    """Counts that the model lands for avalanches at the given times (s), in the fine range."""
    (folder / f"{name}.txt").write_text("".join(f"{time * 1e9:.4f}\n" for time in arrivals))
    figures = run_model(binary, folder, f"{name}_{response}",
                        [f"+params={params}", "+mode=staircase", f"+arrivals={name}.txt",
                         f"+out={name}_{response}_stair.txt", f"+response={response}"])
    if "counts" not in figures:
        raise WaveError(f"the model printed no counts for {name}")
    return int(figures["counts"])


def model_response(binary, params, folder, rate_hz, response, events=20000, seed=1):
    """Photon and count rates (Hz) of the model on a seeded Poisson train in the fine range."""
    name = f"poisson_{rate_hz:.4g}_{response}"
    figures = run_model(binary, folder, name, [f"+params={params}", "+mode=poisson", f"+rate={rate_hz:.6g}",
                                               f"+events={events}", f"+seed={seed}", f"+response={response}"])
    if "rate_in_hz" not in figures or "rate_counted_hz" not in figures:
        raise WaveError(f"the model's Poisson run at {rate_hz:g} Hz printed no rates")
    return figures["rate_in_hz"], figures["rate_counted_hz"]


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
    """Dead time of the model run, and each train's photons, channel counts and model counts."""
    run = Path(folder) / "spec" / "model" / corner
    model = read_figures(run / "command.log")
    if "dead_time_ns" not in model:
        raise WaveError(f"the model run at {corner} printed no dead_time_ns")
    params = run / "model.params"
    if not params.exists():
        raise WaveError(f"the model run at {corner} wrote no model.params")
    dead_time = model["dead_time_ns"] * 1e-9
    work = Path(folder) / "trains"
    binary = compile_model(work)
    trains = []
    for rate in RATES_MHZ:
        channel = read_figures(Path(folder) / "spec" / f"highrate_{rate}" / corner / "post.log")
        if "counts" not in channel:
            raise WaveError(f"the highrate_{rate} run at {corner} printed no counts")
        train = ROOT / "benches" / "pwl" / f"highrate_{rate}.inc"
        photons, duration = read_train(train)
        arrivals = pwl_arrivals(train)
        entry = {
            "rate_mhz": rate,
            "photons": photons,
            "arrivals": arrivals,
            "duration": duration,
            "counts": channel["counts"],
        }
        for response in RESPONSES:
            entry[response] = model_counts(binary, params.resolve(), arrivals, work, f"train_{rate}", response)
        trains.append(entry)
    return dead_time, trains


def table(dead_time, trains, corner):
    rows = [
        f"Model at {corner} with its fine dead time of {dead_time * 1e9:g} ns from the pair sweep, on the "
        "arrivals of each train.",
        "",
        "| train (Mcounts/s) | photons | arrivals | channel counts | model, non-paralyzable | model, paralyzable "
        "| n/(1+nT) | n exp(-nT) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for train in trains:
        duration = train["duration"]
        rate_in = len(train["photons"]) / duration
        rows.append(
            f"| {train['rate_mhz']} | {len(train['photons'])} | {len(train['arrivals'])} | {train['counts']:.0f} "
            f"| {train['nonparalyzable']} | {train['paralyzable']} "
            f"| {rate_in / (1 + rate_in * dead_time) * duration:.1f} "
            f"| {rate_in * math.exp(-rate_in * dead_time) * duration:.1f} |"
        )
    return "\n".join(rows)


def follows(dead_time, trains):
    """A sentence on the response that the channel follows at the highest rate."""
    train = max(trains, key=lambda entry: entry["rate_mhz"])
    channel = train["counts"]
    nearer, other = sorted(RESPONSES, key=lambda name: abs(train[name] - channel))
    names = {"nonparalyzable": "non-paralyzable", "paralyzable": "paralyzable"}
    return (
        f"The channel follows the {names[nearer]} response: at {train['rate_mhz']} Mcounts/s it counts {channel:.0f} "
        f"of {len(train['photons'])} photons, against {train[nearer]} counts of the model in its {names[nearer]} "
        f"mode and {train[other]} in its {names[other]} mode on the same train with T_dead = "
        f"{dead_time * 1e9:g} ns. A photon that arrives while the anode recovers after the passive quench starts "
        "a new avalanche and restarts the recovery, so the channel is dead for longer than T_dead after a close pair."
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
            dead_time, trains = results(args.folder, args.corner)
            print(table(dead_time, trains, args.corner))
            print()
            print(follows(dead_time, trains))
    except (WaveError, OSError, subprocess.TimeoutExpired) as error:
        print(f"highrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

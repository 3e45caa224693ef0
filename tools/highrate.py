#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import staircase
from staircase import LONGEST_WAIT_NS, WaveError

ROOT = Path(__file__).resolve().parent.parent
RATES_MHZ = (30, 100)
COARSE_RATES_MHZ = (30, 100)
RESPONSES = ("nonparalyzable", "paralyzable")
NAMES = {"nonparalyzable": "non-paralyzable", "paralyzable": "paralyzable"}

# MEAN STEP
# A fine frame is the count bench's 512 arrivals and a coarse one the 128 that the coarse range
# puts on the same swing.
STEP_RATES_MHZ = (1, 10, 30)
STEP_FRAMES = {"fine": 512, "coarse": 128}
STEP_EVENTS = 2 ** 14
STEP_SEED = 1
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


def model_counts(binary, params, arrivals, folder, name, response, coarse=False):
    """Counts that the model lands for avalanches at the given times (s), in one range."""
    (folder / f"{name}.txt").write_text("".join(f"{time * 1e9:.4f}\n" for time in arrivals))
    figures = run_model(binary, folder, f"{name}_{response}",
                        [f"+params={params}", "+mode=staircase", f"+arrivals={name}.txt",
                         f"+out={name}_{response}_stair.txt", f"+response={response}", f"+range={int(coarse)}"])
    if "counts" not in figures:
        raise WaveError(f"the model printed no counts for {name}")
    return int(figures["counts"])


def poisson_figures(binary, params, folder, rate_hz, response, events, seed, coarse=False, frame=None):
    """Figures of the model's seeded Poisson run in one range."""
    name = f"poisson_{'coarse' if coarse else 'fine'}_{rate_hz:.4g}_{response}"
    plusargs = [f"+params={params}", "+mode=poisson", f"+rate={rate_hz:.6g}", f"+events={events}", f"+seed={seed}",
                f"+response={response}", f"+range={int(coarse)}"]
    if frame is not None:
        plusargs.append(f"+frame={frame}")
    figures = run_model(binary, folder, name, plusargs)
    for needed in ("rate_in_hz", "rate_counted_hz", "mean_step_v"):
        if needed not in figures:
            raise WaveError(f"the model's Poisson run at {rate_hz:g} Hz printed no {needed}")
    return figures


def model_response(binary, params, folder, rate_hz, response, events=20000, seed=1, coarse=False):
    """Photon and count rates (Hz) of the model on a seeded Poisson train."""
    figures = poisson_figures(binary, params, folder, rate_hz, response, events, seed, coarse)
    return figures["rate_in_hz"], figures["rate_counted_hz"]


def mean_steps(binary, params, folder):
    """The model's mean step (V) a count on seeded Poisson trains, by range and rate in Mcounts/s."""
    steps = {}
    for range_name, frame in STEP_FRAMES.items():
        for rate in STEP_RATES_MHZ:
            figures = poisson_figures(binary, params, folder, rate * 1e6, "nonparalyzable", STEP_EVENTS, STEP_SEED,
                                      coarse=range_name == "coarse", frame=frame)
            if not figures["mean_step_v"] > 0:
                raise WaveError(f"the model's {range_name} mean step at {rate} Mcounts/s is not positive")
            steps[(range_name, rate)] = figures["mean_step_v"]
    return steps


def write_mean_steps(path, steps):
    Path(path).write_text("".join(f"{range_name} {rate} {step * 1e3:.5f}\n" for (range_name, rate), step in steps.items()))


# RESPONSES
# A coarse count opens a wait W whose first T_dead loses avalanches, and the first avalanche of
# the rest is held to the end of the wait. The fine range is the case W = T_dead.

def held_rate(rate_hz, wait_s, dead_s, paralyzable=False):
    """Count rate (Hz) of the model's response at a Poisson rate, worked as in its testbench."""
    if not paralyzable or dead_s <= 0:
        return rate_hz / (rate_hz * wait_s + math.exp(-rate_hz * (wait_s - dead_s)))
    c = rate_hz * math.exp(-rate_hz * dead_s)
    tail = math.exp(rate_hz * dead_s) / rate_hz
    tail -= sum((-c) ** k * (wait_s - k * dead_s) ** (k + 1) / math.factorial(k + 1)
                for k in range(int(wait_s / dead_s + 1e-9) + 1))
    return 1 / (wait_s + tail)


# CHANNEL

def count_sequences(name, train, coarse=False):
    """Counts of the channel as falls of hold, and the photons of the train."""
    wave = staircase.read_wave(name, ("hold", "range") if coarse else ("hold",))
    photons, duration = read_train(train)
    hold = wave["hold"]
    falls = len(staircase.falls(wave["time"], hold))
    # A held avalanche counts up to one wait after it.
    if wave["time"][-1] < photons[-1] + (LONGEST_WAIT_NS + 50.0) * 1e-9:
        raise WaveError(f"{wave['path']} ends before the last photon has been counted")
    if coarse:
        select = np.interp(photons, wave["time"], wave["range"])
        if not np.all(select > 0.5 * wave["range"].max()) or wave["range"].max() < 0.5 * hold.max():
            raise WaveError(f"{wave['path']} is not in the coarse range at every photon")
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


def model_run(folder, corner, needed):
    run = Path(folder) / "spec" / "model" / corner
    model = read_figures(run / "command.log")
    for name in needed:
        if name not in model:
            raise WaveError(f"the model run at {corner} printed no {name}")
    params = run / "model.params"
    if not params.exists():
        raise WaveError(f"the model run at {corner} wrote no model.params")
    return model, params.resolve()


def channel_trains(folder, corner, params, coarse):
    """Each train's photons and channel counts, and the model's counts on its arrivals in both responses."""
    work = Path(folder) / "trains"
    binary = compile_model(work)
    trains = []
    for rate in COARSE_RATES_MHZ if coarse else RATES_MHZ:
        bench = f"highrate_coarse_{rate}" if coarse else f"highrate_{rate}"
        channel = read_figures(Path(folder) / "spec" / bench / corner / "post.log")
        if "counts" not in channel:
            raise WaveError(f"the {bench} run at {corner} printed no counts")
        train = ROOT / "benches" / "pwl" / f"{bench}.inc"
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
            entry[response] = model_counts(binary, params, arrivals, work, f"train_{bench}", response, coarse)
        trains.append(entry)
    return trains


def results(folder, corner):
    """Fine dead time of the model run, and each fine train's photons, channel counts and model counts."""
    model, params = model_run(folder, corner, ("dead_time_ns",))
    return model["dead_time_ns"] * 1e-9, channel_trains(folder, corner, params, coarse=False)


def coarse_results(folder, corner):
    """Coarse wait and dead time of the model run, and the same for each coarse train."""
    model, params = model_run(folder, corner, ("coarse_wait_ns", "dead_time_coarse_ns"))
    wait, dead_time = model["coarse_wait_ns"] * 1e-9, model["dead_time_coarse_ns"] * 1e-9
    return wait, dead_time, channel_trains(folder, corner, params, coarse=True)


def train_table(intro, formulas, trains):
    """Channel and model counts of each train, with the counts of two response formulas."""
    rows = [
        intro,
        "",
        "| train (Mcounts/s) | photons | arrivals | channel counts | model, non-paralyzable | model, paralyzable "
        f"| {formulas[0][0]} | {formulas[1][0]} |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for train in trains:
        duration = train["duration"]
        rate_in = len(train["photons"]) / duration
        rows.append(
            f"| {train['rate_mhz']} | {len(train['photons'])} | {len(train['arrivals'])} | {train['counts']:.0f} "
            f"| {train['nonparalyzable']} | {train['paralyzable']} "
            + "".join(f"| {response(rate_in) * duration:.1f} " for _, response in formulas) + "|"
        )
    return "\n".join(rows)


def table(dead_time, trains, corner):
    return train_table(
        f"Model at {corner} with its fine dead time of {dead_time * 1e9:g} ns from the pair sweep, on the "
        "arrivals of each train.",
        [("n/(1+nT)", lambda rate: rate / (1 + rate * dead_time)),
         ("n exp(-nT)", lambda rate: rate * math.exp(-rate * dead_time))],
        trains)


def coarse_table(wait, dead_time, trains, corner):
    return train_table(
        f"Model at {corner} in the coarse range with its wait W of {wait * 1e9:.2f} ns and its coarse dead time of "
        f"{dead_time * 1e9:g} ns from the pair sweep, on the arrivals of each train. The two formulas are the held "
        "response in each mode.",
        [("n/(nW+exp(-n(W-T)))", lambda rate: held_rate(rate, wait, dead_time)),
         ("paralyzable, held", lambda rate: held_rate(rate, wait, dead_time, paralyzable=True))],
        trains)


def step_table(steps, corner):
    rows = [
        f"Mean step of the model at {corner}, in mV a count, on seeded Poisson trains of {STEP_EVENTS} avalanches in "
        f"frames of {STEP_FRAMES['fine']} (fine) and {STEP_FRAMES['coarse']} (coarse) from a clear, non-paralyzable.",
        "",
        "| range | " + " | ".join(f"{rate} Mcounts/s" for rate in STEP_RATES_MHZ) + " |",
        "|---|" + "---|" * len(STEP_RATES_MHZ),
    ]
    for range_name in STEP_FRAMES:
        rows.append(f"| {range_name} | " + " | ".join(f"{steps[(range_name, rate)] * 1e3:.4f}" for rate in STEP_RATES_MHZ)
                    + " |")
    return "\n".join(rows)


def follows(dead_time, trains):
    """A sentence on the response that the channel follows at the highest rate."""
    train = max(trains, key=lambda entry: entry["rate_mhz"])
    channel = train["counts"]
    nearer, other = sorted(RESPONSES, key=lambda name: abs(train[name] - channel))
    return (
        f"The channel follows the {NAMES[nearer]} response: at {train['rate_mhz']} Mcounts/s it counts {channel:.0f} "
        f"of {len(train['photons'])} photons, against {train[nearer]} counts of the model in its {NAMES[nearer]} "
        f"mode and {train[other]} in its {NAMES[other]} mode on the same train with T_dead = "
        f"{dead_time * 1e9:g} ns. A photon that arrives while the anode recovers after the passive quench starts "
        "a new avalanche and restarts the recovery, so the channel is dead for longer than T_dead after a close pair."
    )


def coarse_follows(wait, dead_time, trains):
    """A sentence on how near the model's held response comes to the channel in the coarse range."""
    rows = []
    for train in trains:
        channel = train["counts"]
        nearer = min(RESPONSES, key=lambda name: abs(train[name] - channel))
        rows.append(f"at {train['rate_mhz']} Mcounts/s the channel counts {channel:.0f} of {len(train['photons'])} "
                    f"photons and the model {train['nonparalyzable']} non-paralyzable and {train['paralyzable']} "
                    f"paralyzable, nearer in its {NAMES[nearer]} mode")
    return (f"In the coarse range, with W = {wait * 1e9:.2f} ns and T_dead = {dead_time * 1e9:g} ns, "
            + ", and ".join(rows) + ".")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel counts of Poisson trains against the model's responses.")
    modes = parser.add_subparsers(dest="mode", required=True)
    sub = modes.add_parser("count")
    sub.add_argument("file")
    sub.add_argument("train")
    sub.add_argument("--coarse", action="store_true", help="the train runs in the coarse range")
    sub = modes.add_parser("table")
    sub.add_argument("folder")
    sub.add_argument("corner")
    args = parser.parse_args(argv)
    try:
        if args.mode == "count":
            for name, value in count_sequences(args.file, args.train, args.coarse).items():
                print(f"{name} = {value:.6g}")
        else:
            dead_time, trains = results(args.folder, args.corner)
            wait, coarse_dead_time, coarse_trains = coarse_results(args.folder, args.corner)
            _, params = model_run(args.folder, args.corner, ())
            steps = mean_steps(compile_model(Path(args.folder) / "steps"), params, Path(args.folder) / "steps")
            write_mean_steps(Path(args.folder) / "mean_step.txt", steps)
            print(table(dead_time, trains, args.corner))
            print()
            print(follows(dead_time, trains))
            print()
            print(coarse_table(wait, coarse_dead_time, coarse_trains, args.corner))
            print()
            print(coarse_follows(wait, coarse_dead_time, coarse_trains))
            print()
            print(step_table(steps, args.corner))
    except (WaveError, OSError, subprocess.TimeoutExpired) as error:
        print(f"highrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

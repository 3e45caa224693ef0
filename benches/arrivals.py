#!/usr/bin/env python3
import argparse
import random
from pathlib import Path

SEED = 1
COMMAND = "python3 benches/arrivals.py"
FOLDER = Path(__file__).resolve().parent / "pwl"

FIRST_NS = 500.0
WIDTH_NS = 0.5
EDGE_NS = 0.1
HIGH_V = 1.0

# COARSE TRAIN
LONGEST_WAIT_NS = 40.0  # longest coarse wait at any corner
SPACING_NS = LONGEST_WAIT_NS + 5.0  # both ranges, so the ratio compares steps after the same gap
FINE_GROUP = 5
COARSE_GROUP = 27
COARSE_BANDS = 4
RANGE_DELAY_NS = SPACING_NS + 5.0  # last count of a group to the range change
PAUSE_NS = RANGE_DELAY_NS + 120.0  # last count of a group to the first of the next


def even(count, spacing_ns, first_ns=FIRST_NS):
    return [first_ns + index * spacing_ns for index in range(count)]


def uniform(count, low_ns, high_ns, rng, first_ns=FIRST_NS):
    times = [first_ns]
    while len(times) < count:
        times.append(times[-1] + round(rng.uniform(low_ns, high_ns), 2))
    return times


def poisson(rate_hz, duration_ns, rng, first_ns=FIRST_NS):
    # Photons closer than a trigger pulse fall into the avalanche already under way, so they
    # share its pulse. The rounding keeps the PWL times distinct.
    times = [first_ns]
    while True:
        spacing = round(rng.expovariate(rate_hz * 1e-9), 2)
        if times[-1] + spacing > first_ns + duration_ns:
            return times
        times.append(times[-1] + spacing)


def pulses(times):
    merged = [times[0]]
    for time_ns in times[1:]:
        if time_ns - merged[-1] > WIDTH_NS + 2 * EDGE_NS:
            merged.append(time_ns)
    return merged


def coarse():
    # Fine groups open and close the train, so the fine counts sit at the mean level of the
    # coarse ones. The range changes after the last count of a group has been read, one spacing
    # on, and 120 ns before the next group, for the range pin's 100 ns and guard's settling.
    times = []
    changes = []
    first_ns = FIRST_NS
    for group in range(2 * COARSE_BANDS + 1):
        times += even(COARSE_GROUP if group % 2 else FINE_GROUP, SPACING_NS, first_ns)
        changes.append(times[-1] + RANGE_DELAY_NS)
        first_ns = times[-1] + PAUSE_NS
    return times, changes[:-1]


def range_source(changes):
    # Levels are in units of vdd, which the fixture's range source scales.
    lines = ["vrangewave rangewave 0 pwl(", "+ 0 0"]
    for index, time_ns in enumerate(changes):
        level = (index + 1) % 2
        lines.append(f"+ {time_ns:.2f}n {1 - level} {time_ns + 1.0:.2f}n {level}")
    lines.append("+ )")
    return lines


def pulse(start_ns):
    # Edges straddle the arrival, so the trigger is above 0.5 V for WIDTH_NS.
    rise = start_ns - EDGE_NS / 2
    fall = rise + WIDTH_NS
    points = [(rise, 0.0), (rise + EDGE_NS, HIGH_V), (fall, HIGH_V), (fall + EDGE_NS, 0.0)]
    return " ".join(f"{time_ns:.2f}n {volts:g}" for time_ns, volts in points)


# PHASE DRIVES OF THE DRAWN CORE
# The shaper's inner nodes that drive its output stages: rest level, then the first and second
# edge of each count. Delays and 10 to 90 % edges are deck parameters named after the edge.
DRIVES = (("run_n", "high", "down", "up"), ("run", "low", "up", "down"),
          ("hold_d", "high", "down", "up"), ("xfer_d", "low", "up", "down"))
RAMP = 0.625  # half of a linear ramp whose 10 to 90 % time is 1


def drive_sources(times):
    lines = []
    for node, rest, first, second in DRIVES:
        levels = ("{vdd}", "0") if rest == "high" else ("0", "{vdd}")
        lines += [f"vdrive_{node} {node} 0 pwl(", f"+ 0 {levels[0]}"]
        for start_ns in times:
            points = []
            for edge, (before, after) in ((first, levels), (second, levels[::-1])):
                delay = f"{start_ns:.2f}n + {node}_{edge}"
                half = f"{RAMP}*{node}_{edge}_edge"
                points.append(f"{{{delay} - {half}}} {before} {{{delay} + {half}}} {after}")
            lines.append("+ " + " ".join(points))
        lines.append("+ )")
    return lines


def write(folder, name, times, about, photons=(), sources=()):
    lines = [
        f"* generated file, do not edit: {COMMAND} (seed {SEED})",
        f"* {about}",
        f"* {len(times)} arrivals, first at {times[0]:.2f} ns, last at {times[-1]:.2f} ns",
    ]
    lines += [f"* photon {time_ns:.2f}" for time_ns in photons]
    lines += ["vtrig trig 0 pwl(", "+ 0 0"]
    lines += [f"+ {pulse(start_ns)}" for start_ns in times]
    lines.append("+ )")
    lines += sources
    (folder / name).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=FOLDER)
    folder = parser.parse_args().folder
    rng = random.Random(SEED)
    folder.mkdir(exist_ok=True)

    # TRAINS
    write(folder, "count.inc", uniform(512, 20.0, 100.0, rng),
          "spacings uniform from 20 to 100 ns")
    write(folder, "dnl.inc", even(128, 20.0), "spacing 20 ns")
    write(folder, "step.inc", even(16, 50.0), "spacing 50 ns")
    write(folder, "core_step.inc", even(16, 50.0), "spacing 50 ns, with the shaper's drive nodes",
          sources=drive_sources(even(16, 50.0)))
    times, changes = coarse()
    write(folder, "coarse.inc", times,
          f"fine and coarse groups of {FINE_GROUP} and {COARSE_GROUP} in turn at {SPACING_NS:g} ns, "
          f"{2 * COARSE_BANDS + 1} groups, {PAUSE_NS:g} ns pause for each of the {len(changes)} range changes",
          sources=range_source(changes))
    write(folder, "ripple.inc", even(64, 50.0), "spacing 50 ns")
    write(folder, "droop.inc", even(16, 50.0), "spacing 50 ns")
    write(folder, "power.inc", even(32, 100.0), "spacing 100 ns, 10 Mcounts/s")
    for rate_mhz, duration_ns in ((30, 10000.0), (100, 5000.0)):
        photons = poisson(rate_mhz * 1e6, duration_ns, rng)
        write(folder, f"highrate_{rate_mhz}.inc", pulses(photons),
              f"Poisson photons at {rate_mhz} Mcounts/s for {duration_ns:g} ns, {len(photons)} photons",
              photons)

    # The coarse trains stop near 100 counts, well inside the followers' range.
    for rate_mhz, duration_ns in ((30, 4000.0), (100, 2500.0)):
        photons = poisson(rate_mhz * 1e6, duration_ns, rng)
        write(folder, f"highrate_coarse_{rate_mhz}.inc", pulses(photons),
              f"Poisson photons at {rate_mhz} Mcounts/s for {duration_ns:g} ns, {len(photons)} photons, coarse range",
              photons)


if __name__ == "__main__":
    main()

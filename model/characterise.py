#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import pairs  # noqa: E402
import staircase  # noqa: E402
from highrate import LONGEST_WAIT_NS, compile_model, pwl_arrivals, run_model  # noqa: E402
from staircase import WaveError  # noqa: E402

SPICE_OPTIONS = ".option reltol=1e-4 chgtol=1e-18"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LEVELS_MV = (150, 250, 350, 450, 550)
UNIT_CELLS = 140  # Cint in unit MIM cells
SWING_V = 0.1  # vrefh - vrefl of every bench
RESET_V = 0.15

# PAIR SWEEP
# Fine range, then coarse. The close spacings find each range's dead time, the wide fine ones the
# follower's recovery after a swing return. A held coarse pair's second count opens a wait of its
# own, so a coarse slot holds two waits and the time to the next slot's hold fall.
PAIR_SPACINGS_NS = [3.0 + 0.25 * index for index in range(21)] + [10.0, 12.0, 15.0, 20.0]
RECOVERY_SPACINGS_NS = (10.0, 12.0, 15.0, 20.0)
PAIR_FIRST_NS = 500.0
PAIR_SLOT_NS = {"fine": 80.0, "coarse": 2 * LONGEST_WAIT_NS + 10.0}
PAIR_RANGE_PAUSE_NS = 200.0
HELD_LATE_NS = 1.0  # a second hold fall this much later than a direct one is a held start

# AGREEMENT RUNS
# 16 counts at 50 ns from a clear to each level, in both ranges. A coarse run from 0.50 V ends
# near 0.545 V, inside the 0.15 to 0.56 V range of the followers.
AGREEMENT_LEVELS_MV = {"bottom": 150, "middle": 350, "top": 500}
AGREEMENT_RANGES = ("fine", "coarse")
AGREEMENT_COUNTS = 16
AGREEMENT_FIRST_NS = 500.0
AGREEMENT_SPACING_NS = {"fine": 50.0, "coarse": LONGEST_WAIT_NS + 5.0}
AGREEMENT_STOP_NS = 1400
COARSE_RANGE_NS = 10  # range rises while clear is high
START_TOLERANCE_V = 0.01  # int after the clear against vrst

# MODEL RUNS
POISSON_RATE_HZ = 30e6
POISSON_EVENTS = 200000
POISSON_SEED = 1
RESPONSES = ("nonparalyzable", "paralyzable")


class CharacterisationError(Exception):
    pass


# DECKS

def absolute_includes(text):
    def replace(match):
        path = Path(match.group(2))
        if not path.is_absolute():
            path = ROOT / path
        return f"{match.group(1)}{path}"

    return re.sub(r"^(\.include\s+)(\S+)", replace, text, flags=re.MULTILINE | re.IGNORECASE)


def write_deck(folder, name, text, header, netlist):
    title, _, body = text.partition("\n")
    deck = "\n".join([title, f".include {header}", SPICE_OPTIONS, f".include {netlist}", absolute_includes(body)])
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def pair_schedule():
    """Arrival times in ns of both sweeps, the time of the range change, and the first coarse arrival."""
    slots = []
    for index, spacing in enumerate(PAIR_SPACINGS_NS):
        if index % 4 == 0:
            slots.append([0.0])
        slots.append([0.0, spacing])
    slots.append([0.0])
    arrivals = []
    start = PAIR_FIRST_NS
    for section in ("fine", "coarse"):
        if section == "coarse":
            range_ns = start + PAIR_RANGE_PAUSE_NS / 2 - PAIR_SLOT_NS["fine"]
            start += PAIR_RANGE_PAUSE_NS
            first_coarse = len(arrivals)
        for slot in slots:
            arrivals += [start + offset for offset in slot]
            start += PAIR_SLOT_NS[section]
    return arrivals, range_ns, first_coarse, start


def pair_deck():
    arrivals, range_ns, _, end_ns = pair_schedule()
    stop_ns = end_ns + 20.0
    vectors = "v(trig) v(xchan.xpix.int) v(range) v(xchan.xpix.xfer) v(xchan.xpix.swl) v(xchan.xpix.hold)"
    return "\n".join([
        "* close avalanche pairs in the fine range, then in the coarse range, for the model",
        ".include spice/channel.sp",
        ".include spice/pixel.sp",
        ".include benches/spad.sp",
        *pairs.trig_source(arrivals),
        "vsupply vsrc 0 {vdd}",
        ".include benches/fixture.sp",
        f".param trange={range_ns:.0f}n coarse=1",
        ".control",
        f"save {vectors}",
        f"tran 0.5n {stop_ns:.0f}n",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata pairs.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def agreement_arrivals(range_name):
    """Arrival times in ns of an agreement run. The coarse counts come after the longest wait."""
    return [AGREEMENT_FIRST_NS + index * AGREEMENT_SPACING_NS[range_name] for index in range(AGREEMENT_COUNTS)]


def agreement_deck(name, range_name, reset_mv):
    """16 counts from a clear to reset_mv through the reset pair, with range set during the clear."""
    if range_name not in AGREEMENT_RANGES:
        raise CharacterisationError(f"unknown range {range_name}")
    if not 150 <= reset_mv <= 560:
        raise CharacterisationError(f"reset level {reset_mv} mV lies outside 150 to 560 mV")
    vectors = "v(trig) v(xchan.xpix.int) v(range)"
    if range_name == "coarse":
        trig = pairs.trig_source(agreement_arrivals("coarse"))
        coarse = [f".param trange={COARSE_RANGE_NS}n coarse=1"]
    else:
        trig = [".include benches/pwl/step.inc"]
        coarse = []
    spacing = AGREEMENT_SPACING_NS[range_name]
    return "\n".join([
        f"* {AGREEMENT_COUNTS} {range_name} counts at {spacing:g} ns from a clear to {reset_mv} mV",
        ".include spice/channel.sp",
        ".include spice/pixel.sp",
        ".include benches/spad.sp",
        *trig,
        "vsupply vsrc 0 {vdd}",
        ".include benches/fixture.sp",
        *coarse,
        ".control",
        f"alter vrstsrc dc = {reset_mv * 1e-3:.4f}",
        f"save {vectors}",
        f"tran 0.5n {AGREEMENT_STOP_NS}n",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def agreement_runs():
    """Name, range and reset level of each agreement run."""
    return [(f"agree_{range_name}_{position}", range_name, position, reset_mv)
            for range_name in AGREEMENT_RANGES for position, reset_mv in AGREEMENT_LEVELS_MV.items()]


# RUNNING

def run(command, folder, log):
    """Runs a tool in the run folder and keeps its output in log."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1200)
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    result = run(["ngspice", "-b", str(deck)], folder, log)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise CharacterisationError(f"ngspice failed on {deck.name}; see {log}")
    return staircase.parse_figures(result.stdout)


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise CharacterisationError(f"{deck} printed no {name}")
    return figures[name]


# PARAMETERS

def recovery_fit(spacings_ns, deficits):
    """Amplitude at zero spacing and time constant of the step deficit after a swing return."""
    usable = [(spacing, deficit) for spacing, deficit in zip(spacings_ns, deficits) if deficit > 1e-4]
    if len(usable) < 2:
        return 0.0, 1e-9
    spacing = np.array([item[0] for item in usable]) * 1e-9
    slope, intercept = np.polyfit(spacing, np.log([item[1] for item in usable]), 1)
    if slope >= 0:
        return 0.0, 1e-9
    return math.exp(intercept), -1.0 / slope


def counted_pairs(slots, steps):
    """Steps of each pair over the single count around it, by spacing in ns."""
    single = np.array([len(slot) == 1 for slot in slots])
    positions = np.arange(len(slots))
    lsb = np.interp(positions, positions[single], steps[single])
    counted = {}
    for slot, step, local in zip(slots, steps, lsb):
        if len(slot) == 2:
            counted[round((slot[1] - slot[0]) * 1e9, 2)] = step / local
    return counted


def dead_time(counted, name):
    """The least spacing from which every pair gives two counts."""
    found = None
    for spacing in sorted(counted, reverse=True):
        if round(counted[spacing]) != 2:
            break
        found = spacing
    if found is None:
        raise CharacterisationError(f"no {name} pair of the sweep counted twice")
    return found


def counted_by_range(wave):
    """Slots of a pair sweep, and the steps of each pair over a single count, in each range."""
    arrivals = staircase.find_arrivals(wave["time"], wave["trig"])
    if len(arrivals) < 3:
        raise CharacterisationError(f"{wave['path']} has {len(arrivals)} arrivals")
    slots = pairs.group(arrivals)
    steps = pairs.slot_steps(wave, slots)
    coarse, _ = pairs.coarse_slots(wave, slots)
    fine = counted_pairs([slot for slot, flag in zip(slots, coarse) if not flag], steps[~coarse])
    rough = counted_pairs([slot for slot, flag in zip(slots, coarse) if flag], steps[coarse])
    return slots, {"fine": fine, "coarse": rough}


def coarse_waits(wave, slots, coarse):
    """The wait (s) of each held coarse pair, by spacing in ns.

    The model starts a held count when the wait after the last count's start ends. On the
    transistors a held count runs the same sequence from its hold fall as a direct one, so the
    wait is the time between the pair's two hold falls. A pair is held when its second fall comes
    later after the second avalanche than the first fall after the first.
    """
    falls = staircase.falls(wave["time"], wave["hold"])
    waits = {}
    for slot, flag in zip(slots, coarse):
        if not flag or len(slot) != 2:
            continue
        inside = falls[(falls > slot[0]) & (falls < slot[0] + pairs.AFTER)]
        spacing = round((slot[1] - slot[0]) * 1e9, 2)
        if len(inside) > 2:
            raise CharacterisationError(f"the coarse pair at {spacing:g} ns has {len(inside)} hold falls")
        if len(inside) == 2 and inside[1] - slot[1] > inside[0] - slot[0] + HELD_LATE_NS * 1e-9:
            waits[spacing] = inside[1] - inside[0]
    return waits


def held_step_gaps(wave, spacings_ns):
    """Time (s) between the middles of the two steps of the coarse pairs at spacings_ns.

    A held pair's second step comes one wait after its first, whatever the time from an
    avalanche to its step, so the gap shows the wait on int.
    """
    arrivals = staircase.find_arrivals(wave["time"], wave["trig"])
    slots = pairs.group(arrivals)
    steps = pairs.slot_steps(wave, slots)
    coarse, _ = pairs.coarse_slots(wave, slots)
    picked = [slot for slot, flag in zip(slots, coarse) if flag]
    single = np.array([len(slot) == 1 for slot in picked])
    positions = np.arange(len(picked))
    lsb = np.interp(positions, positions[single], steps[coarse][single])
    gaps = {}
    for slot, local in zip(picked, lsb):
        spacing = round((slot[1] - slot[0]) * 1e9, 2) if len(slot) == 2 else None
        if spacing in spacings_ns:
            before = np.interp(slot[0] - staircase.SETTLE, wave["time"], wave["int"])
            gaps[spacing] = (pairs.passing_time(wave, slot[0], before + 1.5 * local)
                             - pairs.passing_time(wave, slot[0], before + 0.5 * local))
    missing = [spacing for spacing in spacings_ns if not math.isfinite(gaps.get(spacing, math.nan))]
    if missing:
        raise CharacterisationError(f"{wave['path']} has no second step in the held coarse pairs at {missing} ns")
    return gaps


def pair_parameters(folder):
    wave = pairs.read_wave(folder / "pairs.txt", ("int", "range", "xfer", "swl", "hold"))
    slots, counted_ranges = counted_by_range(wave)
    counted = counted_ranges["fine"]
    dead_time_ns = dead_time(counted, "fine")
    dead_time_coarse_ns = dead_time(counted_ranges["coarse"], "coarse")

    # Phase times of the first single count.
    first = slots[0][0]
    half = wave["xfer"].max() / 2
    window = (wave["time"] > first) & (wave["time"] < first + 40e-9)
    time = wave["time"][window]
    xfer = wave["xfer"][window]
    swl = wave["swl"][window]
    falls = np.flatnonzero((xfer[:-1] >= half) & (xfer[1:] < half))
    lows = np.flatnonzero((swl[:-1] >= half) & (swl[1:] < half))
    if len(falls) == 0 or len(lows) == 0:
        raise CharacterisationError("the first count of the pair sweep has no xfer fall or swing")
    rises = np.flatnonzero((swl[:-1] < half) & (swl[1:] >= half) & (np.arange(len(swl) - 1) > lows[0]))
    if len(rises) == 0:
        raise CharacterisationError("the first count of the pair sweep has no swing return")
    t_step = time[falls[0]] - first
    t_return = time[rises[0]] - first

    # COARSE WAIT
    # The pair sweep and the coarse agreement runs are spaced for waits up to LONGEST_WAIT_NS, and
    # a longer one would hold the next slot's first avalanche.
    coarse, _ = pairs.coarse_slots(wave, slots)
    waits = coarse_waits(wave, slots, coarse)
    if not waits:
        raise CharacterisationError("no coarse pair of the sweep was held, so the coarse wait is not measured")
    wait = float(np.median(list(waits.values())))
    if wait > LONGEST_WAIT_NS * 1e-9:
        raise CharacterisationError(
            f"the coarse wait of {wait * 1e9:.2f} ns is longer than the {LONGEST_WAIT_NS:g} ns the sweeps are spaced for")

    deficits = [2.0 - counted[spacing] for spacing in RECOVERY_SPACINGS_NS]
    amplitude, tau = recovery_fit(RECOVERY_SPACINGS_NS, deficits)
    return {
        "dead_time_ns": dead_time_ns,
        "dead_time_coarse_ns": dead_time_coarse_ns,
        "coarse_wait_s": wait,
        "coarse_wait_spread_s": max(waits.values()) - min(waits.values()),
        "held_pairs": sorted(waits),
        "held_step_gaps": held_step_gaps(wave, sorted(waits)),
        "t_step_s": t_step,
        "t_return_s": t_return,
        "deficit_amplitude": amplitude,
        "tau_guard_s": tau,
        "counted": counted_ranges,
    }


def check_levels(levels):
    """The zero-swing runs must start at their levels, or q belongs to another level."""
    for level in LEVELS_MV:
        start = need(levels, f"start_at{level}_mv", "levels")
        if abs(start - level) > START_TOLERANCE_V * 1e3:
            raise CharacterisationError(f"the zero-swing run at {level} mV starts at {start:.1f} mV")


def parameters(vdd, levels, follower, pair):
    check_levels(levels)
    # Capacitances at mid-level. The packet is the charge that the swing moves into pkt, and
    # the stray is the rest of pkt's capacitance.
    cunit = need(levels, "cunit_at350_ff", "levels") * 1e-15
    cint = UNIT_CELLS * cunit
    cp = need(levels, "cswing_at350_ff", "levels") * 1e-15
    cpc = need(levels, "cswingc_at350_ff", "levels") * 1e-15
    cpacket = need(levels, "cpacket_at350_ff", "levels") * 1e-15
    cpp = cpacket - cp
    cppc = need(levels, "ccoarse_at350_ff", "levels") * 1e-15 - cpc - cpp
    values = {
        "vdd0_v": vdd,
        "vswing_v": SWING_V,
        "vrst_v": RESET_V,
        "cp_f": cp,
        "cpc_f": cpc,
        "cint_f": cint,
        "cpp_f": cpp,
        "cppc_f": cppc,
    }
    for index, level in enumerate(LEVELS_MV, start=1):
        node = need(levels, f"cnode_at{level}_ff", "levels") * 1e-15
        zero_step = need(levels, f"zero_step_at{level}_uv", "levels") * 1e-6
        error = need(follower, f"e_at{level}_mv", "follower") * 1e-3
        # The zero-swing step carries the follower's error on the packet and the charge of the
        # switches, which is what is left once the error from the follower run is taken out.
        values[f"level{index}_v"] = level * 1e-3
        values[f"ci{index}_f"] = node - cint
        values[f"q{index}_c"] = zero_step * (node + cpacket) - cpacket * error
        values[f"e{index}_v"] = error
        values[f"r{index}_v"] = need(levels, f"residual_at{level}_mv", "levels") * 1e-3

    node = need(levels, "cnode_at350_ff", "levels") * 1e-15
    shifted = need(levels, "zero_step_vdd_at350_uv", "levels") * 1e-6
    base = need(levels, "zero_step_at350_uv", "levels") * 1e-6
    shift = need(levels, "vdd_shift_mv", "levels") * 1e-3
    values["dq_dvdd_c_per_v"] = (shifted - base) * (node + cpacket) / shift
    values["ileak_bottom_a"] = need(levels, "leak_at150_fa", "levels") * 1e-15
    values["ileak_top_a"] = need(levels, "leak_at550_fa", "levels") * 1e-15

    # A deficit d of a fine step is a guard error of d Cp Vs / (Cp + Cpp) at the hold fall. The
    # fit is against the spacing of the pair, and the model takes the error at the swing return.
    recovered = math.exp(-pair["t_return_s"] / pair["tau_guard_s"])
    values["g0_v"] = pair["deficit_amplitude"] * recovered * cp * SWING_V / cpacket
    values["tau_guard_s"] = pair["tau_guard_s"]
    values["t_return_s"] = pair["t_return_s"]
    values["t_dead_s"] = pair["dead_time_ns"] * 1e-9
    values["t_dead_coarse_s"] = pair["dead_time_coarse_ns"] * 1e-9
    values["coarse_wait_s"] = pair["coarse_wait_s"]
    values["t_step_s"] = pair["t_step_s"]
    values["col_shift_v"] = 0.0
    return values


def write_parameters(path, values, corner):
    lines = [f"# model parameters at {corner}, written by model/characterise.py"]
    lines += [f"{name} = {value:.9e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# AGREEMENT

def run_step(path, range_name, reset_v):
    """Start level and mean step of a 16-count run, which must be in its range and start at reset_v."""
    wave, arrivals = staircase.load(path, ("int", "range"), AGREEMENT_COUNTS)
    coarse = np.interp(arrivals, wave["time"], wave["range"]) > 0.5
    if not (coarse.all() if range_name == "coarse" else not coarse.any()):
        raise CharacterisationError(f"{wave['path']} is not in the {range_name} range at every count")
    levels = staircase.sample_levels(wave, "int", arrivals)
    if abs(levels[0] - reset_v) > START_TOLERANCE_V:
        raise CharacterisationError(
            f"{wave['path']} starts at {levels[0]:.4f} V, not within {START_TOLERANCE_V * 1e3:g} mV of {reset_v:.3f} V")
    return levels[0], staircase.positive(staircase.mean_step(levels), f"mean step of {wave['path']}")


def step_errors(model, transistor):
    """Error of the model's mean step over the transistors' in percent, by run, and the worst run."""
    if not transistor or set(model) != set(transistor):
        raise CharacterisationError("the model and the transistors ran different agreement runs")
    errors = {}
    for name, reference in transistor.items():
        if not (reference > 0 and math.isfinite(model[name])):
            raise CharacterisationError(f"no usable step in the agreement run {name}")
        errors[name] = 100 * abs(model[name] - reference) / reference
    return errors, max(errors, key=errors.get)


def pair_comparison(transistor, model):
    """Model dead time of each range against the transistors', and the largest difference of a pair.

    A held coarse pair counts twice in both, so the coarse dead time is still the least spacing
    from which both avalanches count. That holds while the held count lands before the slot's
    level is read and its own wait ends before the next slot, which the coarse slot of
    2 LONGEST_WAIT_NS + 10 ns and the check on the measured wait keep.
    """
    figures = {}
    for range_name in ("fine", "coarse"):
        reference, found = transistor.get(range_name), model.get(range_name)
        if not reference or not found or set(reference) != set(found):
            raise CharacterisationError(f"the model's {range_name} pair sweep differs from the transistors'")
        suffix = "" if range_name == "fine" else "_coarse"
        own = dead_time(found, f"model's {range_name}")
        figures[f"model_dead_time{suffix}_ns"] = own
        figures[f"dead_time{suffix}_difference_ns"] = own - dead_time(reference, range_name)
        figures[f"pair_difference{suffix}"] = max(abs(found[spacing] - reference[spacing]) for spacing in reference)
    return figures


def held_wait_difference(transistor, model):
    """The largest difference (s) of a held pair's step gap, model less transistors, with its sign."""
    if not transistor or set(model) != set(transistor):
        raise CharacterisationError("the model's held coarse pairs differ from the transistors'")
    return max((model[spacing] - transistor[spacing] for spacing in transistor), key=abs)


# MODEL

def staircase_levels(path, counts):
    wave, arrivals = staircase.load(path, ("int",), counts)
    return staircase.sample_levels(wave, "int", arrivals)


def write_arrivals(path, arrivals):
    Path(path).write_text("".join(f"{time * 1e9:.4f}\n" for time in arrivals))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks at one corner and run the model against them.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"characterise: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        # TRANSISTOR RUNS
        # Two at a time, because signoff runs the corners side by side. The pair sweep is the
        # longest and goes first.
        (folder / ".spiceinit").write_text(SPICEINIT)
        decks = {
            "pairs": write_deck(folder, "pairs", pair_deck(), header, netlist),
            "levels": write_deck(folder, "levels", (ROOT / "model/levels.sp").read_text(), header, netlist),
            "follower": write_deck(folder, "follower", (ROOT / "model/follower.sp").read_text(), header, netlist),
        }
        for name, range_name, _, reset_mv in agreement_runs():
            decks[name] = write_deck(folder, name, agreement_deck(name, range_name, reset_mv), header, netlist)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {name: pool.submit(simulate, folder, deck) for name, deck in decks.items()}
            runs = {name: job.result() for name, job in jobs.items()}

        pair = pair_parameters(folder)
        values = parameters(vdd, runs["levels"], runs["follower"], pair)
        write_parameters(folder / "model.params", values, corner)
        common = [f"+params={folder / 'model.params'}"]
        binary = compile_model(folder)

        # AGREEMENT
        # The model starts each run from the level at which the transistors start, after the
        # reset pair's own step at the clear fall.
        for range_name in AGREEMENT_RANGES:
            write_arrivals(folder / f"{range_name}_arrivals.txt", np.array(agreement_arrivals(range_name)) * 1e-9)
        transistor_steps, model_steps, starts = {}, {}, {}
        for name, range_name, _, reset_mv in agreement_runs():
            start, transistor_steps[name] = run_step(folder / f"{name}.txt", range_name, reset_mv * 1e-3)
            starts[name] = start
            write_parameters(folder / f"{name}.params", {**values, "vrst_v": start}, corner)
            plusargs = [f"+params={folder / f'{name}.params'}", "+mode=staircase", f"+arrivals={range_name}_arrivals.txt",
                        f"+out=model_{name}.txt", f"+range={int(range_name == 'coarse')}"]
            run_model(binary, folder, f"model_{name}", plusargs)
            _, model_steps[name] = run_step(folder / f"model_{name}.txt", range_name, start)
        errors, worst = step_errors(model_steps, transistor_steps)

        # PAIR SWEEP OF THE MODEL
        arrivals_ns, _, first_coarse, _ = pair_schedule()
        write_arrivals(folder / "pair_arrivals.txt", np.array(arrivals_ns) * 1e-9)
        run_model(binary, folder, "model_pairs", common + ["+mode=staircase", "+arrivals=pair_arrivals.txt",
                                                     "+out=model_pairs.txt", f"+range_from={first_coarse + 1}"])
        model_wave = pairs.read_wave(folder / "model_pairs.txt", ("int", "range"))
        _, model_counted = counted_by_range(model_wave)
        pair_figures = pair_comparison(pair["counted"], model_counted)
        pair_figures["held_wait_difference_ns"] = 1e9 * held_wait_difference(
            pair["held_step_gaps"], held_step_gaps(model_wave, pair["held_pairs"]))

        # STAIRCASE AND POISSON TRAINS
        write_arrivals(folder / "count_arrivals.txt", pwl_arrivals(ROOT / "benches/pwl/count.inc"))
        run_model(binary, folder, "model_count", common + ["+mode=staircase", "+arrivals=count_arrivals.txt", "+out=model_count.txt"])
        poisson = ["+mode=poisson", f"+rate={POISSON_RATE_HZ:.6g}", f"+events={POISSON_EVENTS}", f"+seed={POISSON_SEED}"]
        trains = {(response, coarse): common + poisson + [f"+range={coarse}", f"+response={response}"]
                  for response in RESPONSES for coarse in (0, 1)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {key: pool.submit(run_model, binary, folder, f"model_poisson_{key[0]}_{key[1]}", plusargs)
                    for key, plusargs in trains.items()}
            found = {key: job.result() for key, job in jobs.items()}
        response_errors = {
            key: need(found[key], "hold_error_pct" if key[1] else "dead_time_error_pct", f"the model's Poisson run {key}")
            for key in trains}

        count_levels = staircase_levels(folder / "model_count.txt", 512)
        count_step = staircase.positive(staircase.mean_step(count_levels), "model mean step")
        inl, dnl = staircase.linearity(count_levels, count_step)
    except (CharacterisationError, WaveError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    figures = {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "step_error_pct": errors[worst],
        "dead_time_error_pct": response_errors[("nonparalyzable", 0)],
        "hold_error_pct": response_errors[("nonparalyzable", 1)],
        "dead_time_error_paralyzable_pct": response_errors[("paralyzable", 0)],
        "hold_error_paralyzable_pct": response_errors[("paralyzable", 1)],
    }
    for name, range_name, position, _ in agreement_runs():
        label = f"{range_name}_{position}"
        figures[f"step_error_{label}_pct"] = errors[name]
        figures[f"model_step_{label}_mv"] = model_steps[name] * 1e3
        figures[f"transistor_step_{label}_mv"] = transistor_steps[name] * 1e3
        figures[f"start_{label}_v"] = starts[name]
    figures.update({
        "model_count_step_mv": count_step * 1e3,
        "model_top_v": count_levels[-1],
        "dead_time_ns": pair["dead_time_ns"],
        "dead_time_coarse_ns": pair["dead_time_coarse_ns"],
        "coarse_wait_ns": pair["coarse_wait_s"] * 1e9,
        "coarse_wait_spread_ns": pair["coarse_wait_spread_s"] * 1e9,
        "held_pairs": len(pair["held_pairs"]),
        **pair_figures,
        "tau_guard_ns": values["tau_guard_s"] * 1e9,
        "g0_mv": values["g0_v"] * 1e3,
        "cp_ff": values["cp_f"] * 1e15,
        "cpc_ff": values["cpc_f"] * 1e15,
        "cpp_ff": values["cpp_f"] * 1e15,
        "cppc_ff": values["cppc_f"] * 1e15,
        "e_span_mv": 1e3 * (max(values[f"e{i}_v"] for i in range(1, 6)) - min(values[f"e{i}_v"] for i in range(1, 6))),
        "dq_dvdd_fc_per_v": values["dq_dvdd_c_per_v"] * 1e15,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

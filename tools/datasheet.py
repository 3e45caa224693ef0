#!/usr/bin/env python3
import argparse
import csv
import datetime
import json
import math
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

import highrate
import staircase
from staircase import WaveError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
COMMAND = "make datasheet"

# Rows judged on a model, on the drawn core alone, or in the channel with the core extracted.
MODEL_ROWS = {"model_inl", "model_agreement", "model_dead_time", "model_hold"}
RESPONSE_RATES_HZ = (3e6, 10e6, 30e6, 60e6, 100e6, 200e6, 400e6)
SECOND_STEP_TABLE = "second_step.csv"  # written by the pairs bench's post script
SECOND_STEP_RANGES = ("fine_bottom", "fine_top", "coarse")


class DatasheetError(Exception):
    pass


# INPUTS

def limits(config):
    """Rows of a configuration with its includes, in order."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += limits(data["include"])
    rows += data.get("spec", [])
    return rows


def values(run, name):
    path = Path(run) / name / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run signoff first")
    table = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], []).append(entry)
    return table


def pending(path):
    rows = {}
    for line in (ROOT / path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def row_figures(row, entries):
    """Figure at each corner, or the statistic of a mismatch row."""
    if row.get("samples"):
        numbers = [float(entry["value"]) for entry in entries]
        statistic = row.get("statistic")
        figure = numbers[0] if statistic else max(numbers, key=abs)
        return {"tt": figure}
    figures = {}
    for entry in entries:
        where = entry["where"].split(",")[0].strip()
        if where in CORNERS:
            figures[where] = float(entry["value"])
    return figures


# TABLES

def spec_table(config, name, run, waiting, source):
    rows = limits(config)
    found = values(run, name)
    lines = [
        f"| row | limit | {' | '.join(CORNERS)} | source | state |",
        "|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for row in rows:
        entries = found.get(row["name"], [])
        figures = row_figures(row, entries) if entries else {}
        cells = [f"{figures[corner]:.4g}" if corner in figures else "" for corner in CORNERS]
        key = f"{name}:spec:{row['name']}"
        if not figures:
            state = "not measured"
        elif all(holds(row, value) for value in figures.values()):
            state = "met"
        elif row.get("stretch"):
            state = "stretch, missed"
        elif key in waiting:
            state = "missed, pending"
        else:
            state = "missed"
        where = "model" if row["name"] in MODEL_ROWS else source
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {about} (`{row['name']}`) | {limit_text(row)} | {' | '.join(cells)} | {where} | {state} |")
    return "\n".join(lines)


def second_step_curves(spec, corners=CORNERS):
    """Second step over the isolated step against spacing, by corner and range, from the pairs runs."""
    curves = {}
    for corner in corners:
        path = Path(spec) / "pairs" / corner / SECOND_STEP_TABLE
        if not path.exists():
            raise DatasheetError(f"{path} is missing; run the pairs bench at {corner}")
        found = {}
        with path.open() as handle:
            for number, entry in enumerate(csv.DictReader(handle), start=2):
                try:
                    point = (float(entry["spacing_ns"]), float(entry["second_over_isolated"]))
                except (KeyError, TypeError, ValueError):
                    raise DatasheetError(f"{path} line {number} is not a range, a spacing and a ratio")
                found.setdefault(entry["range"], []).append(point)
        missing = [name for name in SECOND_STEP_RANGES if name not in found]
        if missing:
            raise DatasheetError(f"{path} has no {', '.join(missing)} rows")
        curves[corner] = {name: np.array(sorted(found[name])) for name in SECOND_STEP_RANGES}
    return curves


def coarse_rate(figures):
    """The pairs figures of one corner with the highest coarse count rate, 1 / coarse wait, added."""
    wait = figures.get("coarse_wait_ns", math.nan)
    if wait > 0:
        figures = dict(figures, coarse_rate_mhz=1e3 / wait)
    return figures


# PLOTS

def second_step_plot(curves, path, pyplot):
    # Pairs below the dead time count once, and are left out so the scale shows the shortfall.
    def counted(points):
        return points[:, 0], np.where(points[:, 1] > 0.5, points[:, 1], np.nan)

    lowest = np.nanmin([np.nanmin(counted(points)[1]) for ranges in curves.values() for points in ranges.values()])
    figure, (fine, coarse) = pyplot.subplots(1, 2, figsize=(6, 2.8), sharey=True)
    for index, (corner, ranges) in enumerate(curves.items()):
        color = f"C{index}"
        fine.plot(*counted(ranges["fine_bottom"]), color=color, label=corner)
        fine.plot(*counted(ranges["fine_top"]), color=color, linestyle="--")
        coarse.plot(*counted(ranges["coarse"]), color=color, label=corner)
    fine.set_title("fine, bottom (solid) and top (dashed)", fontsize=8)
    coarse.set_title("coarse", fontsize=8)
    fine.set_ylabel("second step / isolated step")
    for axes in (fine, coarse):
        axes.set_xlabel("pair spacing (ns)")
        axes.set_xlim(0, 26)
        axes.set_ylim(min(0.85, lowest - 0.01), 1.02)
        axes.grid(linewidth=0.3)
    coarse.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plots(run, highrate_run, folder):
    # Imported here, so the tests of the tables run without Matplotlib.
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    spec = Path(run) / "bogtally" / "spec"

    # STAIRCASE AND INL
    # Each 512-count file is read once, for both plots.
    def count_levels(path, needed):
        wave, arrivals = staircase.load(path, needed, 512)
        return staircase.sample_levels(wave, "int", arrivals)

    staircases = {corner: count_levels(spec / "count" / corner / "stair.txt", ("int", "col")) for corner in CORNERS}
    model = count_levels(spec / "model" / "tt" / "model_count.txt", ("int",))

    def inl(levels):
        step = staircase.mean_step(levels)
        return (levels - levels[0] - step * np.arange(len(levels))) / step

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, levels in staircases.items():
        upper.plot(levels, label=corner)
        lower.plot(inl(levels), label=corner)
    lower.plot(inl(model), "k--", label="model, tt")
    upper.set_ylabel("int (V)")
    lower.set_ylabel("end-point INL (LSB)")
    lower.set_xlabel("count")
    upper.legend(fontsize=8)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "staircase.png", dpi=80)

    # STEP AGAINST THE INT LEVEL
    def smoothed(levels, width=16):
        kernel = np.ones(width) / width
        return np.convolve(levels[:-1], kernel, "valid"), np.convolve(np.diff(levels), kernel, "valid") * 1e3

    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    for corner, levels in staircases.items():
        axes.plot(*smoothed(levels), label=corner)
    axes.plot(*smoothed(model), "k--", label="model, tt")
    axes.set_xlabel("int (V)")
    axes.set_ylabel("fine step (mV), mean of 16")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "step_level.png", dpi=80)

    # RIPPLE SHIFT IN SIX PHASES
    phases = ["rise\n2 ns before", "fall\n2 ns before", "rise\nmid", "fall\nmid",
              "rise\n10 ns before", "fall\n10 ns before"]
    figure, axes = pyplot.subplots(figsize=(6, 3))
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        found = highrate.read_figures(spec / "ripple" / corner / "post.log")
        shifts = [found.get(f"shift_lsb_phase{index}", math.nan) for index in range(1, len(phases) + 1)]
        axes.bar(np.arange(len(phases)) + (offset - (len(CORNERS) - 1) / 2) * width, shifts, width, label=corner)
    axes.axhline(1.0, color="k", linewidth=0.8)
    axes.set_xticks(range(len(phases)), phases, fontsize=7)
    axes.set_ylabel("count shift (LSB)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "ripple.png", dpi=80)

    # SECOND STEP AGAINST SPACING
    second_step_plot(second_step_curves(spec), folder / "second_step.png", pyplot)

    # COUNT RESPONSE
    # The model's runs go to a scratch folder, so nothing but the plots lands in doc/.
    with tempfile.TemporaryDirectory() as work:
        dead_time, points = count_response(highrate_run, work)
    rates = np.logspace(6, 9, 200)
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.loglog(rates * 1e-6, rates * 1e-6, "k:", linewidth=0.8, label="no dead time")
    axes.loglog(rates * 1e-6, rates / (1 + rates * dead_time) * 1e-6, "C0", linewidth=0.8, label="n/(1 + n T)")
    axes.loglog(rates * 1e-6, rates * np.exp(-rates * dead_time) * 1e-6, "C1", linewidth=0.8, label="n exp(-n T)")
    for response, style in (("nonparalyzable", "C0s"), ("paralyzable", "C1^")):
        found = np.array(points[response]) * 1e-6
        axes.loglog(found[:, 0], found[:, 1], style, markersize=4, label=f"model, {response.replace('non', 'non-')}")
    for rate in highrate.RATES_MHZ:
        found = highrate.read_figures(Path(highrate_run) / "spec" / f"highrate_{rate}" / "tt" / "post.log")
        if "rate_counted_mhz" in found:
            axes.loglog(found["rate_in_mhz"], found["rate_counted_mhz"], "ko")
    axes.set_xlabel("photon rate n (Mcounts/s)")
    axes.set_ylabel("count rate m (Mcounts/s)")
    axes.set_title(f"T_dead = {dead_time * 1e9:g} ns at tt, dots: transistors", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "count_response.png", dpi=80)
    pyplot.close("all")


def count_response(highrate_run, work):
    """Photon and count rates (Hz) of the model at tt on Poisson trains, in each response."""
    run = Path(highrate_run) / "spec" / "model" / "tt"
    model_figures = highrate.read_figures(run / "command.log")
    if "dead_time_ns" not in model_figures:
        raise DatasheetError("the high-rate run has no dead time from the model")
    params = run / "model.params"
    if not params.exists():
        raise DatasheetError(f"{params} is missing")
    binary = highrate.compile_model(Path(work))
    points = {
        response: [highrate.model_response(binary, params.resolve(), Path(work), rate, response)
                   for rate in RESPONSE_RATES_HZ]
        for response in highrate.RESPONSES
    }
    return model_figures["dead_time_ns"] * 1e-9, points


def mean_steps(path):
    """The model's mean step (V a count) by range and rate, from the high-rate run."""
    steps = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror or error}")
    for line in lines:
        fields = line.split()
        try:
            range_name, rate, step_mv = fields[0], int(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        steps[(range_name, rate)] = step_mv * 1e-3
    expected = {(range_name, rate) for range_name in highrate.STEP_FRAMES for rate in highrate.STEP_RATES_MHZ}
    if set(steps) != expected:
        raise DatasheetError(f"{path} does not hold the mean step of both ranges at every rate")
    return steps


# DOCUMENT

def area_rows(run):
    path = Path(run) / "bogtally_core" / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run signoff on the core first")
    figures = json.loads(path.read_text())["figures"]
    lines = []
    for cell in ("counter_cell", "ota"):
        key = f"{cell}.area_um2"
        if key not in figures:
            raise DatasheetError(f"{path} has no {key}")
        lines.append(f"| {cell} | {figures[key]:.1f} |")
    return lines


def pixel_devices():
    """Transistors of the blocks that are not drawn yet."""
    total = 0
    for block in ("quench", "shaper", "readout"):
        text = (ROOT / "spice" / f"{block}.sp").read_text()
        total += len(re.findall(r"^x\S+\s.*sky130_fd_pr__[np]fet", text, flags=re.MULTILINE))
    return total


def document(run, highrate_run, date):
    waiting = pending("signoff/pending")
    spec = Path(run) / "bogtally" / "spec"
    model = highrate.read_figures(spec / "model" / "tt" / "command.log")
    dead_time, trains = highrate.results(highrate_run, "tt")
    rate_table = highrate.table(dead_time, trains, "tt")
    follows = highrate.follows(dead_time, trains)
    wait, coarse_dead_time, coarse_trains = highrate.coarse_results(highrate_run, "tt")
    coarse_rate_table = highrate.coarse_table(wait, coarse_dead_time, coarse_trains, "tt")
    coarse_follows = highrate.coarse_follows(wait, coarse_dead_time, coarse_trains)
    step_rate_table = highrate.step_table(mean_steps(Path(highrate_run) / "mean_step.txt"), "tt")
    power = {corner: highrate.read_figures(spec / "power" / corner / "run.log") for corner in CORNERS}
    pairs = {corner: coarse_rate(highrate.read_figures(spec / "pairs" / corner / "post.log")) for corner in CORNERS}
    coarse = {corner: highrate.read_figures(spec / "coarse" / corner / "post.log") for corner in CORNERS}
    count = {corner: highrate.read_figures(spec / "count" / corner / "post.log") for corner in CORNERS}
    devices = pixel_devices()

    def corner_row(name, table, key, digits="{:.3g}"):
        cells = [digits.format(table[corner][key]) if key in table[corner] else "" for corner in CORNERS]
        return f"| {name} | {' | '.join(cells)} |"

    text = f"""<!-- Generated file: {COMMAND} (tools/datasheet.py) writes it and the plots in doc/plots/ from the runs named below. -->
# Bogtally datasheet

Bogtally is an in-pixel analog photon counter for a SPAD imager in SKY130. Each avalanche moves
one charge packet, a 10 fF MIM cell swung by 0.1 V, into a 1.4 pF integration capacitor Cint.
The pixel voltage int climbs by about 0.7 mV a count from the 0.15 V reset level, for 512 counts
in the fine range. The range pin adds three packet cells for a coarse step of about four fine
steps. A five-transistor follower holds the switches' well at the int level, and a pfet source
follower with row select drives a shared column.

The figures below come from `signoff run signoff/bogtally.toml` and
`signoff run signoff/bogtally_core.toml` ({date}), with the counter cell and the OTA extracted
from their layout (capacitance only) and the other blocks as schematics with wire-load
estimates. signoff counts such a figure as schematic, because part of the channel has no
layout. The drawn core's own rows run on the counter cell and the OTA alone, fed by bench
sources, and count as extracted. The count response comes from `make highrate` ({date}). Mismatch rows use 30 fixed
seeds at tt.

## Pins

| pin | kind | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | every transistor of the pixel |
| vnw | bias | VDD level, quiet | deep n-well and the follower's input wells |
| anode | analog in | 0 to 1.5 V | SPAD anode, cathode at breakdown plus 1.5 V |
| vq, vbp | bias | from the column's bias block | quench current, OTA tail and column source |
| vrst | reference | 0.15 V | reset level of Cint |
| vrefl, vrefh | reference | vrefl 0.2 V and vrefh 0.3 V, the levels at which the benches run | swing of the packet cells |
| clear | digital in | 1 resets, at least 200 ns, and at least 3 us for the first clear after VDD and iref come up | sel must be high when clear falls; no count starts while clear is high, and a held coarse avalanche is dropped |
| range | digital in | 1 selects the coarse step | changed only while clear is high |
| sel | digital in | 1 selects the row | may go low while counting; col settles within 0.1 LSB 0.83 us after sel rises, to a level 0.01 to 0.15 LSB from a row selected throughout (0.68 to 0.83 us at tt, ss_cold, ff_hot and fs_hot after 950 ns low with 16 counts; select bench run to 2.65 us after sel rises, 2026-12-24) |
| col | analog out | about int + 0.6 V | shared column line |
| vddc | supply | the pixels' vdd net | supply of the column source and the bias block. It must be the pixels' vdd net, since vbp is decoupled to it. With vddc quiet while vdd ripples, the supply ripple row fails. |

## Operation

| figure | {' | '.join(CORNERS)} |
|---|{'---|' * len(CORNERS)}
{corner_row("fine step, mean of 512 counts (mV)", count, "step_mv")}
{corner_row("int after 512 fine counts (V)", count, "top_v")}
{corner_row("fine step in the coarse bench (mV)", coarse, "fine_step_mv")}
{corner_row("coarse step in the coarse bench (mV)", coarse, "coarse_step_mv")}
{corner_row("fine dead time (ns)", pairs, "dead_time_ns")}
{corner_row("coarse dead time (ns)", pairs, "coarse_dead_time_ns")}
{corner_row("coarse wait, first avalanche to a held second count (ns)", pairs, "coarse_wait_ns")}
{corner_row("highest coarse count rate, 1 / coarse wait (Mcounts/s)", pairs, "coarse_rate_mhz")}
{corner_row("latest second step of a coarse pair (ns)", pairs, "coarse_second_step_ns")}
{corner_row("pixel supply current at 10 Mcounts/s, fine range (uA)", power, "idd_fine_ua")}
{corner_row("pixel supply current at 10 Mcounts/s, coarse range (uA)", power, "idd_coarse_ua")}

The fine range holds 512 counts and the coarse range about 128 over the same swing. The pixel
supply current excludes the column source and the shared bias masters.

A dead time is the least spacing from which every pair of avalanches counts two whole steps.
In the coarse range the shaper holds each sequence until the follower has recovered from the
last coarse swing return, so a second avalanche inside that wait is counted when the wait ends,
up to the latest second step above, and a third one inside it is lost. The coarse range
therefore counts at most one avalanche per wait, and the highest coarse count rate above is
1 / wait. The wait is the longest of the held pairs of the pairs bench at that corner.

## Step after a short gap

![Second step against pair spacing](plots/second_step.png)

The second step of a pair over an isolated step, against the spacing of the pair, from the
pairs bench at each corner. The fine pairs run from the bottom and from the top of the
staircase. Below the dead time the second avalanche is lost and the pair is left out of the
plot. Above it the second step is short while guard recovers from the first swing return, so
under Poisson arrivals the step depends on the time since the last count. The pairs bench's
post script writes the points in `second_step.csv` in its run folder.

## Area

| block | area (um2) |
|---|---|
{chr(10).join(area_rows(run))}

The drawn core with both blocks is 39.88 x 44.90 um (1790.6 um2, `make layout`). Quench, shaper
and readout are not drawn. A pixel estimate adds their {devices} transistors at about 3 um2 each
with their wiring, {3 * devices} um2, for about {1791 + 3 * devices} um2 in all.

![Drawn core](layout.png)

## Specification

Each row at each corner, on the channel with the extracted core unless it says model. A row
marked pending stands in the pending list with its reason and best figure.

{spec_table("signoff/bogtally.toml", "bogtally", run, waiting, "schematic, core extracted")}

The drawn core's own configuration:

{spec_table("signoff/bogtally_core.toml", "bogtally_core", run, waiting, "core alone, extracted")}

## Staircase and linearity

![Staircase and INL](plots/staircase.png)

The end-point INL of 5 to 6 LSB follows the follower's error, which falls by about 8 mV from
the bottom of the staircase to the top, and each count carries the packet's capacitance times
that error. The step against the int level shows the same slope.

![Step against the int level](plots/step_level.png)

## Supply ripple

![Count shift from VDD ripple](plots/ripple.png)

A 50 mV square ripple with 1 ns edges, in six phases against the pulses, during 64 counts.

## Model

`model/bogtally.sv` is a real-number model of the channel whose parameters come from block runs
at each corner (`signoff sim signoff/bogtally.toml model`). The model bench compares its mean
step with 16-count transistor runs from resets at 0.15, 0.35 and 0.50 V in both ranges. At tt
the worst of the six is {model.get('step_error_pct', math.nan):.3g} %, and from the bottom of the fine range the model predicts
{model.get('model_step_fine_bottom_mv', math.nan):.4g} mV against {model.get('transistor_step_fine_bottom_mv', math.nan):.4g} mV on the transistors. Its fine dead time is
{model.get('dead_time_ns', math.nan):g} ns, its coarse dead time {model.get('dead_time_coarse_ns', math.nan):g} ns, and its end-point INL
{model.get('inl_lsb', math.nan):.3g} LSB over 512 counts. The model drops an avalanche closer than the dead time
of its range. In the coarse range it holds the first avalanche after the dead time until the
coarse wait ends, as the shaper does, with the wait of {model.get('coarse_wait_ns', math.nan):.3g} ns taken from the
transistors' pair sweep, and its coarse Poisson train at 30 Mcounts/s is within
{model.get('hold_error_pct', math.nan):.2g} % of the held response m = n / (n W + exp(-n (W - T_dead))).

## Count response

![Count rate against photon rate](plots/count_response.png)

{rate_table}

{follows}

{coarse_rate_table}

{coarse_follows}

The mean step depends on the time since the last count, so it falls slightly with the count rate.

{step_rate_table}

Section 3 of "Dynamic range extension for photon counting arrays" gives the paralyzable
response m = n exp(-n T_dead) for passive recharge and the non-paralyzable one,
m = n/(1 + n T_dead), for active event-driven recharge. The model applies the non-paralyzable
response by default, as the specification names it, and the paralyzable one when it is run with
`+response=paralyzable`. The marks in the plot are the model's own Poisson trains of 20000
avalanches in each mode.
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from the sign-off runs.")
    parser.add_argument("--run", default="build/signoff", help="folder of the signoff runs")
    parser.add_argument("--highrate", default="build/highrate", help="folder of make highrate")
    parser.add_argument("--date", help="date of the runs (default: that of the channel's sign-off report)")
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.date is None:
            report = Path(args.run) / "bogtally" / "report.json"
            args.date = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
        plots(args.run, args.highrate, args.out / "plots")
        text = document(args.run, args.highrate, args.date)
    except (DatasheetError, WaveError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (args.out / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
PRINTED = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=")


class RunError(Exception):
    pass


# READING

def read_figures(folder):
    # A bench with a post script prints its figures to post.log, after the deck's run.log. A
    # command bench prints them to command.log.
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        log = folder / "command.log"
    if not log.is_file():
        raise RunError(f"{log}: missing, the run did not happen")
    text = log.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    if not figures:
        raise RunError(f"{folder}: no figure printed")
    return figures


def check_log(log, corners, benches):
    # signoff sim gives one line a run. A run that printed its figures starts with name=value,
    # and a voided run names its error there instead.
    if not log.is_file():
        raise RunError(f"{log}: missing")
    lines = log.read_text(errors="replace").splitlines()
    for bench in benches:
        for corner in corners:
            head = f"{bench} {corner}: "
            found = [line[len(head):] for line in lines if line.startswith(head)]
            if not found:
                raise RunError(f"{bench} at {corner}: no run in {log}")
            if not PRINTED.match(found[-1]):
                raise RunError(f"{bench} at {corner}: {found[-1]}")


def parse_request(text):
    bench, _, names = text.partition(":")
    if not bench:
        raise RunError(f"{text}: no bench named")
    return bench, [name.lower() for name in names.split(",") if name]


# TABLE

def collect(folder, corners, requests):
    table = []
    for bench, names in requests:
        runs = {corner: read_figures(folder / "spec" / bench / corner) for corner in corners}
        wanted = names
        if not wanted:
            wanted = []
            for figures in runs.values():
                wanted += [name for name in figures if name not in wanted]
        for name in wanted:
            values = []
            for corner in corners:
                if name not in runs[corner]:
                    raise RunError(f"{bench} at {corner}: figure {name} not printed")
                value = runs[corner][name]
                if not math.isfinite(value):
                    raise RunError(f"{bench} at {corner}: figure {name} is {value}")
                values.append(value)
            table.append((bench, name, values))
    return table


def render(corners, table):
    lines = ["| bench | figure | " + " | ".join(corners) + " |"]
    lines.append("|---|---|" + "---|" * len(corners))
    for bench, name, values in table:
        lines.append(f"| {bench} | {name} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of the figures that signoff sim runs printed")
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("corners", help="corners, with commas between them")
    parser.add_argument("requests", nargs="+", help="BENCH or BENCH:FIGURE,FIGURE")
    parser.add_argument("--log", type=Path, help="what signoff sim printed, checked for voided runs")
    parser.add_argument("--table", type=Path, help="also write the table here")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise RunError("no corner given")
        requests = [parse_request(text) for text in args.requests]
        if args.log:
            check_log(args.log, corners, [bench for bench, _ in requests])
        table = collect(args.folder, corners, requests)
    except RunError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    text = render(corners, table)
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parents[1]
CASES = TOOLS.parent / "tests" / "cases"
SCRIPT = TOOLS / "staircase.py"
sys.path.insert(0, str(TOOLS))
sys.path.insert(0, str(TOOLS.parent / "benches"))

import arrivals  # noqa: E402
import staircase  # noqa: E402

LSB = 0.7e-3
START = 0.2
COL_SHIFT = 0.6  # source follower gate-source voltage
FIRST = 10e-9
PERIOD = 20e-9
HEADER = "time v(trig) v(xchan.xpix.xcell.int) v(col) v(range)"


# SYNTHETIC STAIRCASES

def arrival_times(count):
    return FIRST + PERIOD * np.arange(count)


def staircase_rows(steps, col_steps=None, ranges=None, hold=None):
    levels = START + np.concatenate(([0.0], np.cumsum(steps)))
    col = START + COL_SHIFT + np.concatenate(([0.0], np.cumsum(steps if col_steps is None else col_steps)))
    ranges = np.zeros(len(steps)) if ranges is None else ranges

    # Int and col move 0.3 ns to 0.4 ns after the rising edge, well before the
    # falling edge at 1 ns, so reading the wrong edge gives a wrong staircase.
    rows = [(0.0, 0.0, levels[0], col[0], ranges[0])]
    for index, arrival in enumerate(arrival_times(len(steps))):
        before = (levels[index], col[index], ranges[index])
        after = (levels[index + 1], col[index + 1], ranges[index])
        for offset, trig, values in ((0.0, 0.0, before), (0.05e-9, 1.0, before), (0.3e-9, 1.0, before),
                                     (0.4e-9, 1.0, after), (1.0e-9, 1.0, after), (1.05e-9, 0.0, after)):
            rows.append((arrival + offset, trig, *values))

    last = arrival_times(len(steps))[-1]
    rows.append((last + PERIOD, 0.0, levels[-1], col[-1], ranges[-1]))

    # hold after 1 us of settling
    if hold is not None:
        duration, change = hold
        rows.append((last + 1e-6, 0.0, levels[-1], col[-1], ranges[-1]))
        rows.append((last + 1e-6 + duration, 0.0, levels[-1] + change, col[-1] + change, ranges[-1]))
    return np.array(rows)


def write_rows(path, rows, header=HEADER):
    lines = [" " + header]
    lines += ["".join(f" {value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_staircase(path, steps, **options):
    return write_rows(path, staircase_rows(np.asarray(steps, dtype=float), **options))


def run(*args, cwd=None, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, cwd=cwd, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def assert_fails(result, reason):
    assert result.returncode == 1
    assert "= " not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert reason in result.stderr


def close(value, expected, tolerance=1e-5):
    return abs(value - expected) <= tolerance


# KNOWN STAIRCASE

ODD_INDEX = 40
ODD_STEP = 1.0e-3


def known_steps():
    steps = np.full(512, LSB)
    steps[ODD_INDEX] = ODD_STEP
    return steps


def test_known_staircase(tmp_path):
    wave = write_staircase(tmp_path / "count.txt", known_steps())
    result = figures(run("count", wave, "--counts", 512))

    mean = (511 * LSB + ODD_STEP) / 512
    inl = ((ODD_STEP - LSB) - (ODD_INDEX + 1) * (mean - LSB)) / mean
    assert close(result["step_mv"], mean * 1e3)
    assert close(result["tail_step_mv"], 0.7)
    assert close(result["top_v"], START + 511 * LSB + ODD_STEP)
    assert close(result["start_v"], START)
    assert close(result["inl_lsb"], inl, 1e-4)
    assert close(result["dnl_lsb"], ODD_STEP / mean - 1, 1e-4)
    assert result["miscounts"] == 0


def test_dnl_and_step_modes(tmp_path):
    wave = write_staircase(tmp_path / "count.txt", known_steps())
    mean = (511 * LSB + ODD_STEP) / 512

    result = figures(run("dnl", wave))
    assert close(result["dnl_lsb"], ODD_STEP / mean - 1, 1e-4)
    assert close(result["step_mv"], mean * 1e3)

    result = figures(run("step", wave))
    assert close(result["step_mv"], mean * 1e3)
    assert result["miscounts"] == 0


def test_arrivals_on_rising_edge():
    rows = staircase_rows(np.full(8, LSB))
    arrivals = staircase.find_arrivals(rows[:, 0], rows[:, 1])
    assert np.allclose(arrivals, arrival_times(8) + 0.025e-9, rtol=0, atol=1e-12)


def test_falling_edge_reading_is_caught(tmp_path):
    rows = staircase_rows(known_steps())
    rows[:, 1] = 1.0 - rows[:, 1]
    result = figures(run("count", write_rows(tmp_path / "inverted.txt", rows)))

    # The rising edges of the inverted trigger are the falling edges of the
    # real one, and the known answer above must not pass on them.
    assert not close(result["start_v"], START)
    assert result["dnl_lsb"] > 0.9
    assert result["miscounts"] == 1


def test_falling_staircase_keeps_sign(tmp_path):
    wave = write_staircase(tmp_path / "falling.txt", np.full(64, -LSB))

    result = figures(run("step", wave))
    assert close(result["step_mv"], -0.7)
    assert result["miscounts"] == 64

    assert_fails(run("count", wave), "positive step")
    assert_fails(run("dnl", wave), "positive step")


# MISCOUNTS

def test_clipped_column(tmp_path):
    steps = np.full(512, LSB)
    col_steps = steps.copy()
    col_steps[500:] = 0.0
    wave = write_staircase(tmp_path / "clipped.txt", steps, col_steps=col_steps)

    assert figures(run("count", wave))["miscounts"] == 12
    assert figures(run("step", wave))["miscounts"] == 12


def test_double_step(tmp_path):
    steps = np.full(16, LSB)
    steps[5] = 2 * LSB
    wave = write_staircase(tmp_path / "double.txt", steps)

    assert figures(run("step", wave, "--counts", 16))["miscounts"] == 1
    assert figures(run("count", wave))["miscounts"] == 1


# COARSE RANGE

# The coarse bench's own train timing.
COARSE_LSB = 2.8e-3
SPACING = arrivals.SPACING_NS * 1e-9
PAUSE = arrivals.PAUSE_NS * 1e-9
RANGE_DELAY = arrivals.RANGE_DELAY_NS * 1e-9
RANGE_HIGH = 1.8


def group_rows(groups, jump=0.0, delay=RANGE_DELAY):
    """Rows of groups of counts, each a range and its steps, with a pause and a range change
    between groups that moves int by jump."""
    level = START
    arrival = FIRST
    rows = [(0.0, 0.0, level, level + COL_SHIFT, RANGE_HIGH * groups[0][0])]
    for index, (coarse, steps) in enumerate(groups):
        selected = RANGE_HIGH * coarse
        for step in steps:
            after = level + step
            for offset, trig, value in ((0.0, 0.0, level), (0.05e-9, 1.0, level), (0.3e-9, 1.0, level),
                                        (0.4e-9, 1.0, after), (1.0e-9, 1.0, after), (1.05e-9, 0.0, after)):
                rows.append((arrival + offset, trig, value, value + COL_SHIFT, selected))
            level = after
            arrival += SPACING
        last = arrival - SPACING
        if index + 1 < len(groups):
            change = last + delay
            following = RANGE_HIGH * groups[index + 1][0]
            rows.append((change, 0.0, level, level + COL_SHIFT, selected))
            level += jump
            rows.append((change + 1e-9, 0.0, level, level + COL_SHIFT, following))
            arrival = last + PAUSE
    rows.append((last + 2 * SPACING, 0.0, level, level + COL_SHIFT, selected))
    return np.array(rows)


def group(coarse, count, step, first=None):
    steps = np.full(count, step)
    steps[0] = step if first is None else first
    return (coarse, steps)


def banded(order, fine=LSB, coarse=COARSE_LSB, fine_count=5, coarse_count=27):
    # The first count of every group is 60% off, and must be left out.
    groups = []
    for index, kind in enumerate(order):
        if kind == "f":
            step = fine[index // 2] if np.ndim(fine) else fine
            groups.append(group(0, fine_count, step, first=1.6 * step))
        else:
            groups.append(group(1, coarse_count, coarse, first=0.4 * coarse))
    return groups


def coarse_run(tmp_path, groups, *options, **rows):
    wave = write_rows(tmp_path / "coarse.txt", group_rows(groups, **rows))
    return run("coarse", wave, *options)


def test_coarse_known_ratio_fine_first(tmp_path):
    result = figures(coarse_run(tmp_path, banded("fcfcfcfcf"), "--counts", 133, "--groups", 9))
    assert close(result["fine_step_mv"], 0.7)
    assert close(result["coarse_step_mv"], 2.8)
    assert close(result["ratio"], 4.0)
    assert close(result["ratio_bottom"], 4.0)
    assert result["groups"] == 9


def test_coarse_known_ratio_coarse_first(tmp_path):
    result = figures(coarse_run(tmp_path, banded("cfcfcfc"), "--groups", 7))
    assert close(result["fine_step_mv"], 0.7)
    assert close(result["coarse_step_mv"], 2.8)
    assert close(result["ratio"], 4.0)
    assert result["groups"] == 7


def test_coarse_pools_unequal_groups(tmp_path):
    # 4 fine counts at 0.8 mV and 8 at 0.6 mV pool to 2/3 mV, where a mean of the group
    # means would give 0.7 mV.
    groups = [group(0, 5, 0.8e-3, first=0.1e-3), group(1, 10, COARSE_LSB), group(0, 9, 0.6e-3, first=2e-3)]
    result = figures(coarse_run(tmp_path, groups))
    assert close(result["fine_step_mv"], 2 / 3)
    assert close(result["ratio"], 4.2)
    assert close(result["ratio_bottom"], 3.5)


def test_coarse_bottom_group(tmp_path):
    # The fine step falls up the staircase, and the bottom group is the lowest, not the first.
    for order, fine in (("fcfcf", [0.72e-3, 0.70e-3, 0.68e-3]), ("cfcfc", [0.72e-3, 0.68e-3])):
        result = figures(coarse_run(tmp_path, banded(order, fine=fine)))
        assert close(result["fine_step_mv"], np.mean(fine) * 1e3)
        assert close(result["ratio"], 2.8e-3 / np.mean(fine))
        assert close(result["ratio_bottom"], 2.8 / 0.72)


def test_coarse_pause_stays_out(tmp_path):
    # A 3 mV jump at every range change must enter neither mean.
    result = figures(coarse_run(tmp_path, banded("fcfcfcfcf"), jump=3e-3))
    assert close(result["fine_step_mv"], 0.7)
    assert close(result["coarse_step_mv"], 2.8)


def test_coarse_half_step_and_swapped_ranges(tmp_path):
    result = figures(coarse_run(tmp_path, banded("fcfcfcfcf", coarse=1.4e-3)))
    assert close(result["ratio"], 2.0)

    # Coarse steps shorter than fine ones give a ratio below one, not its inverse.
    result = figures(coarse_run(tmp_path, banded("fcfcfcfcf", fine=COARSE_LSB, coarse=LSB)))
    assert close(result["ratio"], 0.25)
    assert close(result["fine_step_mv"], 2.8)


def test_coarse_missing_group(tmp_path):
    groups = banded("fcfcfcfcf")
    del groups[-2:]
    assert_fails(coarse_run(tmp_path, groups, "--groups", 9), "7 range groups, expected 9")


def test_coarse_single_arrival_group(tmp_path):
    groups = banded("fcfcf")
    groups[2] = group(0, 1, LSB)
    assert_fails(coarse_run(tmp_path, groups), "single arrival")


def test_coarse_range_change_too_soon(tmp_path):
    # A range change less than one spacing after the last count would land in its step.
    assert_fails(coarse_run(tmp_path, banded("fcf"), delay=SPACING - 5e-9), "changes range")


def test_coarse_needs_both_ranges(tmp_path):
    wave = write_staircase(tmp_path / "fine.txt", np.full(16, LSB))
    assert_fails(run("coarse", wave), "one range")


# SUPPLY RIPPLE

def ripple_figures(tmp_path, shifts):
    quiet = write_staircase(tmp_path / "quiet.txt", np.full(64, LSB))
    phases = []
    for index, shift in enumerate(shifts, start=1):
        steps = np.full(64, LSB)
        steps[30] += shift * LSB
        phases.append(write_staircase(tmp_path / f"phase{index}.txt", steps))
    return figures(run("ripple", quiet, *phases, "--counts", 64))


def check_ripple(result, shifts):
    assert close(result["shift_lsb"], 1.2, 1e-4)
    for index, shift in enumerate(shifts, start=1):
        assert close(result[f"shift_lsb_phase{index}"], abs(shift), 1e-4)


def test_ripple_worst_first(tmp_path):
    shifts = [-1.2, 0.5, 0.3]
    check_ripple(ripple_figures(tmp_path, shifts), shifts)


def test_ripple_worst_last(tmp_path):
    shifts = [0.3, 0.5, -1.2]
    check_ripple(ripple_figures(tmp_path, shifts), shifts)


def test_ripple_needs_equal_counts(tmp_path):
    quiet = write_staircase(tmp_path / "quiet.txt", np.full(64, LSB))
    phase = write_staircase(tmp_path / "phase.txt", np.full(63, LSB))
    assert_fails(run("ripple", quiet, phase), "quiet run")


# DROOP

HOLD = 100e-6


def droop_figures(tmp_path, droops):
    runs = []
    for index, droop in enumerate(droops, start=1):
        hold = (HOLD, -droop * LSB)
        runs.append(write_staircase(tmp_path / f"run{index}.txt", np.full(4, LSB), hold=hold))
    return figures(run("droop", *runs, "--counts", 4))


def check_droop(result, droops):
    assert close(result["droop_lsb"], 0.8, 1e-4)
    for index, droop in enumerate(droops, start=1):
        assert close(result[f"droop_lsb_run{index}"], droop, 1e-4)
    assert close(result["leak_pa"], 0.8 * LSB * 1.4e-12 / HOLD * 1e12, 1e-3)


def test_droop_worst_first(tmp_path):
    droops = [0.8, 0.3, 0.5]
    check_droop(droop_figures(tmp_path, droops), droops)


def test_droop_worst_last(tmp_path):
    droops = [0.5, 0.3, 0.8]
    check_droop(droop_figures(tmp_path, droops), droops)


def test_droop_needs_hold(tmp_path):
    wave = write_staircase(tmp_path / "short.txt", np.full(4, LSB))
    assert_fails(run("droop", wave), "1 us")


# FIXED CASES AND ERRORS

def test_two_counts_case():
    result = figures(run("count", CASES / "two_counts.txt", "--counts", 2))
    assert close(result["step_mv"], 0.7)
    assert close(result["top_v"], 0.2014)
    assert close(result["dnl_lsb"], 0.0, 1e-4)
    assert result["miscounts"] == 0


def test_relative_name_uses_signoff_dir(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(CASES))
    result = figures(run("dnl", "two_counts.txt", cwd=tmp_path, env=env))
    assert close(result["step_mv"], 0.7)


def test_missing_file(tmp_path):
    assert_fails(run("count", tmp_path / "absent.txt"), "cannot read")


def test_garbled_file():
    assert_fails(run("count", CASES / "garbled.txt"), "non-numeric")


def test_truncated_row():
    assert_fails(run("count", CASES / "truncated.txt"), "fields")


def test_missing_int_column():
    assert_fails(run("count", CASES / "no_int.txt"), "int column")


def test_wrong_count():
    assert_fails(run("count", CASES / "two_counts.txt", "--counts", 3), "expected 3")


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert_fails(run("step", empty), "empty")


def test_missing_header(tmp_path):
    rows = staircase_rows(np.full(4, LSB))
    wave = tmp_path / "bare.txt"
    wave.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    assert_fails(run("step", wave), "header")


def test_time_must_increase(tmp_path):
    rows = staircase_rows(np.full(4, LSB))
    rows[5, 0] = rows[4, 0]
    assert_fails(run("step", write_rows(tmp_path / "stuck.txt", rows)), "time")


def test_single_arrival(tmp_path):
    wave = write_staircase(tmp_path / "single.txt", [LSB])
    assert_fails(run("step", wave), "at least 2")

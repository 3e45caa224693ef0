import subprocess
import sys
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parents[1]
CASES = TOOLS.parent / "tests" / "cases"
SCRIPT = TOOLS / "pairs.py"
sys.path.insert(0, str(TOOLS))

import pairs  # noqa: E402

LSB = 0.7e-3
START = 0.2
HEADER = "time v(trig) v(xchan.xpix.int) v(range)"


# SYNTHETIC SWEEPS

def sweep_rows(counted, coarse_counted=None, lsb=LSB, ratio=4.0):
    """Rows of one fine and one coarse sweep, with the steps that each pair leaves."""
    slots = pairs.schedule()
    coarse_counted = counted if coarse_counted is None else coarse_counted
    rows = [(0.0, 0.0, START, 0.0)]
    level = START
    start = pairs.FIRST_NS * 1e-9
    for step_lsb, range_level, results in ((lsb, 0.0, counted), (lsb * ratio, 1.8, coarse_counted)):
        pair_index = 0
        for slot in slots:
            if len(slot) == 2:
                steps = results(slot[1]) if callable(results) else results[pair_index]
                pair_index += 1
            else:
                steps = 1.0
            arrivals = [start + offset * 1e-9 for offset in slot]

            # The level moves 3 ns after the first arrival and settles well before the next slot.
            for arrival in arrivals:
                rows.append((arrival - 0.05e-9, 0.0, level, range_level))
                rows.append((arrival + 0.05e-9, 1.0, level, range_level))
                rows.append((arrival + 0.45e-9, 1.0, level, range_level))
                rows.append((arrival + 0.55e-9, 0.0, level, range_level))
            level_after = level + steps * step_lsb
            rows.append((arrivals[-1] + 3e-9, 0.0, level_after, range_level))
            level = level_after
            start += pairs.SLOT_NS * 1e-9
        rows.append((start - 1e-9, 0.0, level, range_level))
        start += pairs.RANGE_PAUSE_NS * 1e-9
    rows.append((start, 0.0, level, 1.8))
    rows.sort(key=lambda row: row[0])
    return np.array(rows)


def write_rows(path, rows, header=HEADER):
    lines = [" " + header]
    lines += ["".join(f" {value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in found}


def assert_fails(result, reason):
    assert result.returncode == 1
    assert "= " not in result.stdout
    assert reason in result.stderr


def pair_count():
    return sum(1 for slot in pairs.schedule() if len(slot) == 2)


# KNOWN ANSWERS

def dead_time_steps(dead_ns):
    return lambda spacing: 2.0 if spacing >= dead_ns else 1.0


def test_schedule():
    assert pairs.spacings()[:4] == [0.0, 1.0, 1.5, 2.0]
    assert pairs.spacings()[-1] == 25.0
    assert 2.25 in pairs.spacings() and 9.75 in pairs.spacings()
    assert pair_count() == 50


def test_whole_steps(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(6.5)))
    result = figures(run("measure", wave))
    assert result["partial_steps"] == 0
    assert result["dead_time_ns"] == 6.5
    assert abs(result["lsb_mv"] - 0.7) < 1e-6
    assert abs(result["coarse_lsb_mv"] - 2.8) < 1e-6
    assert result["worst_lsb"] < 1e-6
    assert result["pairs"] == 50
    assert result["coarse_dead_time_ns"] == 6.5


def test_partial_steps_counted(tmp_path):
    # Three fine pairs leave 1.5, 1.15 and 0.85 steps; 1.08 is within 0.1 and not counted.
    fine = [2.0] * pair_count()
    fine[3], fine[10], fine[20], fine[30] = 1.5, 1.15, 0.85, 1.08
    coarse = [2.0] * pair_count()
    coarse[5] = 1.7
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(fine, coarse))
    result = figures(run("measure", wave))
    assert result["partial_steps"] == 3
    assert abs(result["worst_lsb"] - 0.5) < 1e-6
    assert result["coarse_partial_steps"] == 1
    assert abs(result["coarse_worst_lsb"] - 0.3) < 1e-6


def test_dead_time_needs_every_wider_pair(tmp_path):
    # A single miss at 12 ns moves the dead time above it, whatever comes below.
    fine = [2.0 if spacing >= 4.0 else 1.0 for spacing in pairs.spacings() if spacing > 0]
    fine[pairs.spacings().index(12.0) - 1] = 1.0
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(fine))
    assert figures(run("measure", wave))["dead_time_ns"] == 13.0


def test_step_scale_does_not_move_the_count(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0), lsb=2 * LSB))
    result = figures(run("measure", wave))
    assert abs(result["lsb_mv"] - 1.4) < 1e-6
    assert result["partial_steps"] == 0
    assert result["dead_time_ns"] == 3.0


# BAD INPUT

def test_falling_staircase_fails(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0), lsb=-LSB))
    assert_fails(run("measure", wave), "does not step up")


def test_one_range_fails(tmp_path):
    rows = sweep_rows(dead_time_steps(3.0))
    rows[:, 3] = 0.0
    assert_fails(run("measure", write_rows(tmp_path / "pairs.txt", rows)), "one range only")


def test_no_second_step_fails(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(lambda spacing: 1.0))
    assert_fails(run("measure", wave), "two whole steps")


def test_missing_file_fails(tmp_path):
    assert_fails(run("measure", tmp_path / "absent.txt"), "cannot read")


def test_garbled_file_fails():
    assert_fails(run("measure", CASES / "garbled.txt"), "non-numeric")


def test_missing_column_fails(tmp_path):
    rows = sweep_rows(dead_time_steps(3.0))
    wave = write_rows(tmp_path / "pairs.txt", rows[:, :3], header="time v(trig) v(xchan.xpix.int)")
    assert_fails(run("measure", wave), "no range column")


def test_short_file_fails(tmp_path):
    rows = sweep_rows(dead_time_steps(3.0))
    wave = write_rows(tmp_path / "pairs.txt", rows[rows[:, 0] < rows[-1, 0] - 300e-9])
    assert_fails(run("measure", wave), "after a slot")


def test_repeated_time_is_dropped(tmp_path):
    rows = sweep_rows(dead_time_steps(6.5))
    index = len(rows) // 2
    rows = np.insert(rows, index + 1, rows[index], axis=0)
    result = figures(run("measure", write_rows(tmp_path / "pairs.txt", rows)))
    assert result["partial_steps"] == 0
    assert result["dead_time_ns"] == 6.5


def test_committed_train_matches_generator(tmp_path):
    # The pair train has its own generator, so it is kept apart from the arrival files (.inc).
    committed = TOOLS.parent / "benches" / "pwl" / "pairs.pwl"
    fresh = tmp_path / "pairs.pwl"
    pairs.write_pwl(fresh)
    expected = fresh.read_text().replace(str(fresh), "benches/pwl/pairs.pwl")
    assert committed.read_text() == expected


# TOP OF THE STAIRCASE

def top_rows(counted, level=0.45):
    """The fine sweep alone, raised to the top of the staircase, as the second run writes it."""
    rows = sweep_rows(counted)
    fine = rows[rows[:, 3] == 0.0].copy()
    fine[:, 2] += level - START
    return fine


def test_top_sweep_is_added(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(4.5)))
    top = write_rows(tmp_path / "pairs_top.txt", top_rows(dead_time_steps(6.0)))
    result = figures(run("measure", bottom, "--top", top))
    assert result["partial_steps"] == 0
    assert result["bottom_dead_time_ns"] == 4.5
    assert result["top_dead_time_ns"] == 6.0
    assert result["dead_time_ns"] == 6.0
    assert result["top_pairs"] == pair_count()


def test_top_partial_steps_are_counted(tmp_path):
    counted = [2.0] * pair_count()
    counted[-3] = 1.8
    counted[-7] = 2.15
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    top = write_rows(tmp_path / "pairs_top.txt", top_rows(counted))
    result = figures(run("measure", bottom, "--top", top))
    assert result["top_partial_steps"] == 2
    assert result["bottom_partial_steps"] == 0
    assert result["partial_steps"] == 2
    assert abs(result["worst_lsb"] - 0.2) < 1e-6


def test_top_in_the_coarse_range_fails(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    rows = top_rows(dead_time_steps(3.0))
    rows[:, 3] = 1.8
    top = write_rows(tmp_path / "pairs_top.txt", rows)
    assert_fails(run("measure", bottom, "--top", top), "not in the fine range")


def test_missing_top_file_fails(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    assert_fails(run("measure", bottom, "--top", tmp_path / "absent.txt"), "cannot read")


# COARSE SECOND STEP

def test_coarse_second_step_time(tmp_path):
    # The synthetic level takes both steps 3 ns after the last arrival, so the widest pair
    # (25 ns) gives the latest second step.
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    result = figures(run("measure", wave))
    assert 27.9 < result["coarse_second_step_ns"] < 28.1
    assert "second_step_ns" not in result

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
HIGH = 1.8
WAIT = 45e-9  # coarse wait of the synthetic sweeps
HEADER = "time v(trig) v(xchan.xpix.int) v(range) v(xchan.xpix.hold)"
TOP_HEADER = "time v(trig) v(xchan.xpix.int) v(range)"
EDGE = 0.1e-9


# SYNTHETIC SWEEPS

class Trace:
    """Knots of one signal, each change a 0.1 ns ramp."""

    def __init__(self, value):
        self.knots = [(0.0, value)]

    def step(self, time, value):
        last = self.knots[-1][1]
        self.knots += [(time, last), (time + EDGE, value)]

    def at(self, times):
        knots = np.array(self.knots)
        return np.interp(times, knots[:, 0], knots[:, 1])


def count_starts(arrivals, steps, coarse, wait):
    """Start and step of each count of a slot.

    A second count in the fine range waits for the first sequence, one in the coarse range for
    the wait. A slot of fewer than 1.5 steps is one count.
    """
    if len(arrivals) == 1 or steps < 1.5:
        return [(arrivals[0], steps)]
    second = max(arrivals[1], arrivals[0] + (wait if coarse else 6e-9))
    return [(arrivals[0], 1.0), (second, steps - 1.0)]


def sweep_rows(counted, coarse_counted=None, lsb=LSB, ratio=4.0, wait=WAIT):
    """Rows of one fine and one coarse sweep, with the steps that each pair leaves.

    Each count pulls hold low for 4 ns and moves the level 2 ns after it starts.
    """
    slots = pairs.schedule()
    coarse_counted = counted if coarse_counted is None else coarse_counted
    trig, level, select, hold = Trace(0.0), Trace(START), Trace(0.0), Trace(HIGH)
    value = START
    start = pairs.FIRST_NS * 1e-9
    sweeps = ((lsb, False, counted, pairs.FINE_SLOT_NS), (lsb * ratio, True, coarse_counted, pairs.COARSE_SLOT_NS))
    for step_lsb, coarse, results, slot_ns in sweeps:
        pair_index = 0
        for slot in slots:
            if len(slot) == 2:
                steps = results(slot[1]) if callable(results) else results[pair_index]
                pair_index += 1
            else:
                steps = 1.0
            arrivals = [start + offset * 1e-9 for offset in slot]
            for arrival in arrivals:
                trig.step(arrival - 0.05e-9, 1.0)
                trig.step(arrival + 0.45e-9, 0.0)
            for begin, count in count_starts(arrivals, steps, coarse, wait):
                hold.step(begin, 0.0)
                value += count * step_lsb
                level.step(begin + 2e-9, value)
                hold.step(begin + 4e-9, HIGH)
            start += slot_ns * 1e-9
        if not coarse:
            select.step(start + pairs.RANGE_PAUSE_NS * 0.5e-9, HIGH)
        start += pairs.RANGE_PAUSE_NS * 1e-9

    times = np.unique(np.concatenate([np.array(trace.knots)[:, 0] for trace in (trig, level, select, hold)]
                                     + [[start]]))
    return np.column_stack([times] + [trace.at(times) for trace in (trig, level, select, hold)])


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
    fine = rows[rows[:, 3] == 0.0, :4].copy()
    fine[:, 2] += level - START
    return fine


def test_top_sweep_is_added(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(4.5)))
    top = write_rows(tmp_path / "pairs_top.txt", top_rows(dead_time_steps(6.0)), TOP_HEADER)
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
    top = write_rows(tmp_path / "pairs_top.txt", top_rows(counted), TOP_HEADER)
    result = figures(run("measure", bottom, "--top", top))
    assert result["top_partial_steps"] == 2
    assert result["bottom_partial_steps"] == 0
    assert result["partial_steps"] == 2
    assert abs(result["worst_lsb"] - 0.2) < 1e-6


def test_top_in_the_coarse_range_fails(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    rows = top_rows(dead_time_steps(3.0))
    rows[:, 3] = HIGH
    top = write_rows(tmp_path / "pairs_top.txt", rows, TOP_HEADER)
    assert_fails(run("measure", bottom, "--top", top), "not in the fine range")


def test_missing_top_file_fails(tmp_path):
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    assert_fails(run("measure", bottom, "--top", tmp_path / "absent.txt"), "cannot read")


# COARSE WAIT

def test_coarse_slots_hold_two_waits():
    assert pairs.COARSE_SLOT_NS >= 2 * pairs.LONGEST_WAIT_NS + 10
    assert pairs.COARSE_AFTER * 1e9 > pairs.LONGEST_WAIT_NS + 10
    assert pairs.COARSE_AFTER * 1e9 < pairs.COARSE_SLOT_NS
    lines = (TOOLS.parent / "benches" / "pwl" / "pairs.pwl").read_text().splitlines()
    rises = [float(line.split()[1].rstrip("n")) + 0.05 for line in lines if line.startswith("+ ") and len(line.split()) == 9]
    starts = [time for time in rises if time >= 5900]
    slot_starts = [time for index, time in enumerate(starts) if index == 0 or time - starts[index - 1] > 30]
    assert len(slot_starts) == len(pairs.schedule())
    assert np.allclose(np.diff(slot_starts), pairs.COARSE_SLOT_NS)


def test_coarse_second_step_time(tmp_path):
    # Every coarse pair is held for the synthetic wait, and its level moves 2 ns (and one
    # sample) after the held hold fall.
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    result = figures(run("measure", wave))
    assert abs(result["coarse_second_step_ns"] - (WAIT * 1e9 + 2.1)) < 0.01
    assert "second_step_ns" not in result


def test_coarse_wait_from_the_held_hold_fall(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(4.0)))
    result = figures(run("measure", wave))
    assert abs(result["coarse_wait_ns"] - (WAIT * 1e9 + 0.05)) < 1e-3
    assert result["coarse_held_pairs"] == sum(1 for spacing in pairs.spacings() if spacing >= 4.0)
    assert result["coarse_dead_time_ns"] == 4.0
    assert result["coarse_partial_steps"] == 0


def test_held_count_at_the_longest_wait_is_read(tmp_path):
    wait = pairs.LONGEST_WAIT_NS * 1e-9
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(4.0), wait=wait))
    result = figures(run("measure", wave))
    assert result["coarse_partial_steps"] == 0
    assert result["coarse_dead_time_ns"] == 4.0
    assert abs(result["coarse_wait_ns"] - (pairs.LONGEST_WAIT_NS + 0.05)) < 1e-3


def test_worst_coarse_pair_of_the_held_ones(tmp_path):
    # A pair below the dead time leaves 1.2 steps and is not held; the worst held pair is 1.95.
    coarse = [2.0 if spacing >= 5.0 else 1.0 for spacing in pairs.spacings() if spacing > 0]
    coarse[0] = 1.2
    coarse[pairs.spacings().index(20.0) - 1] = 1.95
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0), coarse))
    result = figures(run("measure", wave))
    assert abs(result["coarse_worst_lsb"] - 0.05) < 1e-6
    assert abs(result["coarse_worst_all_lsb"] - 0.2) < 1e-6
    assert result["coarse_partial_steps"] == 1
    assert result["coarse_dead_time_ns"] == 5.0


def test_missing_hold_column_fails(tmp_path):
    rows = sweep_rows(dead_time_steps(3.0))
    wave = write_rows(tmp_path / "pairs.txt", rows[:, :4], header=TOP_HEADER)
    assert_fails(run("measure", wave), "no hold column")


def test_three_hold_falls_in_a_slot_fail(tmp_path):
    # A third hold fall 60 ns into the coarse pair at 3 ns, after its held count.
    rows = sweep_rows(dead_time_steps(3.0))
    first = (pairs.FIRST_NS + len(pairs.schedule()) * pairs.FINE_SLOT_NS + pairs.RANGE_PAUSE_NS) * 1e-9
    glitch = first + 9 * pairs.COARSE_SLOT_NS * 1e-9 + 60e-9 + np.array([0.0, 0.1e-9, 2e-9, 2.1e-9])
    added = np.column_stack([glitch] + [np.interp(glitch, rows[:, 0], rows[:, column]) for column in range(1, 4)]
                            + [[HIGH, 0.0, 0.0, HIGH]])
    rows = np.concatenate([rows, added])
    rows = rows[np.argsort(rows[:, 0])]
    assert_fails(run("measure", write_rows(tmp_path / "pairs.txt", rows)), "3 hold falls")


# SECOND-STEP TABLE

def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "range,spacing_ns,second_over_isolated"
    table = {}
    for line in lines[1:]:
        name, spacing, second = line.split(",")
        table.setdefault(name, []).append((float(spacing), float(second)))
    return table


def test_second_step_table(tmp_path):
    bottom_steps = lambda spacing: 1.0 if spacing < 4.0 else 1.95
    top_steps = [2.0] * pair_count()
    top_steps[-1] = 1.9
    bottom = write_rows(tmp_path / "pairs.txt", sweep_rows(bottom_steps, dead_time_steps(5.0)))
    top = write_rows(tmp_path / "pairs_top.txt", top_rows(top_steps), TOP_HEADER)
    figures(run("measure", bottom, "--top", top))
    table = read_table(tmp_path / pairs.TABLE)
    assert sorted(table) == ["coarse", "fine_bottom", "fine_top"]
    spacings = [spacing for spacing in pairs.spacings() if spacing > 0]
    for name, expected in (("fine_bottom", [bottom_steps(spacing) - 1 for spacing in spacings]),
                           ("fine_top", [1.0] * (pair_count() - 1) + [0.9]),
                           ("coarse", [dead_time_steps(5.0)(spacing) - 1 for spacing in spacings])):
        assert [spacing for spacing, _ in table[name]] == spacings
        assert np.allclose([second for _, second in table[name]], expected, atol=1e-5), name


def test_second_step_table_without_top(tmp_path):
    wave = write_rows(tmp_path / "pairs.txt", sweep_rows(dead_time_steps(3.0)))
    figures(run("measure", wave))
    assert sorted(read_table(tmp_path / pairs.TABLE)) == ["coarse", "fine_bottom"]

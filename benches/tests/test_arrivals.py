import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))

import arrivals  # noqa: E402


def train(name):
    """Arrival times of a committed train, and the times at which its range wave changes."""
    lines = (BENCHES / "pwl" / name).read_text().splitlines()
    trig = lines[lines.index("vtrig trig 0 pwl("):]
    rises = [float(line.split()[1].rstrip("n")) + 0.05 for line in trig[:trig.index("+ )")]
             if line.startswith("+ ") and len(line.split()) == 9]
    changes = []
    if "vrangewave rangewave 0 pwl(" in lines:
        wave = lines[lines.index("vrangewave rangewave 0 pwl("):]
        changes = [float(line.split()[1].rstrip("n")) for line in wave[2:wave.index("+ )")]]
    return rises, changes


def test_committed_trains_match_generator(tmp_path):
    subprocess.run([sys.executable, str(BENCHES / "arrivals.py"), "--folder", str(tmp_path)], check=True)
    committed = sorted(path.name for path in (BENCHES / "pwl").glob("*.inc"))
    assert committed == sorted(path.name for path in tmp_path.glob("*.inc"))
    for name in committed:
        assert (tmp_path / name).read_text() == (BENCHES / "pwl" / name).read_text(), name


def test_count_train_spacing():
    text = (BENCHES / "pwl" / "count.inc").read_text().splitlines()
    rises = [float(line.split()[1].rstrip("n")) for line in text if line.startswith("+ ") and len(line.split()) == 9]
    assert len(rises) == 512
    spacings = [later - earlier for earlier, later in zip(rises, rises[1:])]
    assert 20.0 <= min(spacings) and max(spacings) <= 100.0


def test_core_drives_follow_the_step_train():
    step = (BENCHES / "pwl" / "step.inc").read_text().splitlines()
    core = (BENCHES / "pwl" / "core_step.inc").read_text().splitlines()
    trig = step[step.index("vtrig trig 0 pwl("):]
    assert core[core.index("vtrig trig 0 pwl("):][:len(trig)] == trig

    rises = [line.split()[1] for line in trig if line.startswith("+ ") and len(line.split()) == 9]
    arrivals = [round(float(rise.rstrip("n")) + 0.05, 2) for rise in rises]
    for node in ("run_n", "run", "hold_d", "xfer_d"):
        start = core.index(f"vdrive_{node} {node} 0 pwl(")
        counts = core[start + 2:start + 2 + len(arrivals)]
        assert core[start + 2 + len(arrivals)] == "+ )"
        for line, arrival in zip(counts, arrivals):
            starts = re.findall(rf"\{{([\d.]+)n \+ {node}_(?:up|down) ([-+]) 0\.625\*{node}_", line)
            assert [float(time) for time, _ in starts] == [arrival] * 4, node
            assert [sign for _, sign in starts] == ["-", "+", "-", "+"], node


def test_coarse_train_leaves_room_for_the_longest_wait():
    times, changes = train("coarse.inc")
    assert len(times) == 4 * arrivals.COARSE_GROUP + 5 * arrivals.FINE_GROUP
    assert len(changes) == 2 * arrivals.COARSE_BANDS
    assert arrivals.SPACING_NS >= arrivals.LONGEST_WAIT_NS + 5

    # Groups split at the range changes, every count of both ranges at the same spacing.
    groups = [[]]
    for time in times:
        if len(groups) <= len(changes) and time > changes[len(groups) - 1]:
            groups.append([])
        groups[-1].append(time)
    assert [len(group) for group in groups] == [5, 27, 5, 27, 5, 27, 5, 27, 5]
    for group in groups:
        assert all(abs(later - earlier - arrivals.SPACING_NS) < 1e-6 for earlier, later in zip(group, group[1:]))

    # Each change comes after the last count has been read, one spacing on, and after its wait,
    # and at least 100 ns before the next count.
    for change, group, following in zip(changes, groups, groups[1:]):
        assert change - group[-1] > arrivals.SPACING_NS
        assert change - group[-1] > arrivals.LONGEST_WAIT_NS
        assert following[0] - change >= 100.0


def test_coarse_spacing_follows_the_tools_longest_wait():
    sys.path.insert(0, str(BENCHES.parent / "tools"))
    import staircase

    assert arrivals.LONGEST_WAIT_NS == staircase.LONGEST_WAIT_NS

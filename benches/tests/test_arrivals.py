import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]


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

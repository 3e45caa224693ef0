import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import figures  # noqa: E402


def write_run(folder, bench, corner, log, post=None):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if post is not None:
        (run / "post.log").write_text(post)


@pytest.fixture
def two_corners(tmp_path):
    write_run(tmp_path, "vddstep", "tt", "quiet = 1e-3 targ= 2e-6\nguard_shift_mv = 3.2\n")
    write_run(tmp_path, "vddstep", "ff_hot", "quiet = 2e-3\nguard_shift_mv = 0.25\nguard_shift_mv = 0.5\n")
    return tmp_path


# KNOWN TABLES

def test_columns_follow_the_corners_in_either_order(two_corners):
    table = figures.collect(two_corners, ["tt", "ff_hot"], [("vddstep", ["guard_shift_mv"])])
    assert table == [("vddstep", "guard_shift_mv", [3.2, 0.5])]
    table = figures.collect(two_corners, ["ff_hot", "tt"], [("vddstep", ["guard_shift_mv"])])
    assert table == [("vddstep", "guard_shift_mv", [0.5, 3.2])]


def test_post_script_figures_are_read(tmp_path):
    write_run(tmp_path, "coarse", "tt", "guard_fine_mv = 4.5\n", post="ratio = 3.5\n")
    table = figures.collect(tmp_path, ["tt"], [("coarse", [])])
    assert table == [("coarse", "guard_fine_mv", [4.5]), ("coarse", "ratio", [3.5])]


def test_command_bench_figures_are_read(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("inl_lsb = 5.3\ndead_time_ns = 4.5\n")
    table = figures.collect(tmp_path, ["tt"], [("model", ["dead_time_ns"])])
    assert table == [("model", "dead_time_ns", [4.5])]


def test_main_prints_and_writes_the_table(two_corners, capsys):
    out = two_corners / "table.md"
    assert figures.main([str(two_corners), "tt,ff_hot", "vddstep:guard_shift_mv", "--table", str(out)]) == 0
    assert "| vddstep | guard_shift_mv | 3.2 | 0.5 |" in out.read_text()
    assert "3.2 | 0.5" in capsys.readouterr().out


# RUNS THAT DID NOT RUN

def test_missing_run_fails(two_corners):
    assert figures.main([str(two_corners), "tt,ss_cold", "vddstep"]) == 1


def test_missing_figure_fails(two_corners):
    assert figures.main([str(two_corners), "tt", "vddstep:guard_error_mv"]) == 1


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "levels", "tt", "Error: no such vector\nq_fc = nan\n")
    assert figures.main([str(tmp_path), "tt", "levels:q_fc"]) == 1
    assert figures.main([str(tmp_path), "tt", "levels:ci_ff"]) == 1


def test_voided_run_in_the_printout_fails(two_corners):
    log = two_corners / "sim.log"
    log.write_text("vddstep tt: guard_shift_mv=3.2\nvddstep ff_hot: ngspice: Error: no such vector\n")
    assert figures.main([str(two_corners), "tt,ff_hot", "vddstep", "--log", str(log)]) == 1
    log.write_text("vddstep tt: guard_shift_mv=3.2\nvddstep ff_hot: guard_shift_mv=0.5\n")
    assert figures.main([str(two_corners), "tt,ff_hot", "vddstep", "--log", str(log)]) == 0
    log.write_text("vddstep tt: guard_shift_mv=3.2\n")
    assert figures.main([str(two_corners), "tt,ff_hot", "vddstep", "--log", str(log)]) == 1

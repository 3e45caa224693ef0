import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1]
CASES = TOOLS.parent / "tests" / "cases"
sys.path.insert(0, str(TOOLS))

import highrate  # noqa: E402
from staircase import WaveError  # noqa: E402


# MODEL IN BOTH RESPONSES

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return highrate.compile_model(tmp_path_factory.mktemp("model"))


def test_arrivals_of_a_committed_train():
    arrivals = highrate.pwl_arrivals(TOOLS.parent / "benches" / "pwl" / "highrate_30.inc")
    assert len(arrivals) == 289
    assert arrivals[0] == pytest.approx(500e-9, abs=1e-12)
    assert np.all(np.diff(arrivals) > 0)


def test_a_file_without_trig_points_fails(tmp_path):
    (tmp_path / "empty.inc").write_text("* nothing here\n")
    with pytest.raises(WaveError):
        highrate.pwl_arrivals(tmp_path / "empty.inc")
    (tmp_path / "garbled.inc").write_text("vtrig trig 0 pwl(\n+ 0 0 1n one\n+ )\n")
    with pytest.raises(WaveError):
        highrate.pwl_arrivals(tmp_path / "garbled.inc")


@pytest.mark.parametrize("response, counts", [("nonparalyzable", 3), ("paralyzable", 2)])
def test_model_counts_in_each_response(binary, tmp_path, response, counts):
    # 5 ns of dead time: the paralyzable response loses 504 ns too, since 502 ns restarted it
    arrivals = np.array([500.0, 502.0, 504.0, 506.0, 520.0]) * 1e-9
    found = highrate.model_counts(binary, CASES / "params_dead.txt", arrivals, tmp_path, "train", response)
    assert found == counts


def test_model_response_follows_its_formula(binary, tmp_path):
    rate, dead_time = 100e6, 5e-9
    rate_in, counted = highrate.model_response(binary, CASES / "params_dead.txt", tmp_path, rate, "paralyzable")
    assert counted == pytest.approx(rate_in * np.exp(-rate_in * dead_time), rel=0.02)
    rate_in, counted = highrate.model_response(binary, CASES / "params_dead.txt", tmp_path, rate, "nonparalyzable")
    assert counted == pytest.approx(rate_in / (1 + rate_in * dead_time), rel=0.02)


def test_a_failed_model_run_fails(binary, tmp_path):
    with pytest.raises(WaveError):
        highrate.model_counts(binary, CASES / "params_garbled.txt", np.array([500e-9]), tmp_path, "train",
                              "paralyzable")


# TABLE

def write_run(folder, counts=(250, 320), coarse_counts=(90, 85), params="params_dead.txt", dead_time_ns=5.0):
    model = folder / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "command.log").write_text(
        f"inl_lsb = 5\ndead_time_ns = {dead_time_ns}\ndead_time_coarse_ns = 5\ncoarse_wait_ns = 30\n")
    if params:
        (model / "model.params").write_text((CASES / params).read_text())
    benches = [f"highrate_{rate}" for rate in highrate.RATES_MHZ]
    benches += [f"highrate_coarse_{rate}" for rate in highrate.COARSE_RATES_MHZ]
    for bench, count in zip(benches, counts + coarse_counts):
        post = folder / "spec" / bench / "tt"
        post.mkdir(parents=True)
        (post / "post.log").write_text(f"photons = 1\ncounts = {count}\n")


def test_table_of_both_trains(tmp_path):
    write_run(tmp_path)
    dead_time, trains = highrate.results(tmp_path, "tt")
    assert dead_time == pytest.approx(5e-9)
    for train in trains:
        # the paralyzable mode never counts more, and both count fewer than the arrivals
        assert train["paralyzable"] <= train["nonparalyzable"] < len(train["arrivals"])
    fast = trains[-1]
    assert fast["nonparalyzable"] - fast["paralyzable"] > 10
    rows = highrate.table(dead_time, trains, "tt").splitlines()
    assert rows[-1].startswith(f"| 100 | {len(fast['photons'])} | {len(fast['arrivals'])} | 320 "
                               f"| {fast['nonparalyzable']} | {fast['paralyzable']} |")


def test_follows_names_the_nearer_response_in_either_order():
    trains = [{"rate_mhz": 100, "photons": [0.0] * 475, "counts": 317, "nonparalyzable": 346, "paralyzable": 318}]
    assert highrate.follows(4.5e-9, trains).startswith("The channel follows the paralyzable response")
    trains[0].update(nonparalyzable=318, paralyzable=290)
    assert highrate.follows(4.5e-9, trains).startswith("The channel follows the non-paralyzable response")


def test_table_of_a_run_named_by_a_relative_path(tmp_path, monkeypatch):
    write_run(tmp_path / "run")
    monkeypatch.chdir(tmp_path)
    _, trains = highrate.results("run", "tt")
    assert trains[0]["nonparalyzable"] > 0


def test_a_run_without_model_parameters_fails(tmp_path):
    write_run(tmp_path, params=None)
    with pytest.raises(WaveError, match="model.params"):
        highrate.results(tmp_path, "tt")


# COARSE RANGE

def test_coarse_model_counts_hold_an_avalanche(binary, tmp_path):
    # params_hold: 5 ns dead time and a 30 ns wait, so 510 ns is held to 530 ns and 520 ns lost
    arrivals = np.array([500.0, 510.0, 520.0, 570.0]) * 1e-9
    assert highrate.model_counts(binary, CASES / "params_hold.txt", arrivals, tmp_path, "train", "nonparalyzable",
                                 coarse=True) == 3
    assert highrate.model_counts(binary, CASES / "params_hold.txt", arrivals, tmp_path, "train", "nonparalyzable") == 4


@pytest.mark.parametrize("response", ["nonparalyzable", "paralyzable"])
def test_coarse_model_response_follows_the_held_formula(binary, tmp_path, response):
    rate = 30e6
    rate_in, counted = highrate.model_response(binary, CASES / "params_hold.txt", tmp_path, rate, response,
                                               coarse=True)
    assert counted == pytest.approx(highrate.held_rate(rate_in, 30e-9, 5e-9, response == "paralyzable"), rel=0.02)


def test_held_rate_without_a_wait_is_either_dead_time_response():
    rate, dead_time = 80e6, 5e-9
    assert highrate.held_rate(rate, dead_time, dead_time) == pytest.approx(rate / (1 + rate * dead_time), rel=1e-12)
    assert highrate.held_rate(rate, dead_time, dead_time, paralyzable=True) == pytest.approx(
        rate * math.exp(-rate * dead_time), rel=1e-12)
    assert highrate.held_rate(30e6, 35e-9, 4.25e-9) == pytest.approx(20.72e6, rel=1e-3)


def test_coarse_table_of_both_trains(tmp_path):
    write_run(tmp_path, params="params_hold.txt")
    wait, dead_time, trains = highrate.coarse_results(tmp_path, "tt")
    assert (wait, dead_time) == (pytest.approx(30e-9), pytest.approx(5e-9))
    for train in trains:
        assert train["paralyzable"] <= train["nonparalyzable"] < len(train["arrivals"])
    rows = highrate.coarse_table(wait, dead_time, trains, "tt").splitlines()
    first = trains[0]
    duration = first["duration"]
    rate_in = len(first["photons"]) / duration
    assert rows[4] == (f"| 30 | {len(first['photons'])} | {len(first['arrivals'])} | 90 | {first['nonparalyzable']} "
                       f"| {first['paralyzable']} | {highrate.held_rate(rate_in, 30e-9, 5e-9) * duration:.1f} "
                       f"| {highrate.held_rate(rate_in, 30e-9, 5e-9, True) * duration:.1f} |")
    assert highrate.coarse_follows(wait, dead_time, trains).startswith("In the coarse range, with W = 30.00 ns")


def test_coarse_table_needs_the_wait(tmp_path):
    write_run(tmp_path, params="params_hold.txt")
    log = tmp_path / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("coarse_wait_ns = 30\n", ""))
    with pytest.raises(WaveError, match="coarse_wait_ns"):
        highrate.coarse_results(tmp_path, "tt")


def test_table_mode_writes_the_mean_steps(tmp_path):
    write_run(tmp_path, params="params_hold.txt")
    result = subprocess.run([sys.executable, str(TOOLS / "highrate.py"), "table", str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "| train (Mcounts/s) |" in result.stdout and "In the coarse range" in result.stdout

    # no guard recovery in params_hold, so every count is the ideal step of its range
    lines = (tmp_path / "mean_step.txt").read_text().splitlines()
    assert [line.split()[:2] for line in lines] == [
        [range_name, str(rate)] for range_name in ("fine", "coarse") for rate in (1, 10, 30)]
    steps = {range_name: 1e3 * units * 1e-15 / (1.4e-12 + units * 10e-15) for range_name, units in
             (("fine", 1), ("coarse", 4))}
    for line in lines:
        range_name, _, step = line.split()
        assert float(step) == pytest.approx(steps[range_name], abs=1e-5)


def test_mean_step_falls_with_the_rate_when_guard_recovers(binary, tmp_path):
    steps = highrate.mean_steps(binary, CASES / "params_table.txt", tmp_path)
    assert steps[("fine", 30)] < steps[("fine", 1)]
    highrate.write_mean_steps(tmp_path / "mean_step.txt", steps)
    assert (tmp_path / "mean_step.txt").read_text().splitlines()[0] == f"fine 1 {steps[('fine', 1)] * 1e3:.5f}"


def write_coarse_wave(path, falls_ns, stop_ns, range_from_ns=10.0):
    write_wave(path, falls_ns, stop_ns, range_from_ns)


def test_coarse_counts_need_the_coarse_range(tmp_path):
    write_train(tmp_path / "train.inc", [100.0, 200.0, 300.0], 1000.0)
    write_coarse_wave(tmp_path / "train.txt", [101.0, 131.0], 600.0)
    assert highrate.count_sequences(tmp_path / "train.txt", tmp_path / "train.inc", coarse=True)["counts"] == 2
    write_coarse_wave(tmp_path / "late.txt", [101.0, 131.0], 600.0, range_from_ns=250.0)
    with pytest.raises(WaveError, match="coarse range"):
        highrate.count_sequences(tmp_path / "late.txt", tmp_path / "train.inc", coarse=True)
    # a run that saved no range cannot show it
    write_wave(tmp_path / "fine.txt", [101.0], 600.0)
    with pytest.raises(WaveError):
        highrate.count_sequences(tmp_path / "fine.txt", tmp_path / "train.inc", coarse=True)


def test_a_run_that_ends_inside_the_last_wait_fails(tmp_path):
    write_train(tmp_path / "train.inc", [100.0, 200.0], 1000.0)
    write_wave(tmp_path / "train.txt", [101.0, 201.0], 280.0)
    with pytest.raises(WaveError, match="ends before"):
        highrate.count_sequences(tmp_path / "train.txt", tmp_path / "train.inc")


def test_committed_coarse_trains():
    for rate in highrate.COARSE_RATES_MHZ:
        train = TOOLS.parent / "benches" / "pwl" / f"highrate_coarse_{rate}.inc"
        photons, duration = highrate.read_train(train)
        assert len(photons) / duration == pytest.approx(rate * 1e6, rel=0.2)
        deck = (TOOLS.parent / "benches" / f"highrate_coarse_{rate}.sp").read_text()
        stop = float(deck.split("tran 0.5n ")[1].split("u")[0]) * 1e-6
        assert stop >= photons[-1] + (highrate.LONGEST_WAIT_NS + 50.0) * 1e-9
        assert ".param trange=10n coarse=1" in deck and "v(range)" in deck.split("wrdata")[1]


# CHANNEL RUN

def write_train(path, photons_ns, duration_ns):
    lines = [f"* Poisson photons at 1 Mcounts/s for {duration_ns:g} ns, {len(photons_ns)} photons"]
    lines += [f"* photon {time:.2f}" for time in photons_ns]
    lines += ["vtrig trig 0 pwl(", "+ 0 0", "+ )"]
    path.write_text("\n".join(lines) + "\n")


def hold_wave(falls_ns, stop_ns):
    """Time and a hold that falls for 5 ns at each of the given times."""
    time = np.arange(0.0, stop_ns, 0.25) * 1e-9
    hold = np.full_like(time, 1.8)
    for fall in falls_ns:
        hold[(time >= fall * 1e-9) & (time < (fall + 5) * 1e-9)] = 0.0
    return time, hold


def write_wave(path, falls_ns, stop_ns, range_from_ns=None):
    """A waveform file with the hold falls, and the range column when range_from_ns is given."""
    time, hold = hold_wave(falls_ns, stop_ns)
    columns = [time, np.zeros_like(time), np.full_like(time, 0.2), hold]
    names = "time v(trig) v(xchan.xpix.int) v(xchan.xpix.hold)"
    if range_from_ns is not None:
        columns.append(np.where(time >= range_from_ns * 1e-9, 1.8, 0.0))
        names += " v(range)"
    rows = [names] + [f"{row[0]:.6e} " + " ".join(f"{value:g}" for value in row[1:]) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_counts_are_the_hold_falls(tmp_path):
    write_train(tmp_path / "train.inc", [100.0, 200.0, 300.0], 1000.0)
    write_wave(tmp_path / "train.txt", [101.0, 201.0], 600.0)
    figures = highrate.count_sequences(tmp_path / "train.txt", tmp_path / "train.inc")
    assert figures["photons"] == 3
    assert figures["counts"] == 2
    assert figures["rate_in_mhz"] == pytest.approx(3.0)


def test_a_run_that_ends_before_the_last_photon_fails(tmp_path):
    write_train(tmp_path / "train.inc", [100.0, 900.0], 1000.0)
    write_wave(tmp_path / "train.txt", [101.0], 600.0)
    with pytest.raises(WaveError):
        highrate.count_sequences(tmp_path / "train.txt", tmp_path / "train.inc")


def test_a_train_without_photons_fails(tmp_path):
    write_wave(tmp_path / "train.txt", [101.0], 600.0)
    result = subprocess.run(
        [sys.executable, str(TOOLS / "highrate.py"), "count", str(tmp_path / "train.txt"), str(CASES / "garbled.txt")],
        capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "no photons" in result.stderr

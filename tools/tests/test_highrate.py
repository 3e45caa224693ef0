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


# DEAD-TIME RESPONSES

def test_non_paralyzable_ignores_photons_in_the_dead_time():
    photons = np.array([0.0, 2.0, 4.0, 6.0, 20.0]) * 1e-9
    assert highrate.non_paralyzable(photons, 5e-9) == 3


def test_paralyzable_restarts_the_dead_time():
    photons = np.array([0.0, 2.0, 4.0, 6.0, 20.0]) * 1e-9
    assert highrate.paralyzable(photons, 5e-9) == 2


def test_both_responses_follow_their_formulas_on_a_long_train():
    rng = np.random.default_rng(1)
    rate, dead_time = 100e6, 5e-9
    photons = np.cumsum(rng.exponential(1 / rate, 200000))
    duration = photons[-1]
    assert highrate.non_paralyzable(photons, dead_time) / duration == pytest.approx(rate / (1 + rate * dead_time), rel=0.01)
    assert highrate.paralyzable(photons, dead_time) / duration == pytest.approx(rate * np.exp(-rate * dead_time), rel=0.01)


# CHANNEL RUN

def write_train(path, photons_ns, duration_ns):
    lines = [f"* Poisson photons at 1 Mcounts/s for {duration_ns:g} ns, {len(photons_ns)} photons"]
    lines += [f"* photon {time:.2f}" for time in photons_ns]
    lines += ["vtrig trig 0 pwl(", "+ 0 0", "+ )"]
    path.write_text("\n".join(lines) + "\n")


def write_wave(path, falls_ns, stop_ns):
    time = np.arange(0.0, stop_ns, 0.25) * 1e-9
    hold = np.full_like(time, 1.8)
    for fall in falls_ns:
        hold[(time >= fall * 1e-9) & (time < (fall + 5) * 1e-9)] = 0.0
    trig = np.zeros_like(time)
    rows = ["time v(trig) v(xchan.xpix.int) v(xchan.xpix.hold)"]
    rows += [f"{t:.6e} {g:g} 0.2 {h:g}" for t, g, h in zip(time, trig, hold)]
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

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1]
ROOT = MODEL.parent
sys.path.insert(0, str(MODEL))

import characterise  # noqa: E402


def test_without_the_signoff_environment_it_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(MODEL / "characterise.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 2
    assert "signoff environment" in result.stderr


def test_a_failed_deck_stops_the_run(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nv1 a 0 1\nr1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.simulate(tmp_path, deck)


def test_a_missing_figure_stops_the_run():
    with pytest.raises(characterise.CharacterisationError):
        characterise.need({"cunit_at350_ff": 10.0}, "cswing_at350_ff", "levels")


def test_arrivals_of_a_committed_train():
    arrivals = characterise.pwl_arrivals(ROOT / "benches" / "pwl" / "step.inc")
    assert len(arrivals) == 16
    assert np.allclose(np.diff(arrivals), 50e-9)


def test_recovery_fit_of_an_exponential():
    spacings = (10.0, 12.0, 15.0, 20.0)
    deficits = [0.2 * np.exp(-spacing / 8.0) for spacing in spacings]
    amplitude, tau = characterise.recovery_fit(spacings, deficits)
    assert amplitude == pytest.approx(0.2, rel=1e-6)
    assert tau == pytest.approx(8e-9, rel=1e-6)


def test_includes_are_made_absolute():
    text = characterise.absolute_includes(".include spice/channel.sp\n.include /abs/file.sp\n")
    assert f".include {ROOT / 'spice/channel.sp'}" in text
    assert ".include /abs/file.sp" in text


def test_dead_time_needs_every_wider_pair():
    counted = {3.0: 1.0, 4.0: 1.98, 5.0: 1.0, 6.0: 2.01, 10.0: 1.97, 20.0: 2.0}
    assert characterise.dead_time(counted, "fine") == 6.0
    counted[5.0] = 2.0
    assert characterise.dead_time(counted, "fine") == 4.0


def test_dead_time_without_a_double_count_stops_the_run():
    with pytest.raises(characterise.CharacterisationError, match="no coarse pair"):
        characterise.dead_time({3.0: 1.0, 20.0: 1.0}, "coarse")


def test_pair_deck_changes_range_between_the_sweeps(tmp_path):
    deck = tmp_path / "pairs.sp"
    deck.write_text(characterise.pair_deck())
    arrivals = characterise.pwl_arrivals(deck) * 1e9
    change = float(deck.read_text().split(".param trange=")[1].split("n")[0])
    before = arrivals[arrivals < change]
    after = arrivals[arrivals > change]
    assert len(before) == len(after) > 0

    # no sequence or coarse wait in flight at the change, and 100 ns before the next avalanche
    assert change - before.max() >= 50.0
    assert after.min() - change >= 100.0

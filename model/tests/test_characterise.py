import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1]
ROOT = MODEL.parent
CASES = ROOT / "tests" / "cases"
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


# AGREEMENT RUNS

def write_staircase(path, step, start=0.15, range_level=0.0, counts=16):
    """A 16-count run at 50 ns from 500 ns, each step landing 3 ns after its arrival."""
    rows = [(0.0, 0.0, start, range_level)]
    level = start
    for index in range(counts):
        arrival = (500.0 + 50.0 * index) * 1e-9
        rows += [(arrival - 0.05e-9, 0.0, level, range_level), (arrival + 0.05e-9, 1.0, level, range_level),
                 (arrival + 0.45e-9, 1.0, level, range_level), (arrival + 0.55e-9, 0.0, level, range_level)]
        level += step
        rows.append((arrival + 3e-9, 0.0, level, range_level))
    rows.append((1.4e-6, 0.0, level, range_level))
    lines = ["time v(trig) v(xchan.xpix.int) v(range)"] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_agreement_deck_raises_vrst_and_sets_range_during_the_clear():
    fine = characterise.agreement_deck("agree_fine_top", "fine", 500)
    coarse = characterise.agreement_deck("agree_coarse_top", "coarse", 500)
    assert "alter vrstsrc dc = 0.5000" in fine and "alter vrstsrc dc = 0.5000" in coarse
    assert "coarse=1" not in fine
    assert ".param trange=10n coarse=1" in coarse
    assert coarse.index(".include benches/fixture.sp") < coarse.index(".param trange")
    assert "wrdata agree_coarse_top.txt" in coarse
    assert " .ic" not in coarse and "\n.ic" not in coarse


@pytest.mark.parametrize("range_name, reset_mv", [("medium", 150), ("fine", 600), ("coarse", 100)])
def test_agreement_deck_refuses_a_bad_run(range_name, reset_mv):
    with pytest.raises(characterise.CharacterisationError):
        characterise.agreement_deck("agree", range_name, reset_mv)


def test_agreement_runs_cover_three_levels_in_both_ranges():
    runs = characterise.agreement_runs()
    assert len(runs) == 6
    assert {(range_name, reset_mv) for _, range_name, _, reset_mv in runs} == {
        (range_name, reset_mv) for range_name in ("fine", "coarse") for reset_mv in (150, 350, 500)}
    # the coarse run from the top stays inside the followers' range
    assert max(reset_mv for *_, reset_mv in runs) * 1e-3 + 16 * 4 * 0.8e-3 < 0.56


def test_step_of_a_run_from_a_raised_level(tmp_path):
    path = write_staircase(tmp_path / "run.txt", 2.8e-3, start=0.352, range_level=1.8)
    start, step = characterise.run_step(path, "coarse", 0.35)
    assert start == pytest.approx(0.352, abs=1e-9)
    assert step == pytest.approx(2.8e-3, rel=1e-9)


def test_a_run_in_the_wrong_range_or_from_the_wrong_level_fails(tmp_path):
    path = write_staircase(tmp_path / "run.txt", 0.7e-3, start=0.15)
    with pytest.raises(characterise.CharacterisationError, match="coarse range"):
        characterise.run_step(path, "coarse", 0.15)
    with pytest.raises(characterise.CharacterisationError, match="starts at"):
        characterise.run_step(path, "fine", 0.35)


def test_a_falling_short_or_garbled_run_fails(tmp_path):
    with pytest.raises(characterise.WaveError):
        characterise.run_step(write_staircase(tmp_path / "falling.txt", -0.7e-3), "fine", 0.15)
    with pytest.raises(characterise.WaveError):
        characterise.run_step(write_staircase(tmp_path / "short.txt", 0.7e-3, counts=15), "fine", 0.15)
    with pytest.raises(characterise.WaveError):
        characterise.run_step(CASES / "garbled.txt", "fine", 0.15)
    with pytest.raises(characterise.WaveError):
        characterise.run_step(tmp_path / "absent.txt", "fine", 0.15)


def test_step_errors_take_the_worst_run_in_either_order():
    transistor = {"bottom": 0.70e-3, "top": 0.60e-3}
    model = {"bottom": 0.735e-3, "top": 0.57e-3}
    errors, worst = characterise.step_errors(model, transistor)
    assert errors["bottom"] == pytest.approx(5.0)
    assert errors["top"] == pytest.approx(5.0)
    model = {"bottom": 0.735e-3, "top": 0.54e-3}
    errors, worst = characterise.step_errors(model, transistor)
    assert worst == "top" and errors[worst] == pytest.approx(10.0)
    errors, worst = characterise.step_errors(dict(reversed(model.items())), dict(reversed(transistor.items())))
    assert worst == "top" and errors[worst] == pytest.approx(10.0)

    # a model at half or double the step is far out, whichever the sign
    assert characterise.step_errors({"bottom": 0.35e-3}, {"bottom": 0.7e-3})[0]["bottom"] == pytest.approx(50.0)
    assert characterise.step_errors({"bottom": 1.4e-3}, {"bottom": 0.7e-3})[0]["bottom"] == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [
    ({}, {}),
    ({"bottom": 0.7e-3}, {"bottom": 0.7e-3, "top": 0.6e-3}),
    ({"bottom": 0.7e-3}, {"bottom": 0.0}),
    ({"bottom": float("nan")}, {"bottom": 0.7e-3}),
])
def test_step_errors_of_missing_or_unusable_runs_fail(model, transistor):
    with pytest.raises(characterise.CharacterisationError):
        characterise.step_errors(model, transistor)


def test_pair_comparison_of_the_dead_times():
    transistor = {"fine": {3.0: 1.0, 4.5: 2.0, 10.0: 1.98}, "coarse": {3.0: 1.0, 4.5: 1.0, 10.0: 1.95}}
    model = {"fine": {3.0: 1.0, 4.5: 2.0, 10.0: 2.0}, "coarse": {3.0: 1.0, 4.5: 1.92, 10.0: 1.99}}
    figures = characterise.pair_comparison(transistor, model)
    assert figures["model_dead_time_ns"] == 4.5
    assert figures["dead_time_difference_ns"] == 0.0
    assert figures["model_dead_time_coarse_ns"] == 4.5
    assert figures["dead_time_coarse_difference_ns"] == -5.5
    assert figures["pair_difference"] == pytest.approx(0.02)
    assert figures["pair_difference_coarse"] == pytest.approx(0.92)

    swapped = characterise.pair_comparison(model, transistor)
    assert swapped["dead_time_coarse_difference_ns"] == 5.5
    assert swapped["pair_difference_coarse"] == pytest.approx(0.92)


def test_pair_comparison_of_different_sweeps_fails():
    transistor = {"fine": {3.0: 1.0, 4.5: 2.0}, "coarse": {3.0: 1.0, 4.5: 2.0}}
    with pytest.raises(characterise.CharacterisationError):
        characterise.pair_comparison(transistor, {"fine": {3.0: 1.0, 4.5: 2.0}})
    with pytest.raises(characterise.CharacterisationError):
        characterise.pair_comparison(transistor, {"fine": {3.0: 1.0}, "coarse": {3.0: 1.0, 4.5: 2.0}})


def test_pair_schedule_marks_the_first_coarse_arrival():
    arrivals, range_ns, first_coarse, end_ns = characterise.pair_schedule()
    assert arrivals[first_coarse] > range_ns > arrivals[first_coarse - 1]
    assert end_ns > arrivals[-1]


def test_zero_swing_runs_must_start_at_their_levels():
    levels = {f"start_at{level}_mv": level - 0.5 for level in characterise.LEVELS_MV}
    characterise.check_levels(levels)
    levels["start_at150_mv"] = 243.0
    with pytest.raises(characterise.CharacterisationError, match="starts at 243.0 mV"):
        characterise.check_levels(levels)
    del levels["start_at150_mv"]
    with pytest.raises(characterise.CharacterisationError, match="printed no start_at150_mv"):
        characterise.check_levels(levels)


# COARSE WAIT

def sweep_wave(slots, wait_ns, range_ns, step=2.8e-3, fine_step=0.7e-3, delay_ns=1.0, land_ns=3.0):
    """A pair sweep on a 0.25 ns grid. A coarse pair's second avalanche past 4 ns is held for wait_ns."""
    time = np.arange(0.0, slots[-1][0] + 150.0, 0.25)
    trig = np.zeros_like(time)
    level = np.full_like(time, 0.15)
    hold = np.full_like(time, 1.8)
    for slot in slots:
        coarse = slot[0] > range_ns
        starts = [slot[0]]
        if len(slot) == 2 and slot[1] - slot[0] > 4.0:
            starts.append(slot[0] + wait_ns if coarse and slot[1] - slot[0] < wait_ns else slot[1])
        for arrival in slot:
            trig[(time >= arrival) & (time < arrival + 0.5)] = 1.0
        for start in starts:
            hold[(time >= start + delay_ns) & (time < start + delay_ns + 2.0)] = 0.0
            level[time >= start + land_ns] += step if coarse else fine_step
    wave = {"time": time * 1e-9, "trig": trig, "int": level, "range": np.where(time > range_ns, 1.8, 0.0),
            "hold": hold, "path": Path("sweep.txt")}
    return wave


def sweep_slots(range_ns=600.0):
    fine = [[500.0], [580.0]]
    coarse = [[700.0], [810.0, 813.0], [920.0, 930.0], [1030.0, 1045.0], [1140.0], [1250.0, 1278.0], [1360.0]]
    return fine + coarse, range_ns


def test_coarse_wait_is_the_time_between_the_hold_falls_of_a_held_pair():
    slots, range_ns = sweep_slots()
    wave = sweep_wave(slots, 27.0, range_ns)
    coarse = np.array([slot[0] > range_ns for slot in slots])
    waits = characterise.coarse_waits(wave, [[time * 1e-9 for time in slot] for slot in slots], coarse)
    # the 3 ns pair is one count and the 28 ns pair counts its second avalanche at once
    assert sorted(waits) == [10.0, 15.0]
    assert np.allclose(list(waits.values()), 27e-9, rtol=0, atol=1e-12)


def test_a_coarse_pair_with_three_hold_falls_stops_the_run():
    slots, range_ns = sweep_slots()
    wave = sweep_wave(slots, 27.0, range_ns)
    wave["hold"][(wave["time"] > 950e-9) & (wave["time"] < 951e-9)] = 0.0
    coarse = np.array([slot[0] > range_ns for slot in slots])
    with pytest.raises(characterise.CharacterisationError, match="3 hold falls"):
        characterise.coarse_waits(wave, [[time * 1e-9 for time in slot] for slot in slots], coarse)


def test_held_step_gap_shows_the_wait_on_int():
    slots, range_ns = sweep_slots()
    gaps = characterise.held_step_gaps(sweep_wave(slots, 27.0, range_ns), [10.0, 15.0])
    assert np.allclose(list(gaps.values()), 27e-9, rtol=0, atol=0.26e-9)
    late = characterise.held_step_gaps(sweep_wave(slots, 29.0, range_ns), [10.0, 15.0])
    difference = characterise.held_wait_difference(gaps, late)
    assert difference == pytest.approx(2e-9, abs=0.26e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.held_wait_difference(gaps, {10.0: 27e-9})


def test_held_step_gap_of_a_pair_without_a_second_step_stops_the_run():
    slots, range_ns = sweep_slots()
    with pytest.raises(characterise.CharacterisationError, match="no second step"):
        characterise.held_step_gaps(sweep_wave(slots, 27.0, range_ns), [3.0])


def test_coarse_slots_hold_two_of_the_longest_waits():
    arrivals, range_ns, first_coarse, _ = characterise.pair_schedule()
    starts = [time for index, time in enumerate(arrivals[first_coarse:])
              if index == 0 or time - arrivals[first_coarse + index - 1] > 30.0]
    assert min(np.diff(starts)) >= 2 * characterise.LONGEST_WAIT_NS + 10.0
    # the held second count lands before the slot's level is read
    assert characterise.LONGEST_WAIT_NS + 5.0 < characterise.pairs.AFTER * 1e9


def test_coarse_agreement_counts_come_after_the_longest_wait(tmp_path):
    coarse = characterise.agreement_arrivals("coarse")
    assert len(coarse) == characterise.AGREEMENT_COUNTS
    assert min(np.diff(coarse)) >= characterise.LONGEST_WAIT_NS + 5.0
    assert coarse[-1] + 50.0 <= characterise.AGREEMENT_STOP_NS

    deck = tmp_path / "agree.sp"
    deck.write_text(characterise.agreement_deck("agree_coarse_top", "coarse", 500))
    assert np.allclose(characterise.pwl_arrivals(deck) * 1e9, coarse, rtol=0, atol=1e-6)
    fine = characterise.agreement_deck("agree_fine_top", "fine", 500)
    assert ".include benches/pwl/step.inc" in fine
    step = characterise.pwl_arrivals(ROOT / "benches" / "pwl" / "step.inc") * 1e9
    assert np.allclose(step, characterise.agreement_arrivals("fine"), rtol=0, atol=1e-6)


def test_pair_deck_saves_hold():
    assert "v(xchan.xpix.hold)" in characterise.pair_deck().split("wrdata pairs.txt")[1].splitlines()[0]


def run_model_sweep(folder, params):
    arrivals_ns, _, first_coarse, _ = characterise.pair_schedule()
    characterise.write_arrivals(folder / "pair_arrivals.txt", np.array(arrivals_ns) * 1e-9)
    binary = characterise.compile_model(folder)
    characterise.run_model(binary, folder, "model_pairs", [
        f"+params={CASES / params}", "+mode=staircase", "+arrivals=pair_arrivals.txt", "+out=model_pairs.txt",
        f"+range_from={first_coarse + 1}"])
    wave = characterise.pairs.read_wave(folder / "model_pairs.txt", ("int", "range"))
    return wave, characterise.counted_by_range(wave)[1]


def test_pair_sweep_reads_the_dead_time_with_the_longest_wait(tmp_path):
    wave, counted = run_model_sweep(tmp_path, "params_longest_wait.txt")
    assert characterise.dead_time(counted["coarse"], "coarse") == 4.25
    assert characterise.dead_time(counted["fine"], "fine") == 4.5
    held = [spacing for spacing in counted["coarse"] if spacing >= 4.25]
    assert np.allclose([counted["coarse"][spacing] for spacing in held], 2.0, rtol=0, atol=1e-6)
    gaps = characterise.held_step_gaps(wave, held)
    assert np.allclose(list(gaps.values()), 40e-9, rtol=0, atol=0.26e-9)


def test_pair_sweep_with_a_short_coarse_slot_misreads_the_longest_wait(tmp_path, monkeypatch):
    # The held count's own wait runs into the next slot, which holds that slot's first avalanche.
    monkeypatch.setitem(characterise.PAIR_SLOT_NS, "coarse", 2 * characterise.LONGEST_WAIT_NS - 5.0)
    _, counted = run_model_sweep(tmp_path, "params_longest_wait.txt")
    assert not np.allclose([counted["coarse"][spacing] for spacing in counted["coarse"] if spacing >= 4.25], 2.0,
                           rtol=0, atol=0.05)

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1]
ROOT = MODEL.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import staircase  # noqa: E402

COARSE_UNITS = 4
FIRST_NS = 500.0
SPACING_NS = 20.0
RANGE_PAUSE_NS = 200.0
SLACK_NS = 1e-6  # the model's half step of its time grid
MASK = (1 << 64) - 1


# PARAMETER FILES

def read_params(name):
    params = {}
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            key, value = (part.strip() for part in line.split("=", 1))
            params[key] = float(value)
    return params


def table(params, prefix, unit):
    return [params[f"{prefix}{k}_{unit}"] for k in range(1, 6)]


def reference_steps(params, arrivals_ns, range_from=None, vdd=None, paralyzable=False):
    vdd = params["vdd0_v"] if vdd is None else vdd
    levels = table(params, "level", "v")
    v = params["vrst_v"]
    last = None
    strike = None
    steps = []
    for index, arrival_ns in enumerate(arrivals_ns, start=1):
        now = arrival_ns * 1e-9
        units = COARSE_UNITS if range_from and index >= range_from else 1
        dead = params["t_dead_coarse_s"] if units > 1 else params["t_dead_s"]
        since = strike if paralyzable else (last[0] if last is not None else None)
        strike = now
        if since is not None and now - since < dead:
            steps.append(0.0)
            continue

        guard = 0.0
        if last is not None:
            recovery = now - last[0] - params["t_return_s"]
            guard = -last[1] * params["g0_v"] * (math.exp(-recovery / params["tau_guard_s"]) if recovery > 0 else 1.0)

        packet = params["cp_f"] if units == 1 else params["cpc_f"]
        stray = params["cpp_f"] + (params["cppc_f"] if units > 1 else 0.0)
        error = np.interp(v, levels, table(params, "e", "v"))
        if units > 1:
            error -= np.interp(v, levels, table(params, "r", "v"))
        charge = (packet * params["vswing_v"] + (packet + stray) * (error + guard)
                  + np.interp(v, levels, table(params, "q", "c"))
                  + params["dq_dvdd_c_per_v"] * (vdd - params["vdd0_v"]))
        step = charge / (params["cint_f"] + np.interp(v, levels, table(params, "ci", "f")) + packet + stray)
        steps.append(step)
        v += step
        last = (now, units)
    return np.array(steps)


def reference_starts(params, arrivals_ns, coarse, paralyzable=False):
    """Start times (ns) of the counts on the model's rules, one range throughout."""
    dead = 1e9 * (params["t_dead_coarse_s"] if coarse else params["t_dead_s"])
    wait = 1e9 * params["coarse_wait_s"] if coarse else dead
    starts = []
    strike = None
    held = False
    for arrival in arrivals_ns:
        if held and arrival >= starts[-1] + wait - SLACK_NS:
            starts.append(starts[-1] + wait)
            held = False
        restarted = paralyzable and strike is not None and arrival - strike < dead - SLACK_NS
        since = arrival - starts[-1] if starts else math.inf
        if since < wait - SLACK_NS:
            held = held or (not restarted and since >= dead - SLACK_NS)
        elif not restarted and since >= dead - SLACK_NS:
            starts.append(arrival)
        strike = arrival
    if held:
        starts.append(starts[-1] + wait)
    return starts


def held_rate(rate_hz, wait_s, dead_s, paralyzable=False):
    """Count rate of a counter that holds one avalanche through the wait, worked as in the testbench."""
    if not paralyzable:
        return rate_hz / (rate_hz * wait_s + math.exp(-rate_hz * (wait_s - dead_s)))
    c = rate_hz * math.exp(-rate_hz * dead_s)
    tail = math.exp(rate_hz * dead_s) / rate_hz
    tail -= sum((-c) ** k * (wait_s - k * dead_s) ** (k + 1) / math.factorial(k + 1)
                for k in range(int(wait_s / dead_s) + 1))
    return 1 / (wait_s + tail)


def landing_times(wave, step):
    """Times (ns) at which int rises by more than half a step."""
    rises = np.flatnonzero(np.diff(wave["int"]) > step / 2)
    return wave["time"][rises + 1] * 1e9


def fine_then_coarse(fine, coarse, spacing_ns=SPACING_NS):
    times = [FIRST_NS + spacing_ns * index for index in range(fine)]
    start = times[-1] + RANGE_PAUSE_NS
    return times + [start + spacing_ns * index for index in range(coarse)]


# BUILD AND RUN

@pytest.fixture(scope="session")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("build") / "bogtally.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", "bogtally_tb", "-o", str(path),
         str(MODEL / "bogtally.sv"), str(MODEL / "bogtally_tb.sv")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def simulate(image, folder, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs],
                          capture_output=True, text=True, cwd=folder, timeout=300)


def run_staircase(image, folder, params, arrivals_ns, range_from=None, extra=()):
    arrivals = folder / "arrivals.txt"
    arrivals.write_text("".join(f"{time_ns:.3f}\n" for time_ns in arrivals_ns))
    out = folder / "stair.txt"
    plusargs = [f"+params={CASES / params}", "+mode=staircase", f"+arrivals={arrivals}", f"+out={out}", *extra]
    if range_from:
        plusargs.append(f"+range_from={range_from}")
    result = simulate(image, folder, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr

    wave = staircase.read_wave(str(out), ("int", "col", "range"))
    found = staircase.find_arrivals(wave["time"], wave["trig"])
    assert len(found) == len(arrivals_ns)
    return wave, found, np.diff(staircase.sample_levels(wave, "int", found))


def run_poisson(image, folder, params, rate_hz, events, seed, coarse=False, response="nonparalyzable"):
    result = simulate(image, folder, f"+params={CASES / params}", "+mode=poisson",
                      f"+rate={rate_hz:g}", f"+events={events}", f"+seed={seed}", f"+range={int(coarse)}",
                      f"+response={response}")
    assert result.returncode == 0, result.stdout + result.stderr
    return staircase.parse_figures(result.stdout)


def splitmix64(seed):
    state = seed
    while True:
        state = (state + 0x9E3779B97F4A7C15) & MASK
        z = state
        z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
        z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
        z ^= z >> 31
        yield ((z >> 11) + 1) * 2.0 ** -53


# STEPS

def test_ideal_steps_in_both_ranges(image, tmp_path):
    params = read_params("params_ideal.txt")
    cp, cint, swing = params["cp_f"], params["cint_f"], params["vswing_v"]
    wave, arrivals, steps = run_staircase(image, tmp_path, "params_ideal.txt", fine_then_coarse(16, 16), range_from=17)

    fine = cp * swing / (cint + cp)
    coarse = COARSE_UNITS * cp * swing / (cint + COARSE_UNITS * cp)
    assert np.allclose(steps[:16], fine, rtol=1e-6, atol=0)
    assert np.allclose(steps[16:], coarse, rtol=1e-6, atol=0)

    assert np.allclose(wave["col"], wave["int"] + params["col_shift_v"], rtol=0, atol=1e-9)
    coarse_range = np.interp(arrivals, wave["time"], wave["range"]) > 0.5
    assert not coarse_range[:16].any() and coarse_range[16:].all()
    assert wave["time"][-1] == pytest.approx(arrivals[-1] + 200e-9, abs=1e-9)


@pytest.mark.parametrize("vdd", [1.8, 1.9])
def test_constant_offsets_by_hand(image, tmp_path, vdd):
    _, _, steps = run_staircase(image, tmp_path, "params_offsets.txt", fine_then_coarse(8, 8), range_from=9,
                                extra=[f"+vdd={vdd}"])

    # Cp 10 fF, Cpp 1 fF, Cppc 2 fF, Ci 20 fF, e 5 mV, q 0.2 fC, dq/dVDD 0.5 fC/V, and 3 mV of
    # the coarse packet left on pkt
    supply_charge = 0.5e-15 * (vdd - 1.8)
    fine = (10e-15 * 0.1 + 11e-15 * 5e-3 + 0.2e-15 + supply_charge) / (1.4e-12 + 20e-15 + 11e-15)
    coarse = (40e-15 * 0.1 + 43e-15 * (5e-3 - 3e-3) + 0.2e-15 + supply_charge) / (1.4e-12 + 20e-15 + 43e-15)
    assert np.allclose(steps[:8], fine, rtol=1e-6, atol=0)
    assert np.allclose(steps[8:], coarse, rtol=1e-6, atol=0)


def test_tables_and_guard_follow_reference(image, tmp_path):
    params = read_params("params_table.txt")
    arrivals_ns = fine_then_coarse(24, 40, spacing_ns=8.0)
    wave, _, steps = run_staircase(image, tmp_path, "params_table.txt", arrivals_ns, range_from=25)

    assert wave["int"][0] < params["level1_v"] and wave["int"][-1] > params["level5_v"]
    assert np.allclose(steps, reference_steps(params, arrivals_ns, range_from=25), rtol=1e-6, atol=0)


def test_dead_time_is_not_extended_by_rejected_avalanches(image, tmp_path):
    params = read_params("params_dead.txt")
    arrivals_ns = [500.0, 503.0, 506.0, 509.0, 512.0, 530.0]
    _, _, steps = run_staircase(image, tmp_path, "params_dead.txt", arrivals_ns)

    expected = reference_steps(params, arrivals_ns)
    assert list(expected > 0) == [True, False, True, False, True, True]
    assert np.allclose(steps, expected, rtol=1e-6, atol=1e-9)


def test_paralyzable_dead_time_restarts_on_every_avalanche(image, tmp_path):
    params = read_params("params_dead.txt")
    arrivals_ns = [500.0, 503.0, 506.0, 509.0, 512.0, 530.0, 536.0]
    _, _, steps = run_staircase(image, tmp_path, "params_dead.txt", arrivals_ns, extra=["+response=paralyzable"])

    expected = reference_steps(params, arrivals_ns, paralyzable=True)
    assert list(expected > 0) == [True, False, False, False, False, True, True]
    assert np.allclose(steps, expected, rtol=1e-6, atol=1e-9)


@pytest.mark.parametrize("response, counts", [("nonparalyzable", 5), ("paralyzable", 3)])
def test_staircase_prints_the_landed_counts(image, tmp_path, response, counts):
    arrivals = tmp_path / "arrivals.txt"
    arrivals.write_text("".join(f"{time_ns}\n" for time_ns in (500, 503, 506, 509, 512, 530, 536)))
    result = simulate(image, tmp_path, f"+params={CASES / 'params_dead.txt'}", "+mode=staircase",
                      f"+arrivals={arrivals}", f"+out={tmp_path / 'stair.txt'}", f"+response={response}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"counts = {counts}" in result.stdout.splitlines()


def test_coarse_staircase_from_the_start(image, tmp_path):
    params = read_params("params_ideal.txt")
    wave, _, steps = run_staircase(image, tmp_path, "params_ideal.txt", [500.0, 550.0, 600.0], extra=["+range=1"])
    cp, cint, swing = params["cp_f"], params["cint_f"], params["vswing_v"]
    assert np.all(wave["range"] == 1.0)
    assert np.allclose(steps, COARSE_UNITS * cp * swing / (cint + COARSE_UNITS * cp), rtol=1e-6, atol=0)


def test_coarse_range_takes_its_own_dead_time(image, tmp_path):
    params = read_params("params_dead.txt")
    # 5 ns fine dead time, 12 ns coarse: the coarse pair 8 ns apart loses its second avalanche,
    # the fine pair at the same spacing keeps it.
    arrivals_ns = [500.0, 508.0, 540.0, 800.0, 808.0, 840.0, 853.0]
    _, _, steps = run_staircase(image, tmp_path, "params_dead.txt", arrivals_ns, range_from=4)

    expected = reference_steps(params, arrivals_ns, range_from=4)
    assert list(expected > 0) == [True, True, True, True, False, True, True]
    assert np.allclose(steps, expected, rtol=1e-6, atol=1e-9)


# LEAK

def test_leak_follows_its_slope_over_a_long_hold(image, tmp_path):
    params = read_params("params_leak.txt")
    wave, _, _ = run_staircase(image, tmp_path, "params_leak.txt", [400.0, 10400.0])
    time, level = wave["time"], wave["int"]

    # i(v) = a + b (v - level1) with Ci constant decays with time constant C / b
    capacitance = params["cint_f"] + params["ci1_f"]
    bottom = params["ileak_bottom_a"]
    slope = (params["ileak_top_a"] - bottom) / (params["level5_v"] - params["level1_v"])

    def held(start_s, start_v, at_s):
        current = bottom + slope * (start_v - params["level1_v"])
        current *= np.exp(-slope * (at_s - start_s) / capacitance)
        return params["level1_v"] + (current - bottom) / slope

    assert np.all(level[time < 299e-9] == params["vrst_v"])
    before = time[(time > 300e-9) & (time < 399e-9)]
    assert np.allclose(np.interp(before, time, level), held(300e-9, params["vrst_v"], before), rtol=0, atol=2e-6)

    start = 450e-9
    hold = time[(time >= start) & (time <= 10300e-9)]
    start_v = np.interp(start, time, level)
    expected = held(start, start_v, hold)
    assert start_v - expected[-1] > 10e-3
    assert np.allclose(np.interp(hold, time, level), expected, rtol=0, atol=2e-6)

    mean_slope = (np.interp(hold[-1], time, level) - start_v) / (hold[-1] - start)
    assert mean_slope == pytest.approx((expected[-1] - start_v) / (hold[-1] - start), rel=1e-3)


# DEAD TIME

def test_poisson_dead_time_and_seed(image, tmp_path):
    params = read_params("params_dead.txt")
    rate_hz, events = 30e6, 200000
    first = run_poisson(image, tmp_path, "params_dead.txt", rate_hz, events, seed=1)
    second = run_poisson(image, tmp_path, "params_dead.txt", rate_hz, events, seed=1)

    assert first == second
    assert list(first) == ["mean_step_v", "rate_in_hz", "rate_counted_hz", "rate_expected_hz", "dead_time_error_pct"]
    assert first["dead_time_error_pct"] < 2.0

    uniform = splitmix64(1)
    active_s = sum(-math.log(next(uniform)) / rate_hz for _ in range(events))
    rate_in = events / active_s
    assert first["rate_in_hz"] == pytest.approx(rate_in, rel=1e-9)
    assert first["rate_expected_hz"] == pytest.approx(rate_in / (1 + rate_in * params["t_dead_s"]), rel=1e-9)


def test_poisson_dead_time_in_the_coarse_range(image, tmp_path):
    params = read_params("params_dead.txt")
    rate_hz, events = 30e6, 200000
    fine = run_poisson(image, tmp_path, "params_dead.txt", rate_hz, events, seed=1)
    coarse = run_poisson(image, tmp_path, "params_dead.txt", rate_hz, events, seed=1, coarse=True)

    assert coarse["rate_in_hz"] == fine["rate_in_hz"]
    assert coarse["rate_expected_hz"] == pytest.approx(
        coarse["rate_in_hz"] / (1 + coarse["rate_in_hz"] * params["t_dead_coarse_s"]), rel=1e-9)
    assert coarse["rate_counted_hz"] < 0.9 * fine["rate_counted_hz"]
    assert "dead_time_error_pct" not in coarse
    assert coarse["hold_error_pct"] < 2.0


@pytest.mark.parametrize("response", ["nonparalyzable", "paralyzable"])
def test_poisson_follows_its_own_response(image, tmp_path, response):
    # At 100 Mcounts/s and 5 ns the two responses are 9% apart, so a train that follows the wrong
    # one misses by far more than the 1% allowed here.
    rate_hz, events, dead_s = 100e6, 100000, 5e-9
    found = run_poisson(image, tmp_path, "params_dead.txt", rate_hz, events, seed=3, response=response)
    rate_in = found["rate_in_hz"]
    formulas = {
        "nonparalyzable": rate_in / (1 + rate_in * dead_s),
        "paralyzable": rate_in * math.exp(-rate_in * dead_s),
    }
    other = "paralyzable" if response == "nonparalyzable" else "nonparalyzable"
    assert found["rate_expected_hz"] == pytest.approx(formulas[response], rel=1e-9)
    assert found["rate_counted_hz"] == pytest.approx(formulas[response], rel=0.01)
    assert abs(found["rate_counted_hz"] / formulas[other] - 1) > 0.05
    assert found["dead_time_error_pct"] < 1.0


# HELD COARSE AVALANCHES
# params_hold: T_dead 5 ns in both ranges, a 30 ns coarse wait, each step landing 2 ns after its start.

@pytest.mark.parametrize("arrivals_ns, starts_ns", [
    ([500, 503, 540], [500, 540]),  # lost inside T_dead, then counted at once after the wait
    ([500, 510], [500, 530]),  # held and counted when the wait ends
    ([500, 510, 520], [500, 530]),  # two inside the wait, the second lost
    ([500, 529, 531, 536], [500, 530, 560]),  # the held count opens its own wait
])
@pytest.mark.parametrize("response", ["nonparalyzable", "paralyzable"])
def test_coarse_wait_holds_one_avalanche(image, tmp_path, arrivals_ns, starts_ns, response):
    params = read_params("params_hold.txt")
    wave, _, _ = run_staircase(image, tmp_path, "params_hold.txt", arrivals_ns,
                               extra=["+range=1", f"+response={response}"])
    coarse_step = COARSE_UNITS * params["cp_f"] * params["vswing_v"] / (params["cint_f"] + COARSE_UNITS * params["cp_f"])

    assert reference_starts(params, arrivals_ns, coarse=True, paralyzable=response == "paralyzable") == starts_ns
    landed = landing_times(wave, coarse_step)
    assert np.allclose(landed, np.array(starts_ns) + params["t_step_s"] * 1e9, rtol=0, atol=0.26)
    assert wave["int"][-1] == pytest.approx(params["vrst_v"] + len(starts_ns) * coarse_step, rel=1e-6)


def test_fine_range_has_no_wait(image, tmp_path):
    params = read_params("params_hold.txt")
    arrivals_ns = [500.0, 510.0, 520.0]
    wave, _, steps = run_staircase(image, tmp_path, "params_hold.txt", arrivals_ns)
    fine_step = params["cp_f"] * params["vswing_v"] / (params["cint_f"] + params["cp_f"])
    assert reference_starts(params, arrivals_ns, coarse=False) == arrivals_ns
    assert np.allclose(steps, fine_step, rtol=1e-6, atol=0)
    assert np.allclose(landing_times(wave, fine_step), np.array(arrivals_ns) + 2.0, rtol=0, atol=0.26)


def test_paralyzable_response_restarts_the_dead_time_inside_the_wait(image, tmp_path):
    # 507 ns is past T_dead of the count but not of the lost avalanche at 503 ns. The
    # non-paralyzable response holds it, and the count at 530 ns then holds 540 ns for 560 ns.
    # The paralyzable one loses it, so the wait runs out empty and 540 ns counts at once.
    params = read_params("params_hold.txt")
    arrivals_ns = [500.0, 503.0, 507.0, 540.0]
    expected = {"nonparalyzable": [500.0, 530.0, 560.0], "paralyzable": [500.0, 540.0]}
    coarse_step = COARSE_UNITS * params["cp_f"] * params["vswing_v"] / (params["cint_f"] + COARSE_UNITS * params["cp_f"])
    for response, starts_ns in expected.items():
        folder = tmp_path / response
        folder.mkdir()
        wave, _, _ = run_staircase(image, folder, "params_hold.txt", arrivals_ns,
                                   extra=["+range=1", f"+response={response}"])
        assert reference_starts(params, arrivals_ns, coarse=True, paralyzable=response == "paralyzable") == starts_ns
        assert np.allclose(landing_times(wave, coarse_step), np.array(starts_ns) + 2.0, rtol=0, atol=0.26)


def test_clear_drops_a_held_avalanche_and_ends_the_wait(image, tmp_path):
    # Without the clear, 510 ns would be held to 530 ns and 527 ns lost.
    params = read_params("params_hold.txt")
    arrivals_ns = [500.0, 510.0, 527.0]
    assert reference_starts(params, arrivals_ns, coarse=True) == [500.0, 530.0]
    wave, _, _ = run_staircase(image, tmp_path, "params_hold.txt", arrivals_ns,
                               extra=["+range=1", "+second_clear=520", "+second_clear_width=5"])
    coarse_step = COARSE_UNITS * params["cp_f"] * params["vswing_v"] / (params["cint_f"] + COARSE_UNITS * params["cp_f"])

    assert np.allclose(landing_times(wave, coarse_step), [502.0, 529.0], rtol=0, atol=0.26)
    cleared = (wave["time"] > 520.1e-9) & (wave["time"] < 528.9e-9)
    assert np.all(wave["int"][cleared] == params["vrst_v"])
    assert wave["int"][-1] == pytest.approx(params["vrst_v"] + coarse_step, rel=1e-6)


def test_long_train_matches_the_reference_rules(image, tmp_path):
    params = read_params("params_hold.txt")
    rng = np.random.default_rng(7)
    arrivals_ns = 500.0 + np.cumsum(np.round(rng.uniform(0.5, 40.0, 3000), 1))
    for response in ("nonparalyzable", "paralyzable"):
        expected = reference_starts(params, arrivals_ns, coarse=True, paralyzable=response == "paralyzable")
        path = tmp_path / "arrivals.txt"
        path.write_text("".join(f"{time_ns:.1f}\n" for time_ns in arrivals_ns))
        result = simulate(image, tmp_path, f"+params={CASES / 'params_hold.txt'}", "+mode=staircase",
                          f"+arrivals={path}", f"+out={tmp_path / 'stair.txt'}", "+range=1", f"+response={response}")
        assert result.returncode == 0, result.stdout + result.stderr
        assert f"counts = {len(expected)}" in result.stdout.splitlines()


@pytest.mark.parametrize("response", ["nonparalyzable", "paralyzable"])
def test_held_poisson_train_follows_its_formula(image, tmp_path, response):
    params = read_params("params_hold.txt")
    wait, dead = params["coarse_wait_s"], params["t_dead_coarse_s"]
    rate_hz, events = 30e6, 200000
    found = run_poisson(image, tmp_path, "params_hold.txt", rate_hz, events, seed=1, coarse=True, response=response)
    rate_in = found["rate_in_hz"]
    paralyzable = response == "paralyzable"

    assert found["rate_expected_hz"] == pytest.approx(held_rate(rate_in, wait, dead, paralyzable), rel=1e-9)
    assert found["hold_error_pct"] < 1.0
    # the counter without the hold, and one dead for the whole wait, are far off
    assert found["rate_counted_hz"] < 0.9 * rate_in / (1 + rate_in * dead)
    assert found["rate_counted_hz"] > 1.1 * rate_in / (1 + rate_in * wait)

    # the same train by the reference rules, frame by frame, counts the same
    uniform = splitmix64(1)
    counts = 0
    for first in range(0, events, 256):
        arrivals, time_ns = [], 0.0
        for _ in range(min(256, events - first)):
            time_ns = time_ns - math.log(next(uniform)) / rate_hz * 1e9
            arrivals.append(time_ns)
        counts += len(reference_starts(params, arrivals, coarse=True, paralyzable=paralyzable))
    active_s = events / rate_in
    assert round(found["rate_counted_hz"] * active_s) == counts


def test_held_formula_falls_back_to_both_dead_time_responses():
    # with the wait no longer than T_dead the counter holds nothing
    rate_hz, dead = 50e6, 6e-9
    assert held_rate(rate_hz, dead, dead) == pytest.approx(rate_hz / (1 + rate_hz * dead), rel=1e-12)
    assert held_rate(rate_hz, dead, dead, paralyzable=True) == pytest.approx(rate_hz * math.exp(-rate_hz * dead),
                                                                             rel=1e-12)
    # the figure of the design review's Poisson run, 35 ns wait and 4.25 ns T_dead at 30 Mcounts/s
    assert held_rate(30e6, 35e-9, 4.25e-9) == pytest.approx(20.72e6, rel=1e-3)


@pytest.mark.parametrize("coarse", [False, True])
def test_mean_step_of_a_poisson_train(image, tmp_path, coarse):
    params = read_params("params_hold.txt")
    units = COARSE_UNITS if coarse else 1
    step = units * params["cp_f"] * params["vswing_v"] / (params["cint_f"] + units * params["cp_f"])
    found = run_poisson(image, tmp_path, "params_hold.txt", 10e6, 2000, seed=2, coarse=coarse)
    assert found["mean_step_v"] == pytest.approx(step, rel=1e-9)


def test_mean_step_falls_with_the_rate_when_guard_recovers(image, tmp_path):
    slow = run_poisson(image, tmp_path, "params_table.txt", 1e6, 2000, seed=2)
    fast = run_poisson(image, tmp_path, "params_table.txt", 100e6, 2000, seed=2)
    assert fast["mean_step_v"] < slow["mean_step_v"]


# FAILURES

@pytest.mark.parametrize("params, message", [
    ("absent.txt", "cannot open parameter file"),
    ("params_garbled.txt", "not a finite number"),
    ("params_missing.txt", "e3_v is missing"),
    ("params_repeated.txt", "level2_v is given twice"),
    ("params_unknown.txt", "unknown name col_gain"),
    ("params_order.txt", "does not lie above"),
    ("params_wait_missing.txt", "coarse_wait_s is missing"),
    ("params_wait_negative.txt", "must not be negative"),
    ("params_wait_short.txt", "coarse_wait_s = 4e-09 is shorter than t_dead_coarse_s = 5e-09"),
])
def test_bad_parameter_file_stops_vvp(image, tmp_path, params, message):
    result = simulate(image, tmp_path, f"+params={CASES / params}", "+mode=poisson",
                      "+rate=1e6", "+events=10", "+seed=1")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert message in result.stdout + result.stderr


def test_unknown_response_stops_vvp(image, tmp_path):
    result = simulate(image, tmp_path, f"+params={CASES / 'params_dead.txt'}", "+mode=poisson",
                      "+rate=1e6", "+events=10", "+seed=1", "+response=sometimes")
    assert result.returncode != 0
    assert "unknown response sometimes" in result.stdout + result.stderr


def test_missing_params_plusarg_stops_vvp(image, tmp_path):
    result = simulate(image, tmp_path, "+mode=poisson", "+rate=1e6", "+events=10", "+seed=1")
    assert result.returncode != 0
    assert "no parameter file" in result.stdout + result.stderr


def test_non_finite_output_stops_vvp(image, tmp_path):
    arrivals = tmp_path / "arrivals.txt"
    arrivals.write_text("500\n")
    result = simulate(image, tmp_path, f"+params={CASES / 'params_overflow.txt'}", "+mode=staircase",
                      f"+arrivals={arrivals}", f"+out={tmp_path / 'stair.txt'}")
    assert result.returncode != 0
    assert "non-finite output" in result.stdout + result.stderr


def test_decreasing_arrivals_stop_vvp(image, tmp_path):
    arrivals = tmp_path / "arrivals.txt"
    arrivals.write_text("500\n480\n")
    result = simulate(image, tmp_path, f"+params={CASES / 'params_ideal.txt'}", "+mode=staircase",
                      f"+arrivals={arrivals}", f"+out={tmp_path / 'stair.txt'}")
    assert result.returncode != 0
    assert "must increase" in result.stdout + result.stderr

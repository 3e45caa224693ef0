import math
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(TOOLS))

import datasheet  # noqa: E402
import pairs  # noqa: E402


def write_values(folder, name, rows):
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},,schematic" for row, where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def test_limits_read_the_locked_rows_first():
    names = [row["name"] for row in datasheet.limits("signoff/bogtally.toml")]
    assert names[0] == "fine_step"
    assert "model_agreement" in names and "partial_steps" in names


def test_limit_text_and_holds():
    row = {"min": 3.6, "max": 4.4}
    assert datasheet.limit_text(row) == "at least 3.6, at most 4.4"
    assert datasheet.holds(row, 4.0) and not datasheet.holds(row, 3.5)


def test_mismatch_rows_keep_their_statistic():
    row = {"samples": 30, "statistic": "sigma/mean"}
    entries = [{"where": "tt, sigma/mean of 30 samples", "value": "0.03"}]
    assert datasheet.row_figures(row, entries) == {"tt": 0.03}


def test_table_marks_rows_met_pending_and_model(tmp_path):
    write_values(tmp_path, "bogtally", [
        ("dnl", "tt", 0.03), ("dnl", "ss_cold", 0.02), ("dnl", "ff_hot", 0.03),
        ("coarse_ratio", "tt", 3.5), ("model_agreement", "tt", 0.8),
    ])
    table = datasheet.spec_table("signoff/bogtally.toml", "bogtally", tmp_path,
                                 {"bogtally:spec:coarse_ratio": "reason"}, "schematic")
    lines = {line.split("(`")[1].split("`)")[0]: line for line in table.splitlines() if "(`" in line}
    assert lines["dnl"].endswith("| schematic | met |")
    assert lines["coarse_ratio"].endswith("| missed, pending |")
    assert "| model | met |" in lines["model_agreement"]
    assert lines["fine_step"].endswith("| not measured |")
    assert "\\|DNL\\|" in lines["dnl"]


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path, "bogtally")


# COUNT RESPONSE

def write_model_run(folder, params=True):
    run = folder / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("dead_time_ns = 5\n")
    if params:
        (run / "model.params").write_text((TOOLS.parent / "tests" / "cases" / "params_dead.txt").read_text())


def test_count_response_from_the_model_in_both_responses(tmp_path):
    write_model_run(tmp_path)
    dead_time, points = datasheet.count_response(tmp_path, tmp_path / "work")
    assert dead_time == pytest.approx(5e-9)
    for response, formula in (("nonparalyzable", lambda n: n / (1 + n * dead_time)),
                              ("paralyzable", lambda n: n * math.exp(-n * dead_time))):
        assert len(points[response]) == len(datasheet.RESPONSE_RATES_HZ)
        for rate_in, counted in points[response]:
            assert counted == pytest.approx(formula(rate_in), rel=0.03)

    # past 1/T_dead the paralyzable count rate falls, the non-paralyzable one does not
    paralyzable = [counted for _, counted in points["paralyzable"]]
    assert paralyzable[-1] < max(paralyzable)
    assert points["nonparalyzable"][-1][1] > 2 * paralyzable[-1]


def test_count_response_without_parameters_fails(tmp_path):
    write_model_run(tmp_path, params=False)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.count_response(tmp_path, tmp_path / "work")


# SECOND STEP AND COARSE RATE

def write_second_steps(spec, corners=datasheet.CORNERS, ranges=datasheet.SECOND_STEP_RANGES):
    """A pairs run folder for each corner, holding the table as the pairs post script writes it."""
    for offset, corner in enumerate(corners):
        folder = spec / "pairs" / corner
        folder.mkdir(parents=True)
        curves = {name: [(spacing, min(1.0, 0.9 + 0.005 * spacing) - 0.01 * offset) for spacing in (2.0, 5.0, 25.0)]
                  for name in ranges}
        pairs.write_table(folder / pairs.TABLE, curves)


def test_second_step_curves_of_every_corner(tmp_path):
    write_second_steps(tmp_path)
    curves = datasheet.second_step_curves(tmp_path)
    assert list(curves) == list(datasheet.CORNERS)
    for offset, corner in enumerate(datasheet.CORNERS):
        for name in datasheet.SECOND_STEP_RANGES:
            assert curves[corner][name][:, 0].tolist() == [2.0, 5.0, 25.0]
            assert curves[corner][name][0, 1] == pytest.approx(0.91 - 0.01 * offset)


def test_second_step_missing_corner_fails(tmp_path):
    write_second_steps(tmp_path, corners=("tt", "ss_cold", "ff_hot"))
    with pytest.raises(datasheet.DatasheetError, match="fs_hot"):
        datasheet.second_step_curves(tmp_path)


def test_second_step_without_the_top_run_fails(tmp_path):
    write_second_steps(tmp_path, ranges=("fine_bottom", "coarse"))
    with pytest.raises(datasheet.DatasheetError, match="no fine_top rows"):
        datasheet.second_step_curves(tmp_path)


def test_second_step_garbled_table_fails(tmp_path):
    write_second_steps(tmp_path)
    table = tmp_path / "pairs" / "ff_hot" / pairs.TABLE
    table.write_text(table.read_text().replace("25,", "twenty-five,"))
    with pytest.raises(datasheet.DatasheetError, match="line"):
        datasheet.second_step_curves(tmp_path)


def test_second_step_plot(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    write_second_steps(tmp_path)
    datasheet.second_step_plot(datasheet.second_step_curves(tmp_path), tmp_path / "second_step.png", pyplot)
    assert (tmp_path / "second_step.png").stat().st_size > 1000
    pyplot.close("all")


def test_coarse_rate_from_the_wait():
    assert datasheet.coarse_rate({"coarse_wait_ns": 40.0})["coarse_rate_mhz"] == pytest.approx(25.0)
    assert "coarse_rate_mhz" not in datasheet.coarse_rate({"coarse_dead_time_ns": 4.25})


def test_mean_steps_of_both_ranges(tmp_path):
    path = tmp_path / "mean_step.txt"
    path.write_text("fine 1 0.69122\nfine 10 0.68873\nfine 30 0.68493\n"
                    "coarse 1 2.68970\ncoarse 10 2.67592\ncoarse 30 2.66668\n")
    steps = datasheet.mean_steps(path)
    assert steps[("coarse", 10)] == pytest.approx(2.67592e-3)
    assert "| fine | 0.6912 | 0.6887 | 0.6849 |" in datasheet.highrate.step_table(steps, "tt")


def test_mean_steps_missing_rate_fails(tmp_path):
    path = tmp_path / "mean_step.txt"
    path.write_text("fine 1 0.69122\nfine 10 0.68873\ncoarse 1 2.68970\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mean_steps(path)


def test_mean_steps_garbled_line_fails(tmp_path):
    path = tmp_path / "mean_step.txt"
    path.write_text("fine one 0.69122\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mean_steps(path)

# ---------------------------------------------------------------------------
# test_sweep.py : record of the model sweep
# ---------------------------------------------------------------------------

import csv
import shutil

import pytest

from aq import sweep


def linear_law(code):
    return 7.50e6 + 10e3 * code


def rows_for(frequencies, failures=None, points=None, trimmed=50, drifts=None):
    return sweep.corner_rows("tt", frequencies, drifts or {}, failures or {}, points or {}, trimmed)


def run_tree(tmp_path, cases, leave_out=None):
    """Sign-off run folder for every corner from the sweep test inputs."""
    run = tmp_path / "spec"
    for corner in sweep.CORNERS:
        model = run / "model" / corner
        model.mkdir(parents=True)
        for name in ("aq_osc_params.svh", "model_points.csv"):
            if (corner, name) != leave_out:
                shutil.copy(cases / "sweep" / name, model / name)
        (run / "trim" / corner).mkdir(parents=True)
        shutil.copy(cases / "sweep" / "command.log", run / "trim" / corner / "command.log")
    return run


# ---- steps and failures ----------------------------------------------------

def test_step_is_taken_to_the_next_code():
    rows = rows_for({code: linear_law(code) for code in sweep.CODES})
    assert rows[0]["step_pct"] == pytest.approx(100 * 10e3 / 7.50e6, rel=1e-12)
    assert rows[126]["step_pct"] == pytest.approx(100 * 10e3 / linear_law(126), rel=1e-12)
    assert rows[127]["step_pct"] is None
    assert all(row["status"] == "ok" for row in rows)


def test_large_step_and_reversal_are_recorded():
    frequencies = {code: linear_law(code) for code in sweep.CODES}
    for code in range(101, 128):
        frequencies[code] *= 1.025
    frequencies[71] = frequencies[70] - 1e3
    rows = rows_for(frequencies)
    assert rows[100]["status"] == "step"
    assert rows[100]["step_pct"] == pytest.approx(100 * (1.025 * linear_law(101) / linear_law(100) - 1))
    assert rows[70]["status"] == "not_monotonic"
    assert rows[71]["status"] == "ok"


def test_range_misses_at_both_ends():
    frequencies = {code: 7.70e6 + 4.7e3 * code for code in sweep.CODES}
    rows = rows_for(frequencies)
    assert rows[0]["status"] == "range_low"
    assert rows[127]["status"] == "range_high"
    assert [row["code"] for row in rows if row["status"] != "ok"] == [0, 127]


def test_a_code_without_oscillation_keeps_its_row():
    frequencies = {code: linear_law(code) for code in sweep.CODES if code != 30}
    rows = rows_for(frequencies, failures={30: "no_oscillation"})
    assert len(rows) == 128
    assert rows[30]["f_model_hz"] is None
    assert rows[30]["status"] == "no_oscillation"
    assert rows[29]["step_pct"] is None and rows[30]["step_pct"] is None
    assert rows[31]["step_pct"] is not None


def test_unsettled_code_is_recorded():
    rows = rows_for({code: linear_law(code) for code in sweep.CODES}, drifts={5: -250.0, 6: 40.0})
    assert rows[5]["status"] == "unsettled"
    assert rows[6]["status"] == "ok"


@pytest.mark.parametrize("jumps, worst", [((1.5, -1.8), 89), ((-1.8, 1.5), 39)])
def test_summary_names_the_largest_step_in_either_direction(jumps, worst):
    frequencies = {code: linear_law(code) for code in sweep.CODES}
    for start, jump in zip((40, 90), jumps):
        for code in range(start, 128):
            frequencies[code] *= 1 + jump / 100
    text = sweep.summary("tt", rows_for(frequencies))
    assert f"from code {worst} to {worst + 1}" in text
    assert "trimmed code 50, model" in text


# ---- record file -----------------------------------------------------------

def test_csv_holds_every_code_with_points_and_trim(tmp_path, cases):
    points = sweep.read_points(cases / "sweep" / "model_points.csv")
    rows = rows_for({code: linear_law(code) for code in sweep.CODES}, points=points)
    path = tmp_path / "sweep.csv"
    sweep.write_csv(path, tmp_path / "run", rows)

    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "aq/sweep.py" in lines[0]
    assert str(tmp_path / "run") in lines[1]
    table = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert [int(row["code"]) for row in table] == list(sweep.CODES)
    assert {int(row["code"]) for row in table if row["f_transistors_hz"]} == {0, 64, 127}
    assert float(table[64]["f_transistors_hz"]) == pytest.approx(8.150e6)
    assert [int(row["code"]) for row in table if row["trimmed"] == "yes"] == [50]
    assert float(table[1]["f_model_hz"]) == pytest.approx(7.51e6)
    assert table[127]["step_pct"] == ""


# ---- inputs ----------------------------------------------------------------

def test_inputs_of_a_corner(tmp_path, cases):
    run = run_tree(tmp_path, cases)
    model, points, trimmed = sweep.corner_inputs(run, "ss_cold")
    assert model == run / "model" / "ss_cold"
    assert points == {0: 7.512e6, 64: 8.150e6, 127: 8.480e6}
    assert trimmed == 50


def test_missing_params_header_fails(tmp_path, cases, capsys):
    run = run_tree(tmp_path, cases, leave_out=("ff_hot", "aq_osc_params.svh"))
    with pytest.raises(sweep.SweepError, match="aq_osc_params.svh is missing"):
        sweep.corner_inputs(run, "ff_hot")
    assert sweep.main(["--run", str(run)]) == 1
    assert "aq_osc_params.svh is missing" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, cases):
    run = run_tree(tmp_path, cases)
    shutil.rmtree(run / "model" / "tt")
    with pytest.raises(sweep.SweepError, match="no model bench run at tt"):
        sweep.corner_inputs(run, "tt")


def test_garbled_points_fail(tmp_path):
    path = tmp_path / "model_points.csv"
    path.write_text("code,f_hz\n0,7.5e6\n")
    with pytest.raises(sweep.SweepError, match="header"):
        sweep.read_points(path)
    path.write_text("code,f_transistors_hz,f_model_hz,error_pct\n0,fast,7.5e6,0.1\n")
    with pytest.raises(sweep.SweepError, match="line 2"):
        sweep.read_points(path)


def test_trim_log_without_code_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim: code  64  8.1500 MHz\nf_mhz = 8.15\n")
    with pytest.raises(sweep.SweepError, match="no 'code = N'"):
        sweep.trimmed_code(path)


# ---- resumed testbench runs ------------------------------------------------

def tb_output(codes, stop=None):
    lines = [f"sweep_code {code} f_hz {linear_law(code):.9e} drift_ppm 0.000" for code in codes]
    if stop:
        lines.append(f"FATAL: tb_sweep.sv:83: sweep: {stop[0]} at code {stop[1]}")
    else:
        lines.append("tb_sweep.sv:92: $finish called at 1805000000 (1ps)")
    return "\n".join(lines) + "\n"


def test_run_resumes_after_a_failed_code():
    starts = []

    def simulate(first):
        starts.append(first)
        if first == 0:
            return 1, tb_output(range(0, 30), ("no oscillation", 30))
        if first == 31:
            return 1, tb_output([], ("output not finite (iout nan, qout nan)", 31))
        return 0, tb_output(range(first, 128))

    frequencies, _, failures = sweep.sweep_codes(simulate)
    assert starts == [0, 31, 32]
    assert failures == {30: "no_oscillation", 31: "output_not_finite"}
    assert sorted(frequencies) == [code for code in sweep.CODES if code not in (30, 31)]


def test_run_that_crashes_fails():
    with pytest.raises(sweep.SweepError, match="status 139"):
        sweep.sweep_codes(lambda first: (139, tb_output(range(0, 12)).rsplit("\n", 2)[0]))


# ---- whole command ---------------------------------------------------------

def test_command_writes_the_record_and_plot(tmp_path, cases, monkeypatch, capsys):
    run = run_tree(tmp_path, cases)
    frequencies = {code: linear_law(code) for code in sweep.CODES if code != 90}
    monkeypatch.setattr(sweep, "run_model", lambda model: (frequencies, {}, {90: "no_oscillation"}))
    monkeypatch.setattr(sweep, "CSV_PATH", tmp_path / "doc" / "sweep.csv")
    monkeypatch.setattr(sweep, "PLOT_PATH", tmp_path / "doc" / "plots" / "sweep.png")
    assert sweep.main(["--run", str(run)]) == 0

    table = [line for line in (tmp_path / "doc" / "sweep.csv").read_text().splitlines()
             if not line.startswith("#")]
    assert len(table) == 1 + 3 * 128
    assert sum(line.endswith(",no_oscillation") for line in table) == 3
    png = (tmp_path / "doc" / "plots" / "sweep.png").read_bytes()
    assert png.startswith(b"\x89PNG") and len(png) < 100_000
    text = capsys.readouterr().out
    assert text.count("trimmed code 50") == 3
    assert "failures: 90 no_oscillation" in text

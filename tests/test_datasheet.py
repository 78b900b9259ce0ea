import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("datasheet_plots")
table = load("datasheet_table")


# PLOT INPUTS

def test_noise_density_of_the_synthetic_case():
    data = plots.read_columns(CASES / "model_noise_density.csv", ("f_hz", "transistor_nv", "model_nv"))
    assert data["f_hz"][0] == pytest.approx(1.0)
    assert data["transistor_nv"][0] == pytest.approx(801.0, rel=1e-3)
    assert data["model_nv"][0] / data["transistor_nv"][0] == pytest.approx(1.05, rel=1e-4)


@pytest.mark.parametrize("name, header", [
    ("model_noise_garbled.csv", ("f_hz", "transistor_nv", "model_nv")),
    ("missing.csv", ("f_hz", "transistor_nv", "model_nv")),
    ("model_noise_density.csv", ("f_hz", "model_nv", "transistor_nv")),
])
def test_columns_refuse_a_garbled_missing_or_swapped_file(name, header):
    with pytest.raises(plots.PlotError):
        plots.read_columns(CASES / name, header)


def test_printed_figure_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 1\ncmrr_db = 7.5275e+01\nvcm_error_mv = -1.06e+01\n")
    assert plots.read_printed(log, "cmrr_db") == pytest.approx(75.275)
    log.write_text("cmrr_db = 7.5e+01\ncmrr_db = 7.6e+01\n")
    with pytest.raises(plots.PlotError):
        plots.read_printed(log, "cmrr_db")
    with pytest.raises(plots.PlotError):
        plots.read_printed(tmp_path / "absent.log", "cmrr_db")


# SPECTRUM

def test_spectrum_of_a_tone_with_a_known_third_harmonic():
    time = np.linspace(0, 10e-3, 4001)
    value = 0.25 * np.sin(2 * np.pi * 1e3 * time) - 0.0025 * np.sin(2 * np.pi * 3e3 * time) + 0.8
    frequency, level = plots.output_spectrum(time, value, 1e3, periods=5)
    at = {f: level[np.argmin(np.abs(frequency - f))] for f in (1e3, 2e3, 3e3)}
    assert at[1e3] == pytest.approx(0.0, abs=0.01)
    assert at[3e3] == pytest.approx(-40.0, abs=0.1)
    assert at[2e3] < -80.0


def test_spectrum_refuses_a_record_shorter_than_the_periods():
    time = np.linspace(0, 2e-3, 401)
    with pytest.raises(plots.PlotError):
        plots.output_spectrum(time, np.sin(2 * np.pi * 1e3 * time), 1e3, periods=5)


# MODEL RUNS

def model_tree(root, corners):
    for corner in corners:
        folder = root / "build" / "datasheet" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "model_noise_density.csv", folder / "noise_density.csv")
        shutil.copy(CASES / "model_cmrr_samples.csv", folder / "cmrr_samples.csv")


def test_missing_model_run_fails_and_draws_nothing(tmp_path, capsys):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet.md").write_text("<!-- BEGIN FIGURE noise -->\n<!-- END FIGURE noise -->\n")
    model_tree(tmp_path, ["tt", "ss_cold"])
    with pytest.raises(SystemExit) as stop:
        plots.main(["noise", "cmrr", "--root", str(tmp_path)])
    assert "ss_hot is missing" in str(stop.value) and "cmrr" in str(stop.value)
    assert not list((tmp_path / "doc").glob("*.png"))


def test_every_figure_is_asked_for_by_default(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--root", str(tmp_path)])
    assert all(f"{name}: " in str(stop.value) for name in plots.FIGURES)


def test_model_plots_from_the_synthetic_runs(tmp_path):
    (tmp_path / "doc").mkdir()
    markers = "".join(f"<!-- BEGIN FIGURE {name} -->\nstale text\n<!-- END FIGURE {name} -->\n"
                      for name in ("noise", "cmrr"))
    (tmp_path / "doc" / "datasheet.md").write_text(markers)
    model_tree(tmp_path, plots.CORNERS)
    plots.main(["noise", "cmrr", "--root", str(tmp_path)])
    for name in ("noise", "cmrr"):
        png = tmp_path / "doc" / f"datasheet_{name}.png"
        assert 0 < png.stat().st_size < 100_000
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "stale text" not in text and plots.SIMULATIONS["model"] in text


def test_makefile_runs_the_quoted_commands():
    makefile = (ROOT / "Makefile").read_text()
    for command in plots.SIMULATIONS.values():
        assert command in makefile


# TABLE

CONFIG = """include = ["bear.limits.toml"]

[[spec]]
name = "ota_gain"
figure = "stability.dm_aol_db"
min = 60
unit = "dB"
about = "open-loop gain"
"""

LIMITS = """[[spec]]
name = "lowpass"
figure = "ac.flp_khz"
min = 7
max = 20
unit = "kHz"
about = "low-pass corner"

[[spec]]
name = "model_noise"
figure = "model.noise_error_pct"
max = 15
unit = "%"
about = "model against transistors"
"""

VALUES = """row,where,value,unit,netlist
lowpass,ss_hot,9.9323,kHz,schematic
lowpass,tt,12.0607,kHz,schematic
lowpass,ff_cold,14.3089,kHz,schematic
ota_gain,ff_cold,70.2,dB,schematic
ota_gain,tt,69.8,dB,schematic
ota_gain,ff_hot,57.9,dB,schematic
"""


def run_tree(root, values=VALUES):
    (root / "signoff").mkdir()
    (root / "signoff" / "bear.toml").write_text(CONFIG)
    (root / "bear.limits.toml").write_text(LIMITS)
    (root / "signoff" / "pending").write_text("bear:spec:model_noise   the model is not built\n")
    run = root / "build" / "signoff" / "bear"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    report = {"verdict": "OPEN", "inputs": {"build/layout/bear_ota.mag": "0"},
              "checks": {"spec": {"items": [
                  {"name": "lowpass", "status": "pass"},
                  {"name": "ota_gain", "status": "fail"},
                  {"name": "model_noise", "status": "fail", "pending": "not built"}], "notes": []}}}
    (run / "report.json").write_text(json.dumps(report))
    (root / "doc").mkdir()
    (root / "doc" / "datasheet.md").write_text(f"head\n{table.BEGIN}\nstale text\n{table.END}\ntail\n")


def test_table_rows_in_order_with_their_extremes_and_status(tmp_path):
    run_tree(tmp_path)
    table.main(["--root", str(tmp_path), "signoff/bear.toml"])
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    lines = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line
             and not line.startswith("| Row")]
    assert [line.split(" | ")[0] for line in lines] == ["| lowpass", "| model_noise", "| ota_gain"]
    lowpass = lines[0].split(" | ")
    assert lowpass[3:7] == ["9.932 (ss_hot)", "12.06", "14.31 (ff_cold)", "extracted leaves"]
    assert lines[0].endswith("| met |")
    assert lines[1].endswith("| not run | not run | not run | model | not run, pending |")
    ota_gain = lines[2].split(" | ")
    assert ota_gain[3] == "57.90 (ff_hot)" and ota_gain[5] == "70.20 (ff_cold)"
    assert lines[2].endswith("| not met |")
    assert "stale text" not in text and text.startswith("head\n") and text.endswith("tail\n")


@pytest.mark.parametrize("values", ["", "row,where,value,unit,netlist\nlowpass,tt,fast,kHz,schematic\n"])
def test_table_refuses_an_empty_or_garbled_run(tmp_path, values):
    run_tree(tmp_path, values)
    with pytest.raises(SystemExit):
        table.main(["--root", str(tmp_path), "signoff/bear.toml"])


def test_table_refuses_a_missing_run(tmp_path):
    run_tree(tmp_path)
    (tmp_path / "build" / "signoff" / "bear" / "report.json").unlink()
    with pytest.raises(SystemExit):
        table.main(["--root", str(tmp_path), "signoff/bear.toml"])

# ------------------------------------------------------------------------
# test_plots.py    known-answer tests of the readers in tools/plots.py
# ------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
from plots import PlotError  # noqa: E402


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_loadstep_table():
    data = plots.read_table(CASES / "plots_loadstep.txt", ["time", "v(vout)"])
    assert data.shape == (12, 2)
    assert data[5, 0] == pytest.approx(5e-6, rel=1e-9)
    assert data[5, 1] == pytest.approx(1.805, abs=1e-9)


def test_startup_table():
    data = plots.read_table(CASES / "plots_startup.txt", ["time", "v(vout)", "v(ready)"])
    assert data[3, 1] == pytest.approx(0.6, abs=1e-9)
    assert np.flatnonzero(data[:, 2] > 0.9)[0] == 9
    assert data[-1, 2] == pytest.approx(1.8, abs=1e-9)


def test_supply_rejection():
    data = plots.read_table(CASES / "plots_psrr.txt", ["frequency", "v(vout)", "v(vout)"])
    rejection = dict(zip(np.round(data[:, 0]), plots.rejection_db(data)))
    assert rejection[10] == pytest.approx(60, abs=0.01)
    assert rejection[1e5] == pytest.approx(40, abs=0.01)
    assert rejection[1e7] == pytest.approx(0, abs=0.01)


def test_loop_curves():
    frequency, magnitude, phase, found = plots.loop_curves(CASES / "plots_loop.txt")
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    assert magnitude == pytest.approx(20 * np.log10(np.abs(gain)), abs=0.01)
    assert phase == pytest.approx(np.degrees(np.angle(gain)), abs=0.1)
    assert 45 < found["phase_margin_deg"] < 60


def test_pwl_of_the_load_and_the_enable():
    deck = (CASES / "plots_run.sp").read_text()
    times, load = plots.pwl_wave(deck, "iload")
    assert times == pytest.approx([0, 4e-6, 5e-6, 9e-6, 10e-6], abs=1e-15)
    assert load == pytest.approx([1e-4, 1e-4, 5e-3, 5e-3, 1e-4], rel=1e-12)
    assert plots.pwl_edge(deck, "ven") == pytest.approx(500e-9, rel=1e-12)


def test_corner_and_netlist_labels():
    deck = (CASES / "plots_run.sp").read_text()
    assert plots.corner_label(deck, "typical") == "typical (tt, 3.3 V, 27 C)"
    assert plots.netlist_of("* The cells of bench loop\n* rimreg_core, extracted by Magic\n") == "extracted core"
    assert plots.netlist_of("* The cells of bench loop\n* rimreg_core\n") == "schematic"


def test_places():
    assert plots.split_where("fast_hot iload=0.005") == ("fast_hot", {"iload": 0.005}, None)
    assert plots.split_where("slow_cold sample 12") == ("slow_cold", {}, 12)
    assert plots.folder_name("typical iload=0.0001") == "typical_iload_0.0001"


def test_trim_offsets():
    offsets = plots.trim_offsets(CASES / "plots_values.csv")
    assert sorted(offsets) == sorted(plots.CORNERS)
    assert offsets["typical"] == [(1, 4.5, 0.21), (2, -7.25, -0.35)]
    assert offsets["fast_hot"] == [(1, 5.125, 0.67), (2, -8.0, -0.51)]


# ------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------

def rewrite(tmp_path, name, change):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, reason", [
    (lambda lines: [], "empty"),
    (lambda lines: [" time v(ready) v(vout)"] + lines[1:], "header"),
    (lambda lines: lines[:4] + [lines[4].replace("e-06", "x-06", 1)] + lines[5:], "not all numbers"),
    (lambda lines: lines[:4] + [" ".join(lines[4].split()[:2])] + lines[5:], "columns"),
    (lambda lines: lines[:4] + [lines[3]] + lines[5:], "does not increase"),
    (lambda lines: lines[:6], "rows"),
    (lambda lines: lines[:4] + [lines[4].rsplit(None, 1)[0] + " nan"] + lines[5:], "not finite"),
])
def test_bad_table_fails(tmp_path, change, reason):
    path = rewrite(tmp_path, "plots_startup.txt", change)
    with pytest.raises(PlotError, match=reason):
        plots.read_table(path, ["time", "v(vout)", "v(ready)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.read_table(tmp_path / "loadstep.txt", ["time", "v(vout)"])


def test_missing_or_odd_pwl_fails():
    deck = (CASES / "plots_run.sp").read_text()
    with pytest.raises(PlotError, match="0 PWL sources"):
        plots.pwl_wave(deck, "iset")
    with pytest.raises(PlotError, match="pairs"):
        plots.pwl_wave(deck.replace("10u 100u)", "10u)"), "iload")
    with pytest.raises(PlotError, match="never changes"):
        plots.pwl_edge(deck.replace("{vlogic}", "0.0m"), "ven")


@pytest.mark.parametrize("change, reason", [
    (lambda lines: [line for line in lines if "fast_hot sample 2" not in line or "untrimmed" in line], "same samples"),
    (lambda lines: [line for line in lines if "fast_hot" not in line], "samples per corner"),
    (lambda lines: [line.replace("-8.0", "nothing") for line in lines], "is 'nothing'"),
    (lambda lines: lines[:1], "not given"),
    (lambda lines: lines + [lines[1].replace("0.21", "0.22")], "given twice"),
])
def test_bad_trim_values_fail(tmp_path, change, reason):
    path = rewrite(tmp_path, "plots_values.csv", change)
    with pytest.raises(PlotError, match=reason):
        plots.trim_offsets(path)


# ------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------

def make_runs(out, corners):
    """A loadstep output folder of signoff sim, with runs at the given corners."""
    spec = out / "loadstep" / "spec"
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        folder = spec / "loadstep" / corner
        folder.mkdir(parents=True)
        deck = (CASES / "plots_run.sp").read_text()
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text("* The cells of bench loadstep\n* rimreg_core, extracted by Magic\n")
        shutil.copy(CASES / "plots_loadstep.txt", folder / "loadstep.txt")
        lines.append(f"undershoot,{corner},50,mV,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec


def test_loadstep_runs(tmp_path):
    make_runs(tmp_path, plots.CORNERS)
    runs, curves, (load_time, load) = plots.loadstep_curves(tmp_path)
    assert [run.corner for run in runs] == plots.CORNERS
    assert {run.netlist for run in runs} == {"extracted core"}
    assert load_time[-1] == pytest.approx(11e-6)
    assert load[-1] == pytest.approx(1e-4)


def test_run_without_figures_fails(tmp_path):
    spec = make_runs(tmp_path, plots.CORNERS)
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join(line for line in lines if "slow_cold" not in line) + "\n")
    with pytest.raises(PlotError, match="runs without figures.*slow_cold"):
        plots.loadstep_curves(tmp_path)


def test_missing_corner_fails(tmp_path):
    make_runs(tmp_path, plots.CORNERS[:2])
    with pytest.raises(PlotError, match="not at every corner"):
        plots.loadstep_curves(tmp_path)


def test_missing_waveform_fails(tmp_path):
    spec = make_runs(tmp_path, plots.CORNERS)
    (spec / "loadstep" / "fast_hot" / "loadstep.txt").unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.loadstep_curves(tmp_path)


def test_short_run_fails(tmp_path):
    spec = make_runs(tmp_path, plots.CORNERS)
    path = spec / "loadstep" / "typical" / "loadstep.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:11]) + "\n")
    with pytest.raises(PlotError, match="ends before the load step"):
        plots.loadstep_curves(tmp_path)


def test_failed_bench_writes_no_png(tmp_path):
    make_runs(tmp_path, plots.CORNERS[:2])
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path), str(tmp_path / "plots"), "loadstep"])
    assert not (tmp_path / "plots" / "loadstep.png").exists()


def test_png(tmp_path):
    make_runs(tmp_path, plots.CORNERS)
    plots.main([str(tmp_path), str(tmp_path / "plots"), "loadstep"])
    assert 10_000 < (tmp_path / "plots" / "loadstep.png").stat().st_size < 120_000


def make_model_runs(out, corners):
    """A model output folder of signoff sim, with runs at the given corners."""
    spec = out / "model" / "spec"
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench model\n* rimreg_core, extracted by Magic\n")
        shutil.copy(CASES / "plots_loadstep.txt", folder / "core_loadstep.txt")
        model = (CASES / "plots_loadstep.txt").read_text().replace(" 1.8", " 1.7")
        (folder / "model_loadstep.txt").write_text(model)
        lines.append(f"model_agreement,{corner},5,%,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def test_model_runs_keep_core_and_model_apart(tmp_path):
    make_model_runs(tmp_path, plots.CORNERS)
    found = plots.model_curves(tmp_path)
    netlist, core, model = found["fast_hot"]
    assert netlist == "extracted core"
    assert np.all(core[:, 1] - model[:, 1] > 0)


def test_model_runs_at_a_missing_corner_fail(tmp_path):
    make_model_runs(tmp_path, plots.CORNERS[:2])
    with pytest.raises(PlotError, match="not at every corner"):
        plots.model_curves(tmp_path)

# ============================================================================
# test_plot_datasheet.py  Readers and outputs of the datasheet plots
# ============================================================================
import json
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import plot_datasheet as plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TT = CASES / "model_curves_tt.json"
SS = CASES / "model_curves_ss_cold.json"
STEP = CASES / "integrator_step_vout.txt"


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def changed(tmp_path, **fields):
    data = json.loads(TT.read_text())
    data.update(fields)
    path = tmp_path / "model_curves.json"
    path.write_text(json.dumps(data))
    return path


# ----------------------------------------------------------------------------
# model curves
# ----------------------------------------------------------------------------
def test_curves_known_answer():
    curves = plots.read_curves(TT)
    assert (curves["corner"], curves["source"], curves["run"]) == ("tt", "model", "test case, two corners")
    assert curves["amplitude_mv"].tolist() == [100, 200, 300, 400, 500]
    assert curves["ideal_code"][2] == pytest.approx(307.2)
    assert curves["code"][0] == pytest.approx(102.8096)
    assert curves["error_pct"][0] == pytest.approx(0.4)


def test_curve_set_keeps_the_order():
    assert [item["corner"] for item in plots.read_curve_set([SS, TT])] == ["ss_cold", "tt"]


@pytest.mark.parametrize("fields", [
    dict(corner=""),
    dict(source="measured"),
    dict(run=None),
    dict(code=[102.8096, 205.4144, 307.8144, 410.0096]),
    dict(error_pct=[-0.4, -0.3, -0.2, -0.1, 0.0]),
    dict(error_pct=[0.8, 0.6, 0.4, 0.2, 0.0]),
    dict(amplitude_mv=[500, 400, 300, 200, 100]),
    dict(amplitude_mv=[100, 200, 200, 400, 500]),
    dict(ideal_code=[102.4, 204.8, "307.2", 409.6, 512.0]),
    dict(code=[102.8096, 205.4144, True, 410.0096, 512.0]),
    dict(ideal_code=[0, 0, 0, 0, 0], code=[0, 0, 0, 0, 0], error_pct=[0, 0, 0, 0, 0]),
    dict(amplitude_mv=[100], ideal_code=[102.4], code=[102.4], error_pct=[0.0]),
])
def test_garbled_curves_fail(tmp_path, fields):
    with pytest.raises(plots.DataError):
        plots.read_curves(changed(tmp_path, **fields))


def test_missing_key_fails(tmp_path):
    data = json.loads(TT.read_text())
    del data["error_pct"]
    path = tmp_path / "model_curves.json"
    path.write_text(json.dumps(data))
    with pytest.raises(plots.DataError):
        plots.read_curves(path)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"corner": "tt", "code": [NaN]}',
                                  TT.read_text().replace("0.4", "NaN", 1)])
def test_unreadable_json_fails(tmp_path, text):
    path = tmp_path / "model_curves.json"
    path.write_text(text)
    with pytest.raises(plots.DataError):
        plots.read_curves(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_curves(tmp_path / "absent.json")


def test_mixed_runs_and_repeated_corners_fail(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_curve_set([TT, changed(tmp_path, corner="ss_cold", run="another run")])
    with pytest.raises(plots.DataError):
        plots.read_curve_set([TT, changed(tmp_path, corner="ff", source="schematic")])
    with pytest.raises(plots.DataError):
        plots.read_curve_set([TT, TT])
    with pytest.raises(plots.DataError):
        plots.read_curve_set([])


# ----------------------------------------------------------------------------
# settling waveform
# ----------------------------------------------------------------------------
def test_wrdata_known_answer():
    time, vout = plots.read_wrdata(STEP)
    assert len(time) == 61
    assert time[10] == pytest.approx(10e-9)
    assert vout[0] == 1.0
    assert vout[13] == pytest.approx(0.5 + 0.5 * np.exp(-1.0), rel=1e-7)
    final, band = plots.settling_band(vout)
    assert final == pytest.approx(0.5, abs=1e-6)
    assert band == pytest.approx(0.5e-3, rel=1e-6)


def test_wrdata_with_more_vectors_and_names(tmp_path):
    rows = STEP.read_text().splitlines()
    path = tmp_path / "integrator_step.txt"
    lines = ["time v(vout) time v(phi2)"]
    lines += [f"{row.split()[0]} {row.split()[1]} {row.split()[0]} 1.8" for row in rows]
    path.write_text("\n".join(lines) + "\n")
    time, vout = plots.read_wrdata(path)
    assert len(time) == 61
    assert vout[-1] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n",
    " 0.0 1.0 2.0\n 1e-9 1.0 2.0\n",
    " 0.0 1.0\n 1e-9\n",
    " 0.0 1.0\n 1e-9 nan\n",
    " 0.0 1.0\n 1e-9 x\n",
    " 1e-9 1.0\n 0.0 0.5\n",
    " 0.0 1.0 0.0 1.8\n 1e-9 0.5 2e-9 1.8\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "integrator_step.txt"
    path.write_text(text)
    with pytest.raises(plots.DataError):
        plots.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_wrdata(tmp_path / "absent.txt")


def test_flat_waveform_has_no_band():
    with pytest.raises(plots.DataError):
        plots.settling_band([1.0, 1.0, 1.0])


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def test_plots_are_written(tmp_path):
    code, error, step = tmp_path / "code.png", tmp_path / "error.png", tmp_path / "settling.png"
    assert plots.main(["curves", "--code-plot", str(code), "--error-plot", str(error),
                       str(TT), str(SS)]) == 0
    assert plots.main(["settling", "--corner", "tt", "--source", "extracted layout",
                       "--run", "test case", "--plot", str(step), str(STEP)]) == 0
    for path in (code, error, step):
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000


def test_command_fails_on_bad_input(tmp_path):
    garbled = tmp_path / "model_curves.json"
    garbled.write_text("{")
    out = ["--code-plot", str(tmp_path / "c.png"), "--error-plot", str(tmp_path / "e.png")]
    assert plots.main(["curves", *out, str(TT), str(tmp_path / "absent.json")]) != 0
    assert plots.main(["curves", *out, str(garbled)]) != 0
    assert plots.main(["settling", "--corner", "tt", "--source", "model", "--run", "test case",
                       "--plot", str(tmp_path / "s.png"), str(tmp_path / "absent.txt")]) != 0
    assert not (tmp_path / "c.png").exists()
    with pytest.raises(SystemExit) as stop:
        plots.main(["settling", "--corner", "tt", "--source", "guess", "--run", "test case",
                    "--plot", str(tmp_path / "s.png"), str(STEP)])
    assert stop.value.code != 0

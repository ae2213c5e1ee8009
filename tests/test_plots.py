import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import plots  # noqa: E402


def test_noise_lines_known_answer(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        "term in p1: 105.9 uVrms at the output from its OTA, 117.9 uVrms at y\n"
        "kT/C of term_a_in: 59.1 uVrms at y\n"
        "vn_uvrms = 212.2\n")
    assert plots.noise_shares(str(tmp_path), "tt") == {"OTA term p1": 117.9, "kT/C term_a_in": 59.1}


def test_a_noise_log_without_contributions_fails(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("vn_uvrms = 212.2\n")
    with pytest.raises(plots.PlotError):
        plots.noise_shares(str(tmp_path), "tt")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.spec_values(str(tmp_path))
    with pytest.raises(plots.PlotError):
        plots.model_response(str(tmp_path))


def test_a_garbled_values_file_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npassband_60k,tt,abc,dB,x\n")
    with pytest.raises(plots.PlotError):
        plots.spec_values(str(tmp_path))


def test_a_run_without_passband_rows_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,1.9,mW,x\n")
    (tmp_path / "spec" / "model" / "tt" / "model_response.csv").write_text(
        "frequency_hz,model_db,reference_db\n1000,-60,-60\n2000,-50,-50\n")
    with pytest.raises(plots.PlotError):
        plots.plot_response(str(tmp_path), str(tmp_path / "out.png"))

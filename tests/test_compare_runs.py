import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import compare_runs  # noqa: E402
import measure  # noqa: E402
from test_measure import PASS_STOP_S, REFERENCE, synthetic_run  # noqa: E402


def test_same_run_reads_no_change(tmp_path):
    path = tmp_path / "a.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, PASS_STOP_S)
    assert compare_runs.output_change(str(path), str(path)) == 0.0


@pytest.mark.parametrize("scale", [1.001, 0.998])
def test_scaled_output_reads_its_share(tmp_path, scale):
    reference, trial = tmp_path / "a.txt", tmp_path / "b.txt"
    synthetic_run(reference, measure.PASS_TONES_HZ, PASS_STOP_S)
    synthetic_run(trial, measure.PASS_TONES_HZ, PASS_STOP_S, num=scale * REFERENCE.num_z)
    assert compare_runs.output_change(str(reference), str(trial)) == pytest.approx(abs(scale - 1), rel=0.01)
    assert compare_runs.output_change(str(trial), str(reference)) == pytest.approx(abs(scale - 1), rel=0.01)


def test_main_prints_the_change_of_each_figure(tmp_path, capsys):
    reference, trial = tmp_path / "a.txt", tmp_path / "b.txt"
    synthetic_run(reference, measure.PASS_TONES_HZ, PASS_STOP_S)
    synthetic_run(trial, measure.PASS_TONES_HZ, PASS_STOP_S, num=2 * REFERENCE.num_z)
    assert compare_runs.main(["compare_runs.py", "passband", str(reference), str(trial)]) == 0
    printed = capsys.readouterr().out
    assert "output_change = 1.000e+00" in printed
    assert "dev_120k_db:" in printed and "(+6.02" in printed


def test_missing_run_fails(tmp_path, capsys):
    path = tmp_path / "a.txt"
    synthetic_run(path, measure.PASS_TONES_HZ, PASS_STOP_S)
    assert compare_runs.main(["compare_runs.py", "passband", str(path), str(tmp_path / "none.txt")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_runs_of_other_lengths_fail(tmp_path):
    reference, trial = tmp_path / "a.txt", tmp_path / "b.txt"
    synthetic_run(reference, measure.PASS_TONES_HZ, PASS_STOP_S)
    synthetic_run(trial, measure.PASS_TONES_HZ, 30e-6)
    with pytest.raises(measure.MeasureError, match="sampling edges"):
        compare_runs.output_change(str(reference), str(trial))

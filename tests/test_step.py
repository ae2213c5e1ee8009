import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import environment  # noqa: E402
import step  # noqa: E402
from environment import BenchError  # noqa: E402

CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")
TIME = np.arange(-100e-9, 3e-6, 0.5e-9)


def exponential(tau, change=0.04, before=0.01, residual=1.0, time=TIME):
    """A step of one pole that starts at time 0, its error scaled by residual."""
    after = before + change * (1 - residual * np.exp(-np.clip(time, 0, None) / tau))
    return np.where(time < 0, before, after)


# MEASUREMENT

@pytest.mark.parametrize("tau", [30e-9, 50e-9, 80e-9])
def test_one_pole_reads_its_exponential(tau):
    before, final, unsettled = step.step_figures(TIME, exponential(tau), 0.05)
    assert before == pytest.approx(0.01)
    assert final == pytest.approx(0.05)
    assert unsettled[step.SAMPLE_DELAY_S] == pytest.approx(math.exp(-238e-9 / tau), rel=1e-3, abs=1e-7)
    assert unsettled[step.EARLY_DELAY_S] == pytest.approx(math.exp(-200e-9 / tau), rel=1e-3, abs=1e-7)


def test_twice_the_error_reads_twice():
    _, _, once = step.step_figures(TIME, exponential(40e-9), 0.05)
    _, _, twice = step.step_figures(TIME, exponential(40e-9, residual=2.0), 0.05)
    assert twice[step.SAMPLE_DELAY_S] == pytest.approx(2 * once[step.SAMPLE_DELAY_S], rel=1e-3)
    assert once[step.SAMPLE_DELAY_S] < 0.005 < twice[step.SAMPLE_DELAY_S]


@pytest.mark.parametrize("change", [0.04, -0.04])
def test_sign_follows_the_shortfall_not_the_direction(change):
    short = step.step_figures(TIME, exponential(50e-9, change=change), 0.05)[2][step.SAMPLE_DELAY_S]
    over = step.step_figures(TIME, exponential(50e-9, change=change, residual=-1.0), 0.05)[2][step.SAMPLE_DELAY_S]
    assert short > 0 > over
    assert over == pytest.approx(-short, rel=1e-6)


def test_settling_time_of_one_pole():
    tau = 50e-9
    y = exponential(tau)
    assert step.settling_time(TIME, y, 0.01, 0.05) == pytest.approx(tau * math.log(10), rel=0.01)


def test_unsettled_record_fails_settling_time():
    y = exponential(5e-6)
    with pytest.raises(BenchError):
        step.settling_time(TIME, y, 0.01, 0.05)


@pytest.mark.parametrize("garble", [
    lambda time, y: (time, np.where(np.arange(y.size) == 700, np.nan, y)),
    lambda time, y: (time, y[:-1]),
    lambda time, y: (time[::-1], y[::-1]),
    lambda time, y: (time[time < 1e-6], y[time < 1e-6]),
    lambda time, y: (time[time > 1e-9], y[time > 1e-9]),
    lambda time, y: (time[:2], y[:2]),
])
def test_garbled_record_fails(garble):
    time, y = garble(TIME, exponential(50e-9))
    with pytest.raises(BenchError):
        step.step_figures(time, y, 0.05)


def test_missing_step_fails():
    with pytest.raises(BenchError, match="moved"):
        step.step_figures(TIME, np.full(TIME.size, 0.01), 0.05)


def test_drifting_record_fails():
    y = exponential(50e-9) + 1e-4 * np.clip(TIME, 0, None) / 1e-6
    with pytest.raises(BenchError, match="still moves"):
        step.step_figures(TIME, y, 0.05)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        environment.read_raw(str(tmp_path / "step_50mv.raw"), plot="Transient Analysis")


# DECK

@pytest.fixture
def network(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text("".join(open(os.path.join(CELLS, cell + ".spice")).read() for cell in ("bl_ota", "bl_tg",
                                                                                            "bl_swn")))
    return environment.Filter(environment.Library(str(path)), 1)


def test_source_steps_each_side_by_half(network):
    lines = step.source_lines(network, 1.8, 0.6)
    text = "\n".join(lines)
    assert "vsrc src 0" not in text
    assert "vsrcp srcp 0 pwl(0 0.9 1e-07 0.9 1.001e-07 1.2)" in text
    assert "vsrcn srcn 0 pwl(0 0.9 1e-07 0.9 1.001e-07 0.6)" in text
    assert "rsrcp inp srcp 1000" in text and "rsrcn inn srcn 1000" in text
    assert len(lines) == len(network.lines) + 1


def test_bench_without_its_source_fails(network):
    network.elements = [item for item in network.elements if item.name != "vsrc"]
    with pytest.raises(BenchError, match="vsrc"):
        step.source_lines(network, 1.8, 0.05)


def test_seed_loses_only_the_source_node():
    start = [".nodeset v(a)=1 v(src)=0.9 v(b)=2", ".nodeset v(srcx)=3"]
    assert step.without_source(start) == [".nodeset v(a)=1 v(b)=2 v(srcx)=3"]

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL = (ROOT / "rtl" / "bl_clkdiv.sv").read_text()
OUTPUT = """mismatch at 375000 ps: clk_div 1, model 0
RESULT checks=11304 failures=3 unknown=1
tb/bl_clkdiv_tb.sv:99: $finish called at 1413125000 (1ps)
"""


def run_rtl(tmp_path, name, rtl=RTL):
    design = tmp_path / "bl_clkdiv.sv"
    design.write_text(rtl)
    top, files = logic.TESTBENCHES[name]
    return logic.simulate(name, top, [ROOT / path for path in files] + [design], tmp_path)


# REPORT

def test_report_known_answer():
    assert logic.parse_report(OUTPUT, "bench") == {"checks": 11304, "failures": 3, "unknown": 1}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("RESULT checks=11304 failures=3 unknown=1\n", ""),
    OUTPUT.replace("failures=3", "failures=three"),
    OUTPUT.replace("unknown=1", "unknown=1 extra"),
    OUTPUT.replace("failures=3", "failures=-3"),
    OUTPUT.replace("checks=11304", "checks=0"),
    OUTPUT.replace("failures=3", "failures=20000"),
    OUTPUT + "RESULT checks=11304 failures=0 unknown=0\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_report(text, "bench")


# SIMULATIONS

def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("self-check", "bl_clkdiv_tb", [tmp_path / "missing.sv"], tmp_path)


def test_rtl_passes_both_testbenches(tmp_path):
    check = run_rtl(tmp_path, "self-check")
    reset = run_rtl(tmp_path, "reset test")
    assert check == {"checks": 11304, "failures": 0, "unknown": 0}
    assert reset == {"checks": 5280, "failures": 0, "unknown": 0}


@pytest.mark.parametrize("old, new", [
    ("posedge clk_ref", "negedge clk_ref"),
    ("else if (sync[1])", "else if (sync[0])"),
    ("else if (sync[1])", "else"),
])
def test_self_check_catches_wrong_divider(tmp_path, old, new):
    assert old in RTL
    assert run_rtl(tmp_path, "self-check", RTL.replace(old, new))["failures"] > 0


def test_reset_test_catches_synchronous_reset(tmp_path):
    result = run_rtl(tmp_path, "reset test", RTL.replace("posedge clk_ref or negedge en", "posedge clk_ref"))
    assert result["unknown"] > 0

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REPORT = re.compile(r"RESULT checks=(\d+) failures=(\d+) unknown=(\d+)")

TESTBENCHES = {
    "self-check": ("bl_clkdiv_tb", ["tb/bl_clkdiv_tb.sv", "tb/bl_clkdiv_model.sv"]),
    "reset test": ("bl_clkdiv_reset_tb", ["tb/bl_clkdiv_reset_tb.sv"]),
}


class BenchError(Exception):
    pass


def kit_verilog():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


# REPORT

def parse_report(text, name):
    """checks, failures and unknown from the one RESULT line that a testbench prints at its end."""
    lines = [line.strip() for line in text.splitlines() if "RESULT" in line]
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} RESULT lines, where one is expected")
    match = REPORT.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{name}: cannot read {lines[0]!r}")
    checks, failures, unknown = (int(value) for value in match.groups())
    if checks == 0:
        raise BenchError(f"{name}: nothing was checked")
    if failures > checks or unknown > checks:
        raise BenchError(f"{name}: more failures than checks in {lines[0]!r}")
    return {"checks": checks, "failures": failures, "unknown": unknown}


# TOOLS

def run(command, log, env=None):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True, env=env)
        except OSError as error:
            raise BenchError(f"{command[0]}: {error}") from error
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{text[-2000:]}")
    return text


def synthesize(folder):
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    run(["yosys", "-q", "-p", f"tcl rtl/synth.tcl {folder}"], folder / "yosys.log", env)
    netlist = folder / "bl_clkdiv_synth.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")
    return netlist


def simulate(name, top, sources, folder, defines=()):
    compiled = folder / f"{name.replace(' ', '_')}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", compiled, *sources],
        folder / f"{compiled.stem}.compile.log")
    return parse_report(run(["vvp", "-n", compiled], folder / f"{compiled.stem}.log"), name)


# BENCH

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # The gate netlist is made afresh from rtl/, so that the bench sees what the RTL gives today.
    netlist = synthesize(folder / "synth")
    cells = kit_verilog()
    views = {
        "rtl": ([ROOT / "rtl" / "bl_clkdiv.sv"], ()),
        "gates": ([cells / "primitives.v", cells / "sky130_fd_sc_hd.v", netlist],
                  ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")),
    }

    failures = unknown = 0
    for view, (design, defines) in views.items():
        for bench, (top, files) in TESTBENCHES.items():
            name = f"{view} {bench}"
            sources = [ROOT / path for path in files] + design
            result = simulate(name, top, sources, folder, defines)
            print(f"{name}: {result['checks']} checks, {result['failures']} failed, "
                  f"{result['unknown']} unknown")
            failures += result["failures"]
            if bench == "reset test":
                unknown += result["unknown"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

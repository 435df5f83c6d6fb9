"""Icarus runs of the logic testbenches, on the RTL and on the routed netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "logic"
KIT_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")

FAILURE = re.compile(r"failure( at \d+ ns \(.*\))?: .*")
CHECK_END = re.compile(r"end of dac_logic_tb: checks = (\d+), failures = (\d+)")
SAMPLE = re.compile(r"sample at \d+ ns \([a-z ]+\): t = ([01xz]{7}) b = ([01xz]{5})")
RESET_END = re.compile(
    r"end of dac_logic_reset_tb: samples = (\d+), unknown before reset = (\d+), unknown outputs = (\d+)")


class BenchError(RuntimeError):
    """A testbench that did not compile, run or end as it should."""


def transcript_lines(text):
    """The transcript's lines up to its end line, which must be the last."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    ends = [number for number, line in enumerate(lines) if line.startswith("end of ")]
    if not ends:
        raise BenchError("the transcript has no end line, so the simulation stopped early")
    if ends[0] != len(lines) - 1:
        raise BenchError(f"line after the end line: {lines[ends[0] + 1]}")
    return lines[:-1], lines[-1]


def read_check(text):
    """Return (checks, failures) from the transcript of dac_logic_tb."""
    body, end = transcript_lines(text)
    found = CHECK_END.fullmatch(end)
    if not found:
        raise BenchError(f"unreadable end line: {end}")
    checks, failures = map(int, found.groups())
    for line in body:
        if not FAILURE.fullmatch(line):
            raise BenchError(f"unreadable line: {line}")
    if len(body) != failures:
        raise BenchError(f"{len(body)} failure lines, but the end line counts {failures}")
    if checks == 0:
        raise BenchError("the testbench compared nothing")
    return checks, failures


def read_reset(text):
    """Return the number of unknown output bits over the samples of dac_logic_reset_tb."""
    body, end = transcript_lines(text)
    found = RESET_END.fullmatch(end)
    if not found:
        raise BenchError(f"unreadable end line: {end}")
    samples, unknown_before, unknown = map(int, found.groups())
    counted = 0
    for line in body:
        sample = SAMPLE.fullmatch(line)
        if not sample:
            raise BenchError(f"unreadable line: {line}")
        counted += sum(sample.group(1).count(level) + sample.group(2).count(level) for level in "xz")
    if len(body) != samples or samples == 0:
        raise BenchError(f"{len(body)} sample lines, but the end line counts {samples}")
    if counted != unknown:
        raise BenchError(f"{counted} unknown output bits in the samples, but the end line counts {unknown}")
    if unknown_before == 0:
        raise BenchError("the outputs were known before the reset, so the test did not start from an unknown state")
    return unknown


def simulate(top, sources, folder, name, defines=()):
    """Compile one testbench into folder and return what vvp printed."""
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-s", top, "-o", str(image),
               *map(str, sources)]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} did not compile:\n{compiled.stderr}")

    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=ROOT,
                             stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise BenchError(f"{name} stopped with exit status {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def kit_models():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise BenchError(f"no cell models at {path}")
    return models


def figures(folder, rtl, netlist):
    found = {}

    # rtl
    sources = [BENCHES / "dac_logic_tb.sv", rtl]
    checks, found["failures"] = read_check(simulate("dac_logic_tb", sources, folder, "rtl_check"))
    sources = [BENCHES / "dac_logic_reset_tb.sv", rtl]
    found["unknown_outputs"] = read_reset(simulate("dac_logic_reset_tb", sources, folder, "rtl_reset"))

    # routed netlist, functional models without timing
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}; make logic builds it")
    cells = [BENCHES / "dac_logic_gates.sv", netlist, *kit_models()]
    defines = ["FUNCTIONAL", "UNIT_DELAY=#1", "DUT=dac_logic_gates"]
    sources = [BENCHES / "dac_logic_tb.sv", *cells]
    _, found["netlist_failures"] = read_check(simulate("dac_logic_tb", sources, folder, "netlist_check", defines))
    sources = [BENCHES / "dac_logic_reset_tb.sv", *cells]
    found["netlist_unknown_outputs"] = read_reset(
        simulate("dac_logic_reset_tb", sources, folder, "netlist_reset", defines))

    found["checks"] = checks
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m withstanddac.logic_bench")
    parser.add_argument("--out", help="folder for the compiled benches and their logs (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default="rtl/dac_logic.sv")
    parser.add_argument("--netlist", default="build/logic/dac_logic.v")
    arguments = parser.parse_args(argv)

    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        sys.exit("logic_bench: give --out or set SIGNOFF_DIR")
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        found = figures(folder, Path(arguments.rtl).resolve(), Path(arguments.netlist).resolve())
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

import subprocess
import sys
from pathlib import Path

import pytest

from withstanddac import logic_bench
from withstanddac.logic_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(tmp_path, *arguments):
    return subprocess.run([sys.executable, "-m", "withstanddac.logic_bench", "--out", str(tmp_path), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# transcripts

def test_failures_are_counted():
    assert logic_bench.read_check((CASES / "logic_bench_failures.txt").read_text()) == (586, 3)


@pytest.mark.parametrize("case, message", [
    ("logic_bench_cut.txt", "no end line"),
    ("logic_bench_garbled.txt", "unreadable line: VCD info"),
    ("logic_bench_miscount.txt", "1 failure lines, but the end line counts 0"),
])
def test_bad_transcript_fails(case, message):
    with pytest.raises(BenchError, match=message):
        logic_bench.read_check((CASES / case).read_text())


def test_end_line_must_be_last():
    text = (CASES / "logic_bench_failures.txt").read_text()
    with pytest.raises(BenchError, match="line after the end line"):
        logic_bench.read_check(text + text.splitlines()[0] + "\n")


def test_unknown_and_floating_bits_are_counted():
    assert logic_bench.read_reset((CASES / "logic_reset_unknown.txt").read_text()) == 3


def test_reset_test_must_start_unknown():
    with pytest.raises(BenchError, match="did not start from an unknown state"):
        logic_bench.read_reset((CASES / "logic_reset_known_start.txt").read_text())


def test_reset_transcript_is_not_a_check_transcript():
    with pytest.raises(BenchError, match="unreadable end line"):
        logic_bench.read_check((CASES / "logic_reset_unknown.txt").read_text())


# simulations

def test_rtl_passes(tmp_path):
    rtl = ROOT / "rtl" / "dac_logic.sv"
    transcript = logic_bench.simulate("dac_logic_tb", [logic_bench.BENCHES / "dac_logic_tb.sv", rtl], tmp_path, "check")
    checks, failures = logic_bench.read_check(transcript)
    assert checks > 512
    assert failures == 0
    transcript = logic_bench.simulate("dac_logic_reset_tb", [logic_bench.BENCHES / "dac_logic_reset_tb.sv", rtl],
                                      tmp_path, "reset")
    assert logic_bench.read_reset(transcript) == 0


def test_compile_error_fails(tmp_path):
    ran = run(tmp_path, "--rtl", str(CASES / "logic_broken.sv"))
    assert ran.returncode != 0
    assert "did not compile" in ran.stderr
    assert "=" not in ran.stdout


def test_early_stop_fails(tmp_path):
    ran = run(tmp_path, "--rtl", str(CASES / "logic_stops_early.sv"))
    assert ran.returncode != 0
    assert "stopped early" in ran.stderr


def test_missing_netlist_fails(tmp_path):
    ran = run(tmp_path, "--netlist", str(tmp_path / "dac_logic.v"))
    assert ran.returncode != 0
    assert "no netlist" in ran.stderr
    assert ran.stdout == ""

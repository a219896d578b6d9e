"""Tests of the decoder and model testbench runner"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402


def run_bench(root, bench, folder):
    done = subprocess.run([sys.executable, str(root / "tools" / "logic_bench.py"), bench, str(folder)],
                          capture_output=True, text=True, timeout=300)
    print(done.stderr)
    return done


@pytest.mark.parametrize("bench, line", [("failures", "failures = 0"), ("reset", "unknown_after_reset = 0")])
def test_the_real_sources_pass(tmp_path, bench, line):
    done = run_bench(ROOT, bench, tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [line]


def test_both_benches_run_in_one_call(tmp_path):
    done = run_bench(ROOT, "all", tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["failures = 0", "unknown_after_reset = 0"]


def test_a_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "DESIGN", [ROOT / "logic" / "decoder.sv", tmp_path / "sumskew.sv"])
    with pytest.raises(SystemExit, match="missing .*sumskew.sv"):
        logic_bench.main(["failures", str(tmp_path)])


@pytest.mark.parametrize("case, says", [("logic_garbled_tb", "last line is 'failures = several'"),
                                        ("logic_fatal_tb", "vvp exit 1: FATAL")])
def test_a_bad_testbench_output_fails(tmp_path, monkeypatch, case, says):
    monkeypatch.setitem(logic_bench.BENCHES, "failures", (CASES / f"{case}.sv", case, "failures"))
    with pytest.raises(SystemExit, match=says):
        logic_bench.main(["failures", str(tmp_path)])


def test_a_run_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        logic_bench.main(["reset"])


def test_the_figure_is_the_count_on_the_last_line():
    assert logic_bench.figure("decoder_tb: 368 periods checked\nfailures = 12\n\n", "failures") == 12
    assert logic_bench.figure("unknown_after_reset = 3", "unknown_after_reset") == 3


@pytest.mark.parametrize("text", ["", "decoder_tb: 368 periods checked\n", "failures = x\n", "failures = 1.5\n",
                                  "failures = -1\n", "failures = 2\ndecoder_tb: stopped\n", "unknown_after_reset = 0\n"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(text, "failures")


def test_simulator_errors_are_found():
    text = "decoder_tb: code 3 range 0 at 13.000 ns: out did not rise\nFATAL: sumskew.sv:52: can't open\nERROR: t.sv:4: bad\n"
    assert logic_bench.tripped(text) == ["FATAL: sumskew.sv:52: can't open", "ERROR: t.sv:4: bad"]
    assert logic_bench.tripped("failures = 0\n") == []

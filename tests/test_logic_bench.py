import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """12.500 ns: two taps on outside a change (tap_on 011, cc_on 1, busy 0, code_error 0, pins 01)
failures = 1
changes = 20
refusals = 3
cycles = 900
"""


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog and vvp) is not on PATH, so the bench cannot be tried")


def test_counts_are_read_and_other_lines_pass():
    found = bench.counts(LOG, ("failures", "changes"), "tb.log")
    assert found == {"failures": 1, "changes": 20, "refusals": 3, "cycles": 900}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("changes = 20\n", ""), "has no changes"),
    (LOG.replace("changes = 20", "changes = 2O"), "is not a number"),
    (LOG.replace("changes = 20", "changes = 2.5"), "is not a count"),
    (LOG + "failures = 0\n", "prints failures twice"),
])
def test_missing_or_garbled_count_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        bench.counts(text, ("failures", "changes"), "tb.log")


def test_testbench_that_does_not_compile_fails(tmp_path):
    icarus()
    testbench = tmp_path / "broken_tb.sv"
    testbench.write_text("module broken_tb;\n  initial undeclared = 1;\nendmodule\n")
    with pytest.raises(MeasureError, match="iverilog failed on broken_tb.sv"):
        bench.simulate(tmp_path, testbench, ("failures",))


def short_testbench(folder, body):
    testbench = folder / "short_tb.sv"
    testbench.write_text(f"`timescale 1ns / 1ps\nmodule short_tb;\n  initial begin\n    {body}\n  end\nendmodule\n")
    return testbench


def test_testbench_that_finishes_gives_its_counts(tmp_path):
    icarus()
    testbench = short_testbench(tmp_path, '$display("failures = 0"); $finish;')
    assert bench.simulate(tmp_path, testbench, ("failures",)) == {"failures": 0}


@pytest.mark.parametrize("body", ['$display("failures = 0");', '$display("failures = 0"); $fatal(1, "stop");'])
def test_testbench_that_does_not_finish_fails(tmp_path, body):
    icarus()
    with pytest.raises(MeasureError, match="did not run to its end"):
        bench.simulate(tmp_path, short_testbench(tmp_path, body), ("failures",))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on PATH"):
        bench.simulate(tmp_path, tmp_path / "any_tb.sv", ("failures",))

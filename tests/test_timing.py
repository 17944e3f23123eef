"""timing.py: the RTL timing constants and their ngspice include."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, run_ngspice
from westhermsense.timing import (
    TimingFileError,
    parse_timing,
    read_timing,
    spice_include,
)

CASE = CASES / "wts_timing.svh"
CASE_SOURCE = "tests/cases/wts_timing.svh"
CASE_CONSTANTS = {
    "CLK_PERIOD_PS": 50000,
    "WAKE_CYC": 8,
    "RETRACK_CYC": 4,
    "HOLDOFF_CYC": 20,
    "WINDOW_CYC": 70,
    "STOP_TIMEOUT_CYC": 10,
    "LOAD_CYC": 6,
}


def test_timing_reads_constants_comments_and_blank_lines():
    assert read_timing(CASE) == CASE_CONSTANTS
    assert list(read_timing(CASE)) == list(CASE_CONSTANTS)


@pytest.mark.parametrize("line", [
    "`ifndef WTS_TIMING_SVH",
    "localparam int WINDOW_CYC = HOLDOFF_CYC + 50;",
    "localparam WINDOW_CYC = 70;",
    "parameter int WINDOW_CYC = 70;",
    "localparam int WINDOW_CYC = 70",
    "localparam int WINDOW_CYC = 70; extra",
    "localparam int WINDOW_CYC = 7'd70;",
    "/* block comment */",
])
def test_timing_any_other_line_is_an_error(line):
    text = "// header\n\nlocalparam int WAKE_CYC = 8;  // wake\n" + line + "\n"
    with pytest.raises(TimingFileError, match=r"<text>:4:"):
        parse_timing(text)


def test_timing_constant_defined_twice_is_an_error():
    with pytest.raises(TimingFileError, match="twice"):
        parse_timing("localparam int WAKE_CYC = 8;\nlocalparam int WAKE_CYC = 9;\n")


def test_timing_spice_include_text():
    text = spice_include(CASE_CONSTANTS, CASE_SOURCE)
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "generated from tests/cases/wts_timing.svh" in lines[0]
    assert lines[1] == "*   python3 -m westhermsense.timing --spice tests/cases/wts_timing.svh"
    assert "Do not edit by hand" in lines[2]
    params = [line for line in lines if not line.startswith("*")]
    assert params == [
        ".param clk_period_ps = 50000",
        ".param wake_cyc = 8",
        ".param retrack_cyc = 4",
        ".param holdoff_cyc = 20",
        ".param window_cyc = 70",
        ".param stop_timeout_cyc = 10",
        ".param load_cyc = 6",
        ".param tclk = 5e-8",
    ]


@pytest.mark.parametrize("period_ps, text", [(50000, "5e-8"), (12345, "1.2345e-8"), (1, "1e-12")])
def test_timing_tclk_is_the_exact_period_in_seconds(period_ps, text):
    constants = dict(CASE_CONSTANTS, CLK_PERIOD_PS=period_ps)
    assert f".param tclk = {text}\n" in spice_include(constants, "x.svh")


def test_timing_missing_constant_is_an_error():
    constants = dict(CASE_CONSTANTS)
    del constants["HOLDOFF_CYC"]
    with pytest.raises(TimingFileError, match="HOLDOFF_CYC"):
        spice_include(constants, "x.svh")


def _generate(source: str) -> subprocess.CompletedProcess:
    """Run the generator's command line from the repository root."""
    return subprocess.run(
        [sys.executable, "-m", "westhermsense.timing", "--spice", source],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env={**os.environ, "PYTHONPATH": str(ROOT)},
    )


def test_timing_command_line_writes_the_include():
    done = _generate(CASE_SOURCE)
    assert done.returncode == 0, done.stderr
    assert done.stdout == spice_include(CASE_CONSTANTS, CASE_SOURCE)


def test_timing_command_line_fails_on_a_missing_file(tmp_path):
    done = _generate(str(tmp_path / "absent.svh"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "absent.svh" in done.stderr


def test_timing_command_line_fails_on_a_bad_file(tmp_path):
    bad = tmp_path / "bad.svh"
    bad.write_text("localparam int WAKE_CYC = 8\n")
    done = _generate(str(bad))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "bad.svh:1: not a constant" in done.stderr


def test_timing_ngspice_reads_the_include(tmp_path):
    (tmp_path / "wts_timing.spice").write_text(spice_include(CASE_CONSTANTS, CASE_SOURCE))
    shutil.copy(CASES / "timing_include.cir", tmp_path)
    out = run_ngspice(tmp_path / "timing_include.cir", tmp_path)
    printed = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)$", out, re.MULTILINE))
    expected = {name.lower(): CASE_CONSTANTS[name] for name in CASE_CONSTANTS if name != "LOAD_CYC"}
    expected["tclk_ns"] = 50.0
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-9)


def test_timing_committed_spice_include_matches_the_rtl():
    svh = ROOT / "rtl" / "wts_timing.svh"
    committed = ROOT / "benches" / "wts_timing.spice"
    if not svh.is_file():
        pytest.fail("rtl/wts_timing.svh is missing: the benches' timing cannot be checked")
    if not committed.is_file():
        pytest.fail("benches/wts_timing.spice is missing: run "
                    "python3 -m westhermsense.timing --spice rtl/wts_timing.svh "
                    "> benches/wts_timing.spice")
    expected = spice_include(read_timing(svh), "rtl/wts_timing.svh")
    assert committed.read_text() == expected, (
        "benches/wts_timing.spice is stale: regenerate it from rtl/wts_timing.svh"
    )

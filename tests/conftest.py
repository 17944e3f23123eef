"""Shared fixtures: the square-wave deck run through ngspice once a session."""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_ngspice(deck: Path, cwd: Path) -> str:
    """Run ``ngspice -b deck`` in ``cwd``; a missing ngspice or a failed run fails the test."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH: the waveform tests cannot run")
    done = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=cwd, capture_output=True, text=True, timeout=300,
    )
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}:\n{done.stdout}\n{done.stderr}")
    return done.stdout


@pytest.fixture(scope="session")
def square_wave_files(tmp_path_factory):
    """{"binary": path, "ascii": path} of the square wave ngspice wrote."""
    folder = tmp_path_factory.mktemp("square_wave")
    run_ngspice(CASES / "square_wave.cir", folder)
    files = {"binary": folder / "square_bin.raw", "ascii": folder / "square_asc.raw"}
    for path in files.values():
        if not path.is_file():
            pytest.fail(f"ngspice did not write {path.name}")
    return files

"""Spread testbench: nominal trim shared by samples"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("spread", ROOT / "benches/spread.py")
spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spread)

HEADER = """* tt temp=27 vdd=1.8 sample {sample}
.param MC_MM_SWITCH=1
.include models_{process}.spice
.option seed={sample}
.temp 27
"""


def sample(tmp_path: Path, monkeypatch, number: int, process: str = "tt", netlist: str = "* cells\n") -> Path:
    folder = tmp_path / f"sample_{number}"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(sample=number, process=process))
    (folder / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    return folder


def test_samples_share_one_key(tmp_path, monkeypatch):
    sample(tmp_path, monkeypatch, 1)
    first = spread.nominal_key()
    sample(tmp_path, monkeypatch, 2)
    assert spread.nominal_key() == first


def test_other_circuit_or_corner_gets_another_key(tmp_path, monkeypatch):
    sample(tmp_path, monkeypatch, 1)
    first = spread.nominal_key()
    sample(tmp_path, monkeypatch, 2, netlist="* cells, one size changed\n")
    assert spread.nominal_key() != first
    sample(tmp_path, monkeypatch, 3, process="ss")
    assert spread.nominal_key() != first
    sample(tmp_path, monkeypatch, 4)
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert spread.nominal_key() != first


def test_counts_of_an_earlier_sample_are_read(tmp_path, monkeypatch):
    folder = sample(tmp_path, monkeypatch, 1)
    shared = tmp_path / f"nominal_{spread.nominal_key()}"
    shared.mkdir()
    (shared / "counts.txt").write_text("479 382\n")
    assert spread.nominal_counts(folder) == (479, 382)


def test_garbled_counts_fail(tmp_path, monkeypatch):
    folder = sample(tmp_path, monkeypatch, 1)
    shared = tmp_path / f"nominal_{spread.nominal_key()}"
    shared.mkdir()
    (shared / "counts.txt").write_text("479\n")
    with pytest.raises(ValueError):
        spread.nominal_counts(folder)

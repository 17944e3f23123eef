"""Spread testbench: each sample's own trim points"""

import importlib.util
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("spread", ROOT / "benches/spread.py")
spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spread)

# A stand-in for ngspice: it reads the deck's temperatures and raw names and writes one ASCII raw
# file for each, with th rising at 0.6 us and vco a square wave at ring_hz(T), 1 % faster when
# mismatch is on. The window then opens at 1.6005 us and closes at 5.1005 us.
FAKE_NGSPICE = '''#!{python}
import re, sys
from pathlib import Path
import numpy as np

sys.path.insert(0, {tests!r})
from test_spread import ring_hz, square

deck = Path(sys.argv[-1]).read_text()
if "FAIL" in deck:
    sys.exit(1)
temps = re.search(r"^foreach tc (.*)$", deck, re.M).group(1).split()
name = re.search(r"^  write (\\w+)_\\$tc", deck, re.M).group(1)
nominal = ".param MC_MM_SWITCH = 0" in deck
for temp in temps:
    t, vco = square(ring_hz(float(temp)) * (1.0 if nominal else 1.01))
    th = np.clip((t - 0.6e-6) / 1e-9, 0.0, 1.0) * 1.8
    columns = [t, vco, th, np.full_like(t, 0.5), np.full_like(t, 1.8)]
    names = ["time", "v(vco)", "v(th)", "v(xdut.vs)", "v(vddd)"]
    lines = ["Title: fake", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {{len(names)}}", f"No. Points: {{len(t)}}", "Variables:"]
    lines += [f"\\t{{k}}\\t{{n}}\\tvoltage" for k, n in enumerate(names)]
    lines.append("Values:")
    for i in range(len(t)):
        lines.append(f" {{i}}\\t{{columns[0][i]:.15e}}")
        lines += [f"\\t{{c[i]:.15e}}" for c in columns[1:]]
        lines.append("")
    Path(f"{{name}}_{{temp}}").write_text("\\n".join(lines) + "\\n")
print("fake ngspice: done")
'''

T_OPEN = 0.6005e-6 + 20 * 50e-9
T_CLOSE = T_OPEN + 70 * 50e-9


def ring_hz(temp_c: float) -> float:
    """A ring falling 0.2 %/degC from 40 MHz at 27 degC."""
    return 40e6 * (1.0 - 0.002 * (temp_c - 27.0))


def square(f_hz: float):
    """0-1.8 V square wave with 1 ns ramps, crossing 0.9 V every half period from 3 ns, sampled
    every 0.25 ns to 5.2 us."""
    period = 1.0 / f_hz
    starts = 3e-9 + period * np.arange(int(5.2e-6 * f_hz) + 1)
    corners = np.stack([starts - 0.5e-9, starts + 0.5e-9, starts + period / 2 - 0.5e-9,
                        starts + period / 2 + 0.5e-9], axis=1).ravel()
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(starts))
    t = np.arange(0.0, 5.2e-6, 0.25e-9)
    return t, np.interp(t, np.concatenate(([0.0], corners)), np.concatenate(([0.0], levels)))


def both_edges(f_hz: float) -> int:
    """Edges of both kinds of square(f_hz) in the window: every half period from 3 ns."""
    edges = 3e-9 + np.arange(0, int(6e-6 * f_hz * 2)) * 0.5 / f_hz
    return int(np.count_nonzero((edges > T_OPEN) & (edges <= T_CLOSE)))


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, tests=str(Path(__file__).parent)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    return script


def sample(tmp_path: Path, monkeypatch, number: int) -> Path:
    runs = tmp_path / "runs"
    folder = runs / f"sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt sample {number}\n.param MC_MM_SWITCH=1\n.option seed={number}\n")
    (folder / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setenv("SIGNOFF_SEED", str(number))
    return folder


def test_square_wave_edges_are_where_both_edges_says():
    t, v = square(40e6)
    from westhermsense.measure import count_edges
    assert count_edges(t, v, T_OPEN, T_CLOSE, 0.9) == both_edges(40e6) == 280


def test_each_sample_simulates_its_own_trim_points(tmp_path, monkeypatch, fake_ngspice, capsys):
    for number in (1, 2):
        folder = sample(tmp_path, monkeypatch, number)
        assert spread.main() == 0
        printed = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)

        # both trim points in one deck, mismatch off, in this sample's folder
        nominal = (folder / "nominal.sp").read_text()
        assert "foreach tc 0 100" in nominal and ".param MC_MM_SWITCH = 0" in nominal
        sampled = (folder / "sample.sp").read_text()
        assert "foreach tc 27" in sampled and "MC_MM_SWITCH" not in sampled
        for deck in (nominal, sampled):
            assert "set num_threads=1" in deck and "tran 50p $&tstop 0 50p" in deck
        assert all((folder / name).is_file() for name in ("nominal_0", "nominal_100", "sample_27"))

        # counts of both edges, and the reading through this sample's trim
        c0, c100, count = both_edges(ring_hz(0)), both_edges(ring_hz(100)), both_edges(1.01 * ring_hz(27))
        assert (int(figures["count_nominal_0"]), int(figures["count_nominal_100"]), int(figures["count"])) == \
            (c0, c100, count)
        assert float(figures["reading_c"]) == pytest.approx(100.0 * (count - c0) / (c100 - c0), abs=1e-4)
        # 1 % faster reads about 5 degC cold at 0.2 %/degC
        assert float(figures["reading_c"]) == pytest.approx(27.0 - 5.0, abs=1.5)

    # nothing beside the samples' own folders
    assert sorted(p.name for p in (tmp_path / "runs").iterdir()) == ["sample_1", "sample_2"]


def test_a_failed_simulation_fails_the_bench(tmp_path, monkeypatch, fake_ngspice):
    sample(tmp_path, monkeypatch, 1)
    monkeypatch.setattr(spread, "DECK", spread.DECK.replace("{netlist}", "{netlist}\n* FAIL"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        spread.main()


def test_a_missing_or_truncated_waveform_fails_the_bench(tmp_path, monkeypatch, fake_ngspice):
    sample(tmp_path, monkeypatch, 1)
    fake_ngspice.write_text("#!/bin/sh\necho no waveform\n")
    with pytest.raises(OSError):
        spread.main()

    sample(tmp_path, monkeypatch, 2)
    raw = "Title: cut\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 9\n" \
          "Variables:\n\t0\ttime\ttime\n\t1\tv(vco)\tvoltage\nValues:\n 0\t0.0e+00\n"
    fake_ngspice.write_text(f"#!/bin/sh\nprintf '{raw}' > sample_27\n")
    with pytest.raises(ValueError):
        spread.main()


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        spread.env("SIGNOFF_HEADER")

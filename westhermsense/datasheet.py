"""Datasheet generator."""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .timing import TimingFileError, read_timing
from .transfer import CALIBRATION, READINGS, TEMPERATURES, direction, trim_errors
from .trim import two_point_trim

__all__ = [
    "DatasheetError",
    "Config",
    "Row",
    "Value",
    "TableRow",
    "load_config",
    "read_values",
    "read_statuses",
    "read_cells",
    "describe_netlist",
    "read_figures",
    "read_model",
    "spec_rows",
    "generate",
    "main",
]

COMMAND = "make datasheet"
FINISHED = ("PASS", "OPEN", "FAIL")
MODEL_BENCH = "model"
MODEL_FIGURES = {
    "slope_lsb_per_c": ("slope", "LSB/degC"),
    "offset_lsb": ("offset", "LSB"),
    "curvature_lsb_per_c2": ("curvature", "LSB/degC^2"),
    "supply_shift_c_per_100mv": ("supply shift", "degC/100mV"),
    "mismatch_sigma_c": ("converter mismatch sigma (contributor record, tt, schematic)", "degC"),
    "noise_c_rms_estimate": ("sampled-node noise estimate", "degC rms"),
    "match_max_c": ("largest model - transistor reading", "degC"),
    "trim_err_max_c": ("largest trimmed error", "degC"),
}
MODEL_STEP_C = 5.0
CLK_STEP = 0.01
CLK_STEP_TEMPERATURE = 27.0
SUPPLY_POINTS = (("1v71", 1.71), ("1v80", 1.80), ("1v89", 1.89))
PLOT_SIZE = (6.0, 4.0)
PLOT_DPI = 100


class DatasheetError(RuntimeError):
    """An input that the datasheet needs is missing or garbled."""


# ---------------------------------------------------------------- configuration


@dataclass(frozen=True)
class Row:
    """One [[spec]] row of the configuration."""

    name: str
    figure: str
    unit: str
    about: str
    minimum: float | None = None
    maximum: float | None = None
    corners: tuple[str, ...] | None = None
    at: dict = field(default_factory=dict)
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    locked: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]


@dataclass
class Config:
    """What the datasheet takes from a signoff configuration."""

    path: Path
    corners: list[dict]
    rows: list[Row]
    benches: dict[str, dict]
    cells: list[str]
    drawn: list[str]

    def corner_names(self) -> list[str]:
        return [corner["name"] for corner in self.corners]

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.path}: no [[spec]] row named {name}")

    def row_of(self, figure: str) -> Row:
        for row in self.rows:
            if row.figure == figure:
                return row
        raise DatasheetError(f"{self.path}: no [[spec]] row reads {figure}")


def _read_toml(path: Path) -> dict:
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"missing configuration file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML: {error}") from None


def load_config(path, root=".") -> Config:
    """The corners, rows, benches and cells of ``path`` and the files it includes."""
    path, root = Path(path), Path(root)
    top = _read_toml(path)
    parts = [(path, top, False)]
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = root / name
        parts.append((included, _read_toml(included), True))

    corners, rows, benches, cells, drawn = [], [], {}, [], []
    for source, data, locked in parts:
        corners += data.get("corner", [])
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        cells += data.get("library", {}).get("cells", [])
        drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
        for spec in data.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                    about=spec.get("about", ""), minimum=spec.get("min"),
                    maximum=spec.get("max"),
                    corners=tuple(spec["corners"]) if "corners" in spec else None,
                    at=dict(spec.get("at", {})), samples=int(spec.get("samples", 0)),
                    statistic=spec.get("statistic", ""), stretch=bool(spec.get("stretch")),
                    locked=locked,
                ))
            except KeyError as error:
                raise DatasheetError(f"{source}: a [[spec]] row lacks {error}") from None

    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    if "tt" not in [corner["name"] for corner in corners]:
        raise DatasheetError(f"{path}: no corner tt, so no typical value")
    return Config(path=path, corners=corners, rows=rows, benches=benches, cells=cells,
                  drawn=drawn)


# ---------------------------------------------------------------- the run's tables


@dataclass(frozen=True)
class Value:
    """One line of spec/values.csv."""

    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path, config: Config) -> dict[str, list[Value]]:
    """{row: [Value, ...]} of signoff's values.csv, checked against ``config``."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the datasheet needs a finished signoff run")
    corners = config.corner_names()
    units = {row.name: row.unit for row in config.rows}
    values: dict[str, list[Value]] = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header {header}, expected {VALUES_HEADER}")
        for fields in reader:
            place = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{place}: {len(fields)} fields, expected 5: {fields}")
            name, where, text, unit, netlist = fields
            if name not in units:
                raise DatasheetError(f"{place}: row {name!r} is not in {config.path}")
            if unit != units[name]:
                raise DatasheetError(f"{place}: unit {unit!r}, the row's is {units[name]!r}")
            try:
                number = float(text)
            except ValueError:
                raise DatasheetError(f"{place}: value {text!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{place}: value {text!r} is not finite")
            corner = where.split(" ", 1)[0].rstrip(",")
            if corner not in corners:
                raise DatasheetError(f"{place}: where {where!r} names no corner of the run")
            if not netlist:
                raise DatasheetError(f"{place}: no netlist")
            values.setdefault(name, []).append(
                Value(name, where, corner, number, unit, netlist))
    return values


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
_STATUS = re.compile(r"(met|missed|not measured)( on the [a-z ]+)?( \(stretch\))?")


def _table_cells(line: str) -> list[str]:
    """Cells of a Markdown table line, with \\| kept inside a cell."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise ValueError("not a table line")
    cells = re.split(r"(?<!\\)\|", body[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_statuses(path, config: Config) -> dict[str, str]:
    """{row: "met" | "unmet" | "not measured"} from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the datasheet needs a finished signoff run")
    by_about: dict[str, str] = {}
    for row in config.rows:
        if row.about in by_about:
            raise DatasheetError(f"{config.path}: rows {by_about[row.about]} and {row.name} "
                                 "have the same about text, so table.md cannot tell them apart")
        by_about[row.about] = row.name

    lines = path.read_text(encoding="utf-8").splitlines()
    statuses: dict[str, str] = {}
    for number, line in enumerate(lines, start=1):
        try:
            cells = _table_cells(line)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a table line: {line!r}") from None
        if number == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}:1: header {cells}, expected {TABLE_HEADER}")
            continue
        if number == 2:
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, expected 8")
        about, status = cells[0], cells[-1]
        if about not in by_about:
            raise DatasheetError(f"{path}:{number}: no row of {config.path} has this about "
                                 f"text: {about[:60]!r}")
        match = _STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}:{number}: unknown status {status!r}")
        statuses[by_about[about]] = {"met": "met", "missed": "unmet"}.get(
            match[1], "not measured")

    missing = [row.name for row in config.rows if row.name not in statuses]
    if missing:
        raise DatasheetError(f"{path}: no line for the rows {', '.join(missing)}")
    return statuses


# ---------------------------------------------------------------- run folders


def read_cells(path, config: Config) -> dict[str, bool]:
    """{cell: extracted} of a run folder's cells.spice, in the configuration's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    found: dict[str, bool] = {}
    comment = ""
    for line in path.read_text(encoding="utf-8").splitlines():
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            found[match[1]] = comment.startswith(f"* {match[1]}, extracted")
        if line.startswith("*"):
            comment = line
    for cell, extracted in found.items():
        if cell not in config.cells:
            continue
        if extracted != (cell in config.drawn):
            said = "drawn" if cell in config.drawn else "not drawn"
            took = "its extraction" if extracted else "its schematic"
            raise DatasheetError(f"{path}: {cell} is {said} in {config.path}, but the run "
                                 f"simulated {took}; the run does not match the configuration")
    return {cell: found[cell] for cell in config.cells if cell in found}


def _join(names: list[str]) -> str:
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe_netlist(cells: dict[str, bool]) -> str:
    """Netlist label of a bench from its cells: RTL, schematic, extracted or mixed."""
    if not cells:
        return "RTL"
    schematic = [cell for cell, extracted in cells.items() if not extracted]
    if not schematic:
        return "extracted"
    if len(schematic) == len(cells):
        return "schematic"
    return f"extracted core ({_join(schematic)} schematic)"


def run_folders(spec: Path, bench: str) -> dict[str, Path]:
    """{folder name: path} of a bench's run folders (those that hold cells.spice)."""
    folder = spec / bench
    if not folder.is_dir():
        return {}
    return {path.name: path for path in sorted(folder.iterdir())
            if path.is_dir() and (path / "cells.spice").is_file()}


def run_folder(spec: Path, bench: str, corner: str, at: dict | None = None) -> Path:
    """The run folder of ``bench`` at ``corner`` with the row's ``at`` settings."""
    name = corner + "".join(f"_{key}_{value}" for key, value in (at or {}).items())
    path = spec / bench / name
    if not (path / "cells.spice").is_file():
        there = ", ".join(run_folders(spec, bench)) or "none"
        raise DatasheetError(f"missing run folder {path} (run folders there: {there})")
    return path


def bench_label(spec: Path, bench: str, config: Config) -> str:
    """The netlist label shared by every run folder of ``bench``."""
    folders = run_folders(spec, bench)
    if not folders:
        raise DatasheetError(f"no run folder of bench {bench} in {spec}")
    labels = {describe_netlist(read_cells(path / "cells.spice", config))
              for path in folders.values()}
    if len(labels) != 1:
        raise DatasheetError(f"the run folders of bench {bench} differ in netlist: "
                             f"{sorted(labels)}")
    label = labels.pop()
    return f"model and {label}" if bench == MODEL_BENCH else label


_FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def read_figures(path) -> dict[str, float]:
    """Figures ``name = number`` that a bench printed in ``path``."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    figures: dict[str, float] = {}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        match = _FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match[1]} = {match[2]!r} is not a "
                                 "number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {match[1]} is not finite")
        if match[1] in figures and figures[match[1]] != value:
            raise DatasheetError(f"{path}:{number}: {match[1]} printed twice with two values")
        figures[match[1]] = value
    return figures


def _need(figures: dict[str, float], name: str, path) -> float:
    if name not in figures:
        raise DatasheetError(f"{path}: the bench printed no {name}")
    return figures[name]


def _temperature_tag(temperature: float) -> str:
    whole = int(temperature)
    return f"m{-whole}" if whole < 0 else str(whole)


def transfer_counts(folder: Path) -> list[float]:
    """Counts at the transfer bench's seven temperatures from its post.log."""
    log = folder / "post.log"
    figures = read_figures(log)
    return [_need(figures, f"count_{_temperature_tag(t)}", log) for t in TEMPERATURES]


# ---------------------------------------------------------------- the model's runs


def _numbers(data, key: str, length: int | None, place: str, integers=False) -> list[float]:
    if key not in data:
        raise DatasheetError(f"{place}: no field {key}")
    items = data[key]
    if not isinstance(items, list) or (length is not None and len(items) != length):
        size = f"{length} " if length is not None else ""
        raise DatasheetError(f"{place}: {key} must be a list of {size}numbers")
    for item in items:
        ok = isinstance(item, int) if integers else isinstance(item, (int, float))
        if isinstance(item, bool) or not ok or not math.isfinite(item):
            kind = "integers" if integers else "finite numbers"
            raise DatasheetError(f"{place}: {key} must hold {kind}, not {item!r}")
    return [float(item) for item in items]


def _section(data, key: str, place: str) -> dict:
    if not isinstance(data.get(key), dict):
        raise DatasheetError(f"{place}: no object {key}")
    return data[key]


def _same_temperatures(found: list[float], expected, key: str, place: str) -> None:
    if [float(t) for t in expected] != found:
        raise DatasheetError(f"{place}: {key} is {found}, expected {list(expected)}")


def read_model(path, corner: str) -> dict:
    """A model bench's model.json, with every field the datasheet uses checked."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}: the model bench wrote no model.json")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON: {error}") from None
    place = str(path)
    if not isinstance(data, dict):
        raise DatasheetError(f"{place}: not a JSON object")
    if data.get("corner") != corner:
        raise DatasheetError(f"{place}: corner is {data.get('corner')!r}, the folder's {corner}")

    labels = _section(data, "labels", place)
    for key in ("model", "transistor"):
        if not isinstance(labels.get(key), str) or not labels[key]:
            raise DatasheetError(f"{place}: labels.{key} must be a name")

    transistor = _section(data, "transistor", place)
    _same_temperatures(_numbers(transistor, "temps_c", 7, place), TEMPERATURES,
                       "transistor.temps_c", place)
    _numbers(transistor, "counts", 7, place, integers=True)
    _numbers(transistor, "readings_c", len(READINGS), place)

    model = _section(data, "model", place)
    steps = np.arange(TEMPERATURES[0], TEMPERATURES[-1] + MODEL_STEP_C / 2, MODEL_STEP_C)
    _same_temperatures(_numbers(model, "temps_c", len(steps), place), steps.tolist(),
                       "model.temps_c", place)
    _numbers(model, "counts", len(steps), place)
    _numbers(model, "trim_error_c", len(steps), place)
    readings = _section(model, "readings_c_at", place)
    _same_temperatures(_numbers(readings, "temps_c", len(READINGS), place), READINGS,
                       "model.readings_c_at.temps_c", place)
    _numbers(readings, "readings_c", len(READINGS), place)

    if "supply" in data:
        supply = _section(data, "supply", place)
        # the model's own supplies: the corner's and 90 mV either side
        supplies = _numbers(supply, "vdda_v", len(SUPPLY_POINTS), place)
        if any(b <= a for a, b in zip(supplies, supplies[1:])):
            raise DatasheetError(f"{place}: supply.vdda_v must rise, not {supplies}")
        _numbers(supply, "readings_c", len(SUPPLY_POINTS), place)

    figures = _section(data, "figures", place)
    for key in MODEL_FIGURES:
        value = figures.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise DatasheetError(f"{place}: figures.{key} must be a finite number")
    return data


# ---------------------------------------------------------------- specification table


@dataclass(frozen=True)
class TableRow:
    """One line of the datasheet's specification table, as text."""

    parameter: str
    minimum: str
    typical: str
    maximum: str
    unit: str
    limit: str
    conditions: str
    netlist: str
    status: str


def number(value: float) -> str:
    """Four significant digits, without a trailing exponent for ordinary values."""
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def _limit(row: Row) -> str:
    parts = []
    if row.minimum is not None:
        parts.append(f"≥ {number(row.minimum)}")
    if row.maximum is not None:
        parts.append(f"≤ {number(row.maximum)}")
    return ", ".join(parts)


def _setting(key: str, value: str) -> str:
    if key == "vdd":
        return f"VDDA {value} V"
    if key == "temp":
        return f"{value} degC"
    return f"{key} {value}"


def _conditions(values: list[Value], corners: list[str]) -> str:
    used = sorted({value.corner for value in values}, key=corners.index)
    if used == corners:
        parts = ["all corners"]
    else:
        parts = [f"{_join(used)} only"]
    settings: list[str] | None = None
    notes: list[str] = []
    for value in values:
        head, _, note = value.where.partition(", ")
        found = [_setting(*item.split("=", 1)) for item in head.split()[1:] if "=" in item]
        settings = found if settings is None or settings == found else []
        if note and note not in notes:
            notes.append(note)
    return ", ".join(parts + (settings or []) + notes)


ACRONYMS = {"vco": "VCO", "drc": "DRC"}


def _parameter(row: Row) -> str:
    words = [ACRONYMS.get(word, word) for word in row.name.split("_")]
    text = " ".join(words)
    return text[0].upper() + text[1:]


def spec_rows(config: Config, values: dict[str, list[Value]], statuses: dict[str, str],
              labels: dict[str, str], locked: bool) -> list[TableRow]:
    """The table lines of the locked rows (or the project's own), in the file's order."""
    corners = config.corner_names()
    table = []
    for row in config.rows:
        if row.locked != locked:
            continue
        status = statuses[row.name]
        found = values.get(row.name, [])
        if bool(found) != (status != "not measured"):
            raise DatasheetError(f"row {row.name}: table.md says {status}, but values.csv "
                                 f"holds {len(found)} values")
        minimum = typical = maximum = conditions = netlist = ""
        if found:
            numbers = [value.value for value in found]
            typical_values = [value.value for value in found if value.corner == "tt"]
            if len(typical_values) > 1:
                raise DatasheetError(f"row {row.name}: {len(typical_values)} values at tt, "
                                     "so no single typical")
            if typical_values:
                typical = number(typical_values[0])
            if len(numbers) > 1 or not typical_values:
                minimum, maximum = number(min(numbers)), number(max(numbers))
            conditions = _conditions(found, corners)
            if row.bench not in labels:
                raise DatasheetError(f"row {row.name}: no run folder of bench {row.bench}")
            netlist = labels[row.bench]
        shown = "**unmet**" if status == "unmet" else status
        if row.stretch:
            shown += " (stretch)"
        table.append(TableRow(_parameter(row), minimum, typical, maximum, row.unit,
                              _limit(row), conditions, netlist, shown))
    return table


def markdown_table(header: list[str], lines: list[list[str]]) -> str:
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |"
             for line in lines]
    return "\n".join(text)


# ---------------------------------------------------------------- the run itself


def check_run(run: Path, root: Path, commit: str | None) -> dict:
    """report.json of a finished run, its tracked inputs equal to ``commit``'s files."""
    report_path = run / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"missing {report_path}: {run} holds no finished signoff run")
    try:
        report = json.loads(report_path.read_text(encoding="utf-8"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: not valid JSON: {error}") from None
    if report.get("verdict") not in FINISHED:
        raise DatasheetError(f"{report_path}: verdict {report.get('verdict')!r}; the "
                             "datasheet needs a whole run (PASS, OPEN or FAIL)")
    if commit is None:
        return report
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report_path}: no inputs, so the run's commit cannot be checked")
    for name, digest in inputs.items():
        relative = os.path.normpath(name)
        if relative.startswith("build" + os.sep):
            continue
        shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{relative}"],
                               capture_output=True)
        if shown.returncode != 0:
            raise DatasheetError(f"the run read {relative}, which commit {commit} lacks: "
                                 f"{shown.stderr.decode(errors='replace').strip()}")
        if hashlib.sha256(shown.stdout).hexdigest() != digest:
            raise DatasheetError(f"the run read another {relative} than commit {commit} "
                                 "holds; it was not made from that commit")
    return report


# ---------------------------------------------------------------- pins


PINS = {
    "VDDA": ("supply", "analog supply of the sensing core and the converter"),
    "VSSA": ("supply", "analog ground"),
    "VDDD": ("supply", "logic supply of wts_ctrl, the level shifters and the ring's output stage"),
    "VSSD": ("supply", "logic ground"),
    "clk": ("in", "chip clock, 20 MHz; times the wake-up, the hold-off and the window. The "
                  "count scales with its period, so trim and read with the same clk frequency"),
    "rst_n": ("in", "asynchronous reset, active low; leaves the core powered down"),
    "en": ("in", "host request: rising wakes the core and converts, held repeats, low powers "
                 "down after the running conversion"),
    "valid": ("out", "high from the first result after a power-down release until the next "
                     "release; low at once when en rises in power-down"),
    "ovf": ("out", "the count of the last conversion saturated at 4095"),
    "err": ("out", "the last conversion had no stop acknowledge from the ring (stalled)"),
    "result[11:0]": ("out", "count of the last conversion"),
    "pd": ("out", "observation of the logic's power-down to the core (1 cuts every branch)"),
    "th": ("out", "observation of the track (0) and hold (1) control to the core"),
    "vco_en": ("out", "observation of the ring's run control"),
    "vco": ("out", "observation of the ring's output at VDDD swing"),
}


def read_ports(path) -> list[str]:
    """Ports of the westhermsense subcircuit, with r11..r0 grouped as result[11:0]."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    ports: list[str] | None = None
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if ports is None and len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1] == "westhermsense":
            ports = words[2:]
        elif ports is not None and words and words[0] == "+":
            ports += words[1:]
        elif ports is not None:
            break
    if not ports:
        raise DatasheetError(f"{path}: no .subckt westhermsense")
    bits = [f"r{bit}" for bit in range(11, -1, -1)]
    if not all(bit in ports for bit in bits):
        raise DatasheetError(f"{path}: the result bits r11 to r0 are not all ports")
    grouped = [port for port in ports if port not in bits]
    grouped.insert(ports.index("r11"), "result[11:0]")
    unknown = [port for port in grouped if port not in PINS]
    if unknown:
        raise DatasheetError(f"{path}: ports {', '.join(unknown)} have no description in the "
                             "datasheet generator")
    lost = [pin for pin in PINS if pin not in grouped]
    if lost:
        raise DatasheetError(f"{path}: the datasheet describes pins that are no ports: "
                             f"{', '.join(lost)}")
    return grouped


# ---------------------------------------------------------------- plots


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, path: Path, source: str) -> None:
    figure.text(0.01, 0.01, source, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)


def plot_transfer(path: Path, curves: dict, source: str) -> None:
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, curve in curves.items():
        line = axes.plot(TEMPERATURES, curve["counts"], "o", label=f"{corner}, transistor")[0]
        if curve.get("model"):
            temps, counts = curve["model"]
            axes.plot(temps, counts, "-", color=line.get_color(), label=f"{corner}, model")
    axes.set_xlabel("temperature (degC)")
    axes.set_ylabel("count (LSB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, path, source)


def plot_trim_error(path: Path, curves: dict, limit: float | None, source: str) -> None:
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, curve in curves.items():
        line = axes.plot(READINGS, curve["errors"], "o", label=f"{corner}, transistor")[0]
        if curve.get("model"):
            temps, errors = curve["model"]
            axes.plot(temps, errors, "-", color=line.get_color(), label=f"{corner}, model")
    if limit is not None:
        for sign in (1, -1):
            axes.axhline(sign * limit, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.7", linewidth=0.6)
    axes.set_xlabel("temperature (degC)")
    axes.set_ylabel("reading - temperature (degC)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, path, source)


def plot_spread(path: Path, readings: list[float], temperature: float, source: str) -> None:
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.hist(readings, bins=10, color="0.55", edgecolor="0.2")
    axes.axvline(temperature, color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("untrimmed reading (degC)")
    axes.set_ylabel("samples")
    _save(plt, figure, path, source)


def plot_supply(path: Path, curves: dict, source: str) -> None:
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    supplies = [v for _, v in SUPPLY_POINTS]
    for corner, curve in curves.items():
        line = axes.plot(supplies, curve["readings"], "o-", label=f"{corner}, transistor")[0]
        if curve.get("model"):
            axes.plot(curve["model_vdda"], curve["model"], "s--", color=line.get_color(),
                      label=f"{corner}, model")
    axes.set_xlabel("VDDA (V)")
    axes.set_ylabel("reading at 27 degC (degC)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, path, source)


# ---------------------------------------------------------------- the datasheet


@dataclass
class Inputs:
    """Paths the generator reads and writes."""

    root: Path
    config: Path
    run: Path
    name: str
    out: Path
    plots: Path
    commit: str | None = None
    timing: Path | None = None
    top: Path | None = None


def _relative(path: Path, start: Path) -> str:
    return Path(os.path.relpath(path, start)).as_posix()


def _spread_readings(spec: Path, row: Row) -> list[float]:
    corner = row.corners[0] if row.corners else "tt"
    readings = []
    for sample in range(1, row.samples + 1):
        folder = run_folder(spec, row.bench, corner, {**row.at, "sample": sample})
        log = folder / "command.log"
        readings.append(_need(read_figures(log), row.figure.split(".", 1)[1], log))
    return readings


def generate(inputs: Inputs) -> Path:
    """Write the datasheet and its plots; returns the Markdown file's path."""
    root = inputs.root
    config = load_config(inputs.config, root)
    report = check_run(inputs.run, root, inputs.commit)
    spec = inputs.run / "spec"
    values = read_values(spec / "values.csv", config)
    statuses = read_statuses(spec / "table.md", config)
    corners = config.corner_names()
    run = inputs.name
    out_dir = inputs.out.parent

    labels = {}
    for bench in config.benches:
        if run_folders(spec, bench):
            labels[bench] = bench_label(spec, bench, config)

    # Model runs, where the configuration has the model bench
    models: dict[str, dict] = {}
    if MODEL_BENCH in config.benches:
        for corner in corners:
            models[corner] = read_model(spec / MODEL_BENCH / corner / "model.json", corner)

    # Transfer at each corner's supply, trimmed error at the row's supply
    resolution = config.row_of("transfer.lsb_per_c_min")
    trimmed = config.row_of("transfer.trim_err_max_c")
    transfer_label = labels.get("transfer")
    if transfer_label is None:
        raise DatasheetError(f"no run folder of bench transfer in {spec}")
    transfer_curves, error_curves, trims, counts_27 = {}, {}, {}, {}
    for corner in corners:
        counts = transfer_counts(run_folder(spec, "transfer", corner, resolution.at))
        transfer_curves[corner] = {"counts": counts}
        folder = run_folder(spec, "transfer", corner, trimmed.at)
        trim_counts = transfer_counts(folder)
        errors = trim_errors(TEMPERATURES, trim_counts)
        printed = _need(read_figures(folder / "post.log"), "trim_err_max_c", folder / "post.log")
        if abs(max(abs(e) for e in errors.values()) - printed) > 1e-3:
            raise DatasheetError(f"{folder}: the counts give a largest trimmed error of "
                                 f"{max(abs(e) for e in errors.values()):.4f} degC, the bench "
                                 f"printed {printed}")
        error_curves[corner] = {"errors": [errors[t] for t in READINGS]}
        count_at = dict(zip(TEMPERATURES, trim_counts))
        if CLK_STEP_TEMPERATURE not in count_at:
            raise DatasheetError(f"{folder}: no count at {number(CLK_STEP_TEMPERATURE)} degC, "
                                 "so no clk frequency figure")
        counts_27[corner] = count_at[CLK_STEP_TEMPERATURE]
        trims[corner] = two_point_trim((CALIBRATION[0], count_at[CALIBRATION[0]]),
                                       (CALIBRATION[1], count_at[CALIBRATION[1]]),
                                       direction(TEMPERATURES, trim_counts))
        if corner in models:
            model = models[corner]["model"]
            transfer_curves[corner]["model"] = (model["temps_c"], model["counts"])
            error_curves[corner]["model"] = (model["temps_c"], model["trim_error_c"])

    # Reading moved by a CLK_STEP change of clk frequency at tt: the count goes with the period
    if "tt" not in trims:
        raise DatasheetError(f"{config.path}: no tt corner, so no clk frequency figure")
    clk_shift = CLK_STEP * counts_27["tt"] / abs(trims["tt"].m)

    # Spread and supply
    sigma_row = config.row_of("spread.reading_c")
    spread = _spread_readings(spec, sigma_row)
    sigma = float(np.std(spread, ddof=1))
    sigma_values = values.get(sigma_row.name, [])
    if len(sigma_values) != 1 or abs(sigma_values[0].value - sigma) > 1e-6 * max(1, sigma):
        raise DatasheetError(f"the {len(spread)} readings of bench spread give a sigma of "
                             f"{sigma:.6g} degC, which values.csv does not hold for row "
                             f"{sigma_row.name}")
    supply_row = config.row_of("supply.c_per_100mv")
    supply_curves = {}
    for corner in corners:
        log = run_folder(spec, "supply", corner, supply_row.at) / "post.log"
        figures = read_figures(log)
        supply_curves[corner] = {
            "readings": [_need(figures, f"reading_{tag}_c", log) for tag, _ in SUPPLY_POINTS]}
        if corner in models and "supply" in models[corner]:
            supply_curves[corner]["model"] = models[corner]["supply"]["readings_c"]
            supply_curves[corner]["model_vdda"] = models[corner]["supply"]["vdda_v"]

    # Timing constants and pins
    timing_path = inputs.timing or root / "rtl" / "wts_timing.svh"
    try:
        timing = read_timing(timing_path)
    except FileNotFoundError:
        raise DatasheetError(f"missing {timing_path}") from None
    except TimingFileError as error:
        raise DatasheetError(str(error)) from None
    for key in ("CLK_PERIOD_PS", "WAKE_CYC", "RETRACK_CYC", "HOLDOFF_CYC", "WINDOW_CYC",
                "STOP_TIMEOUT_CYC", "LOAD_HOLD_CYC"):
        if key not in timing:
            raise DatasheetError(f"{timing_path}: no {key}")
    pins = read_ports(inputs.top or root / "spice" / "westhermsense.spice")

    # Layout pictures of the drawn leaves
    pictures = {}
    for cell in config.drawn:
        picture = root / "doc" / f"{cell}_layout.png"
        if not picture.is_file():
            raise DatasheetError(f"missing {picture}: run make layout-png")
        pictures[cell] = _relative(picture, out_dir)

    # Tables, checked before anything is written
    locked_rows = spec_rows(config, values, statuses, labels, locked=True)
    own_rows = spec_rows(config, values, statuses, labels, locked=False)

    # Plots
    model_note = ", model bench" if models else ""
    plot_files = {
        "transfer": inputs.plots / "transfer.png",
        "trim_error": inputs.plots / "trim_error.png",
        "spread": inputs.plots / "spread.png",
        "supply": inputs.plots / "supply.png",
    }
    plot_transfer(plot_files["transfer"], transfer_curves,
                  f"{run}: transfer bench, {transfer_label}{model_note}")
    plot_trim_error(plot_files["trim_error"], error_curves, trimmed.maximum,
                    f"{run}: transfer bench, {transfer_label}{model_note}")
    plot_spread(plot_files["spread"], spread, float(sigma_row.at.get("temp", 27)),
                f"{run}: spread bench, {labels['spread']}, {len(spread)} samples")
    plot_supply(plot_files["supply"], supply_curves,
                f"{run}: supply bench, {labels['supply']}{model_note}")
    image = {key: _relative(path, out_dir) for key, path in plot_files.items()}

    text = _document(
        run=run, report=report, config=config,
        labels=labels, models=models, trims=trims, clk_shift=clk_shift,
        error_curves=error_curves, spread=spread,
        sigma=sigma, sigma_row=sigma_row, supply_curves=supply_curves, timing=timing,
        pins=pins, pictures=pictures, image=image, trimmed=trimmed, locked_rows=locked_rows,
        own_rows=own_rows,
    )
    inputs.out.parent.mkdir(parents=True, exist_ok=True)
    inputs.out.write_text(text, encoding="utf-8")
    return inputs.out


def _corner_table(config: Config) -> str:
    lines = []
    for corner in config.corners:
        params = corner.get("params", {})
        passives = corner.get("res", "")
        lines.append([corner["name"], corner.get("process", ""), number(corner["vdd"]),
                      number(params["vddd"]) if "vddd" in params else "",
                      number(corner["temp"]), passives])
    return markdown_table(["corner", "process", "VDDA (V)", "VDDD (V)", "temperature (degC)",
                           "resistors and capacitors"], lines)


def _spec_table(rows: list[TableRow]) -> str:
    return markdown_table(
        ["parameter", "min", "typ", "max", "unit", "limit", "conditions", "netlist", "status"],
        [[row.parameter, row.minimum, row.typical, row.maximum, row.unit, row.limit,
          row.conditions, row.netlist, row.status] for row in rows])


def _us(cycles: int, period_ps: int) -> str:
    return number(cycles * period_ps * 1e-6)


def _document(**data) -> str:
    run = data["run"]
    config: Config = data["config"]
    timing = data["timing"]
    period = timing["CLK_PERIOD_PS"]
    labels = data["labels"]
    models = data["models"]
    trimmed: Row = data["trimmed"]
    lines: list[str] = []
    add = lines.append

    add(f"<!-- Generated by `{COMMAND}` from the {run} ({config.path.as_posix()}). "
        "Do not edit by hand: run it again. -->")
    add("")
    add("# westhermsense temperature sensor")
    add("")
    add("westhermsense is a duty-cycled on-die temperature sensor, a hard macro for SKY130. A "
        "sub-threshold NMOS stack discharges a sampled node, whose voltage biases a "
        "current-starved ring oscillator. The control logic counts the ring's rising and falling "
        "edges in a window timed by the 20 MHz chip clock and returns a 12-bit count. The host "
        "converts the count to degC with a two-point trim.")
    add("")
    add(f"Every measured figure in this datasheet comes from the {run}, whose signoff verdict was "
        f"{data['report']['verdict']}. The netlist column says what was simulated: the drawn "
        f"leaves ({_join(config.drawn)}) are extracted, the others are schematics, and the "
        "logic is its RTL.")
    add("")

    # Specification
    add("## Specification")
    add("")
    add("Typical values are at tt. Min and max are taken over the corners below. A row that is "
        "not met is marked unmet and keeps its figure.")
    add("")
    add(_corner_table(config))
    add("")
    add(_spec_table(data["locked_rows"]))
    add("")
    add("The parameters are defined as follows.")
    add("")
    for row in config.rows:
        if row.locked:
            add(f"- {_parameter(row)}: {row.about}.")
    add("")
    add("### Design checks")
    add("")
    add("These rows hold the design to its own budgets. They are judged in the same run.")
    add("")
    add(_spec_table(data["own_rows"]))
    add("")

    # Pins
    add("## Pins")
    add("")
    add(markdown_table(["pin", "direction", "function"],
                       [[pin, PINS[pin][0], PINS[pin][1]] for pin in data["pins"]]))
    add("")
    add("The logic's outputs are at VDDD levels. The observation pins are driven inside the "
        "macro and are not needed in normal use.")
    add("")

    # Operation
    add("## Operation")
    add("")
    add("Hold rst_n low while the supplies come up. The reset is asynchronous and leaves the "
        "core powered down with every output defined (pd high, result, valid, ovf and err low). "
        "Release it with en low and clk running.")
    add("")
    add("To take a reading, raise en. The logic wakes the core, lets the sampled node track, "
        "holds it, and counts the ring's rising and falling edges for one window. When the "
        "conversion ends, "
        "result, ovf and err are loaded and valid rises. While en stays high, the conversions "
        "repeat back to back and each one loads a new result. Drop en after reading the result, "
        "and the core is powered down after the running conversion, so it draws its power-down "
        "current between polls.")
    add("")
    add("result, valid, ovf and err change only at a rising edge of clk, except that valid "
        "falls at once when en rises while the core is powered down. A result from before a "
        "power-down can therefore never be taken as new. Discard a result with ovf or err set: "
        "ovf means the count saturated at 4095, and err means the ring did not acknowledge the "
        "window's close.")
    add("")

    # Timing
    add("## Timing")
    add("")
    add(f"Every interval is a whole number of clk cycles (clk period {number(period / 1000)} "
        "ns). The logic's sequence is:")
    add("")
    first = timing["WAKE_CYC"] + timing["HOLDOFF_CYC"] + timing["WINDOW_CYC"] + \
        timing["STOP_TIMEOUT_CYC"]
    repeat = timing["LOAD_HOLD_CYC"] + timing["RETRACK_CYC"] + timing["HOLDOFF_CYC"] + \
        timing["WINDOW_CYC"] + timing["STOP_TIMEOUT_CYC"]
    steps = [
        ["wake", "pd low, th low: the bias starts and the sampled node tracks", "WAKE_CYC"],
        ["re-track", "between back-to-back conversions, th low", "RETRACK_CYC"],
        ["hold-off", "th and vco_en high: the node is held and the ring settles", "HOLDOFF_CYC"],
        ["window", "the ring's rising and falling edges are counted", "WINDOW_CYC"],
        ["stop", "wait for the ring's stop acknowledge, at most", "STOP_TIMEOUT_CYC"],
        ["load hold", "from the load to the fall of th and vco_en", "LOAD_HOLD_CYC"],
    ]
    add(markdown_table(["interval", "what happens", "cycles", "time (us)"],
                       [[name, what, str(timing[key]), _us(timing[key], period)]
                        for name, what, key in steps]))
    add("")
    add(f"The first result is loaded at most {first} cycles ({_us(first, period)} us) after the "
        f"clk edge at which pd falls, and back-to-back results follow at most every {repeat} "
        f"cycles ({_us(repeat, period)} us). These bounds take the stop acknowledge at its "
        "timeout. The measured times are in the specification table (first result time, wake "
        f"time, from the {run}).")
    add("")

    # Trim procedure
    add("## Trim procedure")
    add("")
    t1, t2 = CALIBRATION
    add(f"Each part is trimmed once, at {number(t1)} and {number(t2)} degC, and the host stores "
        "two numbers. The count follows F = m T + b, with F the count, T the temperature in "
        "degC, m in counts per degC and b in counts.")
    add("")
    clk_shift = number(float(f"{data['clk_shift']:.2g}"))
    add(f"The count is proportional to the clk period, because the window is "
        f"{timing['WINDOW_CYC']} clk cycles, so take the trim readings and every later reading "
        f"with the same clk frequency. At tt, a {number(100 * CLK_STEP)} % change of clk "
        f"frequency moves the reading by about {clk_shift} degC.")
    add("")
    add(f"1. Hold the part at {number(t1)} degC and take a reading as described under Operation. "
        f"Keep its result as F1. If the result toggles between neighbouring counts, take the "
        "mean of a few results.")
    add(f"2. Hold the part at {number(t2)} degC and keep the result as F2.")
    if t1 == 0:
        add(f"3. Compute m = (F2 - F1) / {number(t2)} and b = F1, and store m and b with the "
            "part. Reject the part if F1 equals F2.")
    else:
        add(f"3. Compute m = (F2 - F1) / ({number(t2)} - {number(t1)}) and b = F1 - m * "
            f"{number(t1)}, and store m and b with the part. Reject the part if F1 equals F2.")
    add("4. Convert every later result F to a temperature as T = (F - b) / m.")
    add("")
    add("In C, with floating point:")
    add("")
    add("```c")
    add(f"/* Trim once, from the results f1 at {number(t1)} degC and f2 at {number(t2)} degC */")
    add(f"float trim_m = (f2 - f1) / ({t2:.1f}f - {t1:.1f}f);")
    add(f"float trim_b = f1 - trim_m * {t1:.1f}f;")
    add("")
    add("/* Convert a result */")
    add("float temperature_c = ((float)result - trim_b) / trim_m;")
    add("```")
    add("")
    falling = all(trim.m < 0 for trim in data["trims"].values())
    rising = all(trim.m > 0 for trim in data["trims"].values())
    sense = "falls" if falling else "rises" if rising else "changes"
    add(f"In the {run} the count {sense} as the temperature rises, so m is "
        f"{'negative' if falling else 'positive' if rising else 'of either sign'}. The trim "
        f"that each corner gave at VDDA {number(float(trimmed.at.get('vdd', 0)))} V, and the "
        "error left at the five readings, were:")
    add("")
    error_lines = []
    for corner, trim in data["trims"].items():
        errors = data["error_curves"][corner]["errors"]
        error_lines.append([corner, number(trim.m), number(trim.b)] + [number(e) for e in errors])
    add(markdown_table(["corner", "m (LSB/degC)", "b (LSB)"] +
                       [f"error at {number(t)} degC" for t in READINGS], error_lines))
    add("")
    add("One count is 1/|m| degC, so the reading moves in steps of that size.")
    add("")

    # Characteristics
    add("## Characteristics")
    add("")
    add("### Transfer")
    add("")
    add(f"![Count against temperature at every corner]({data['image']['transfer']})")
    add("")
    model_words = ("The lines are the model's curve from the model bench."
                   if models else "The model's curve is not shown, because the configuration "
                   "has no model bench yet.")
    add(f"Count against temperature at each corner's supply, {labels['transfer']}, from the "
        f"transfer bench of the {run}. {model_words}")
    add("")
    add("### Trimmed error")
    add("")
    add(f"![Trimmed error against temperature]({data['image']['trim_error']})")
    add("")
    model_words = ("The lines are the model's error in 5 degC steps, at each corner's supply, "
                   "from the model bench." if models else "The model's error is not shown, "
                   "because the configuration has no model bench yet.")
    add(f"Reading minus temperature at the five readings, each corner trimmed with its own "
        f"counts at {number(t1)} and {number(t2)} degC at VDDA "
        f"{number(float(trimmed.at.get('vdd', 0)))} V, {labels['transfer']}, from the transfer "
        f"bench of the {run}. The dashed lines are the row's limit. {model_words}")
    add("")
    add("### Untrimmed spread")
    add("")
    add(f"![Untrimmed readings over mismatch]({data['image']['spread']})")
    add("")
    spread = data["spread"]
    sigma_row: Row = data["sigma_row"]
    add(f"Untrimmed readings of {len(spread)} mismatch samples at "
        f"{number(float(sigma_row.at.get('temp', 27)))} degC, each read with the mismatch-free "
        f"trim, {labels['spread']}, from the spread bench of the {run}. Their mean is "
        f"{number(float(np.mean(spread)))} degC and their sigma {number(data['sigma'])} degC.")
    add("")
    add("### Supply")
    add("")
    add(f"![Reading against the analog supply]({data['image']['supply']})")
    add("")
    with_model = [corner for corner, curve in data["supply_curves"].items() if "model" in curve]
    model_words = (f"The squares are the model's readings at {_join(with_model)}, each trimmed with the model's counts at the corner's own supply."
                   if with_model else "No model readings of the supply are shown, because no "
                   "model run gave them.")
    add(f"Reading at 27 degC against VDDA, after a trim at 1.8 V, {labels['supply']}, from the "
        f"supply bench of the {run}. {model_words}")
    add("")

    # Model
    add("## Model")
    add("")
    if models:
        add(f"The model bench of the {run} fits the model's parameters from block benches at "
            "each corner. Its figures were:")
        add("")
        add(markdown_table(["figure", "unit"] + list(models),
                           [[name, unit] + [number(float(models[c]["figures"][key]))
                                            for c in models]
                            for key, (name, unit) in MODEL_FIGURES.items()]))
    else:
        waiting = [row.name for row in config.rows if row.bench == MODEL_BENCH]
        add("The configuration has no model bench yet, so no model figure is given."
            + (f" The rows {_join(waiting)} stand as not measured." if waiting else ""))
    add("")

    # Layout
    add("## Layout")
    add("")
    add("The pictures show the drawn leaves, made by `make layout-png` from the layout that "
        "every bench above simulates in extraction.")
    add("")
    for cell, picture in data["pictures"].items():
        add(f"![{cell} layout]({picture})")
        add("")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run.")
    parser.add_argument("--config", default="signoff/westhermsense.toml")
    parser.add_argument("--run", default="build/signoff/westhermsense")
    parser.add_argument("--name", required=True, help="the run's name, e.g. 'CI run of abc1234'")
    parser.add_argument("--commit", help="check that the run's inputs are this commit's files")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet")
    parser.add_argument("--timing")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    inputs = Inputs(
        root=Path(args.root), config=Path(args.config), run=Path(args.run), name=args.name,
        out=Path(args.out), plots=Path(args.plots), commit=args.commit,
        timing=Path(args.timing) if args.timing else None,
        top=Path(args.top) if args.top else None,
    )
    try:
        written = generate(inputs)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {written} and its plots in {inputs.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import datetime
import hashlib
import io
import json
import math
import posixpath
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from . import signals
from .spicedata import MeasurementError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tetrel.toml"
README = "README.md"
CHARACTERISTICS = "doc/characteristics.rst"
CURVES = "doc/curves.rst"
PLOTS = "doc/plots"
LAYOUT_PICTURE = "doc/layout.png"
STABILITY_MAP = "doc/stability_map.csv"
GENERATOR = "python3 -m meas.datasheet"
TABLE_START = "<!-- results table: make datasheet -->"
TABLE_END = "<!-- end of results table -->"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MAP_HEADER = ["corner", "temp_c", "iload_a", "cload_f", "pm_outer_deg", "pm_shunt_deg"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
# signoff writes "configured" for every netlist but a schematic in a configuration of kind
# models; with a layout key on every leaf that is the extracted layout
NETLISTS = {"layout": "extracted", "configured": "extracted", "schematic": "schematic"}
SOURCE_WORDS = {"extracted": "extracted layout", "schematic": "schematic", "model": "model"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PNG_SIZE = (6.4, 4.0)
PNG_DPI = 100
PSRR_BAND = (100.0, 1e6)
STARTUP_SHOWN = 400e-6
STEP_BEFORE, STEP_AFTER = 10e-6, 50e-6


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    at: dict | None = None
    own: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        bars = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(bars, default=0.0)


@dataclass
class Config:
    rows: list
    corners: list
    files: list

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise MeasurementError(f"{CONFIG}: no row {name}")


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str
    at: dict
    sample: int | None

    @property
    def point(self):
        return point_key(self.corner, self.at, self.sample)


@dataclass
class Summary:
    minimum: float | None
    typical: float | None
    maximum: float | None
    worst: Value | None
    source: str
    status: str


@dataclass
class Run:
    commit: str
    date: str

    @property
    def name(self):
        return f"signoff run at commit {self.commit} ({self.date})"


@dataclass
class MapPoint:
    corner: str
    temp_c: float
    iload_a: float
    cload_f: float
    pm_outer_deg: float
    pm_shunt_deg: float


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def number_text(value):
    return f"{value:.5g}"


# configuration

def read_toml(root, path):
    file = root / path
    if not file.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        return tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def config_files(root, path, seen=None):
    seen = [] if seen is None else seen
    if path in seen:
        raise MeasurementError(f"{path} is included twice")
    seen.append(path)
    data = read_toml(root, path)
    included = data.get("include", [])
    parts = []
    for other in [included] if isinstance(included, str) else included:
        parts += config_files(root, other, seen)
    return parts + [(path, data)]


def read_config(root=ROOT, config=CONFIG):
    rows, corners, files = [], [], []
    for path, data in config_files(root, config):
        files.append(path)
        corners += data.get("corner", [])
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise MeasurementError(f"{path}: a [[spec]] row lacks its name or figure")
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                            entry.get("min"), entry.get("max"), bool(entry.get("stretch")), entry.get("at", {}),
                            own=path == config))
    if not rows or not corners:
        raise MeasurementError(f"{config}: no [[spec]] rows or no corners")
    return Config(rows, corners, files)


def describe_corner(corner):
    words = [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner.get("res") and corner.get("res") == corner.get("cap"):
        words.append(f"{corner['res']} R and C")
    return f"{corner['name']} ({', '.join(words)})"


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


# points of the run

def point_key(corner, at, sample=None):
    return corner, tuple(sorted(at.items())), sample


def parse_where(text, corners):
    words = text.split()
    if not words or words[0] not in corners:
        raise MeasurementError(f"no known corner in the point {text!r}")
    at, sample, rest = {}, None, words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
            continue
        key, equals, value = word.partition("=")
        if not (equals and key and value):
            raise MeasurementError(f"unreadable point {text!r}")
        at[key] = value
    return words[0], at, sample


def parse_folder(name, corners):
    corner = max((known for known in corners if name == known or name.startswith(known + "_")), key=len, default=None)
    if corner is None:
        raise MeasurementError(f"no known corner in the run folder name {name!r}")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise MeasurementError(f"unreadable run folder name {name!r}")
    pairs = dict(zip(words[::2], words[1::2]))
    sample = pairs.pop("sample", None)
    return corner, pairs, int(sample) if sample is not None else None


def bench_folders(folder, bench, corners):
    base = folder / "spec" / bench
    if not base.is_dir():
        raise MeasurementError(f"{base}: no such folder")
    found = {point_key(*parse_folder(path.name, corners)): path for path in base.iterdir() if path.is_dir()}
    if not found:
        raise MeasurementError(f"{base}: no runs")
    return found


def folder_at(folders, bench, corner, at):
    key = point_key(corner, at)
    if key not in folders:
        where = " ".join([corner] + [f"{name}={value}" for name, value in sorted(at.items())])
        raise MeasurementError(f"the run holds no {bench} run at {where}")
    return folders[key]


def sweep(row, key):
    values = (row.at or {}).get(key)
    if values is None:
        raise MeasurementError(f"row {row.name} has no {key} in its conditions")
    return [str(value) for value in (values if isinstance(values, list) else [values])]


# naming the run

def git(root, *args):
    result = subprocess.run(["git", *args], cwd=root, capture_output=True)
    if result.returncode:
        raise MeasurementError(f"git {' '.join(args)}: {result.stderr.decode(errors='replace').strip()}")
    return result.stdout


def normal_path(path):
    clean = posixpath.normpath(path)
    if clean.startswith("/") or clean == ".." or clean.startswith("../"):
        raise MeasurementError(f"input {path} lies outside the project")
    return clean


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("inputs"), dict) or not report["inputs"]:
        raise MeasurementError(f"{path}: lists no inputs")
    return report


def name_run(folder, report, root=ROOT, configuration=(CONFIG,)):
    committed, built = [], False
    for path, digest in sorted(report["inputs"].items()):
        clean = normal_path(path)
        if clean.startswith("build/"):
            built = True
            continue
        try:
            text = git(root, "show", f"HEAD:{clean}")
        except MeasurementError:
            raise MeasurementError(f"{clean}, which the run read, is not committed at HEAD") from None
        if hashlib.sha256(text).hexdigest() != digest:
            raise MeasurementError(f"{clean} at HEAD differs from the file that the run read, "
                                   "so the run cannot be credited to HEAD; run signoff again")
        committed.append(clean)

    # the layout scripts, the configuration and the post scripts shape the figures but carry no
    # digest, so the commit named is the last one that changed any of them too
    sources = committed + ["layout"] * built + list(configuration) + ["meas", "model", ":(exclude)meas/datasheet.py",
                                                                      ":(exclude)model/map.py"]
    commit = git(root, "log", "-1", "--format=%h", "HEAD", "--", *dict.fromkeys(sources)).decode().strip()
    if not commit:
        raise MeasurementError("no commit holds the inputs of the run")
    date = report.get("date")
    if not date:
        stamp = datetime.datetime.fromtimestamp((folder / "report.json").stat().st_mtime, datetime.timezone.utc)
        date = stamp.strftime("%Y-%m-%d %H:%M UTC")
    return Run(commit, str(date))


def check_netlists(report):
    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    own = [note for note in notes if note.startswith("run with the configured netlist")]
    if own:
        raise MeasurementError(f"report.json: {own[0]}; such a netlist is neither extracted nor a schematic")


# values of the run

def read_values(path, corners):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, the header has {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {text} is not finite")
        if netlist not in NETLISTS:
            raise MeasurementError(f"{path}:{number}: unknown netlist {netlist!r}")
        try:
            point = parse_where(where, corners)
        except MeasurementError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        values.setdefault(row, []).append(Value(row, where, value, unit, netlist, *point))
    return values


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise MeasurementError(f"not a table line: {line!r}")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_run_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != RUN_TABLE_HEADER:
        raise MeasurementError(f"{path}: the header is not that of signoff's table")
    entries = {}
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(RUN_TABLE_HEADER):
            raise MeasurementError(f"{path}: {len(cells)} cells in {line!r}")
        entry = dict(zip(RUN_TABLE_HEADER, cells))
        if entry["Row"] in entries:
            raise MeasurementError(f"{path}: two rows read {entry['Row']!r}")
        entries[entry["Row"]] = entry
    return entries


def signoff_limits(row):
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", row.min), ("most", row.max))
                     if bar is not None) or "no limit"


def limit_text(row, unit=True):
    tail = f" {row.unit}" if unit and row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{row.min:g}{tail} to {row.max:g}{tail}"
    if row.min is not None:
        return f"{row.min:g}{tail} or more"
    if row.max is not None:
        return f"{row.max:g}{tail} or less"
    return "none"


def summarise(row, values, status, typical_corner="tt"):
    if row.bench in ("model", "model_fit"):
        source = "model"
    else:
        source = ", ".join(dict.fromkeys(NETLISTS[value.netlist] for value in values))
    if not values:
        return Summary(None, None, None, None, source, status)
    numbers = [value.value for value in values]
    worst = min(values, key=lambda value: row.margin(value.value))
    typical = [value for value in values if value.corner == typical_corner]
    typical = min(typical, key=lambda value: row.margin(value.value)).value if typical else None
    return Summary(min(numbers), typical, max(numbers), worst, source, status)


def characterise(config, values, table):
    """Summaries of every row, each held against the run's own table."""
    unknown = sorted(set(values) - {row.name for row in config.rows})
    if unknown:
        raise MeasurementError(f"values.csv holds rows that {CONFIG} lacks: {', '.join(unknown)}")
    if len(table) != len(config.rows):
        raise MeasurementError(f"the run's table has {len(table)} rows, {CONFIG} has {len(config.rows)}")
    typical = next((corner["name"] for corner in config.corners if corner.get("process") == "tt"), "tt")
    summaries = {}
    for row in config.rows:
        entry = table.get(row.about or row.name)
        if entry is None:
            raise MeasurementError(f"row {row.name} is not in the run's table: {CONFIG} changed after the run")
        if entry["Limit"] != signoff_limits(row):
            raise MeasurementError(f"row {row.name}: the run judged {entry['Limit']!r}, {CONFIG} now says "
                                   f"{signoff_limits(row)!r}")
        if not STATUS.fullmatch(entry["Status"]):
            raise MeasurementError(f"row {row.name}: unknown status {entry['Status']!r}")
        found = values.get(row.name, [])
        for value in found:
            if value.unit != row.unit:
                raise MeasurementError(f"row {row.name}: values.csv gives {value.unit!r}, {CONFIG} {row.unit!r}")
        summary = summarise(row, found, entry["Status"], typical)
        if summary.worst is None:
            if entry["Status"] != "not measured":
                raise MeasurementError(f"row {row.name}: no values, but the run's table says {entry['Status']}")
        elif (number_text(summary.worst.value), summary.worst.where) != (entry["Worst"], entry["Where"]):
            raise MeasurementError(f"row {row.name}: values.csv gives {summary.worst.value:g} at "
                                   f"{summary.worst.where}, the run's table {entry['Worst']} at {entry['Where']}")
        summaries[row.name] = summary
    return summaries


def outside(row, values):
    """Points of a row outside its limit, by corner."""
    found = {}
    for value in values:
        if row.margin(value.value) < 0:
            found.setdefault(value.corner, []).append(value)
    return found


# documents

def rst_text(text):
    if re.fullmatch(r"[^\w\s]+", text):
        return "\\" + text
    return re.sub(r"([*`|\\]|_(?=\s|$))", r"\\\1", text)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        lines += [(f"   * - {cell}" if index == 0 else f"     - {cell}").rstrip() for index, cell in enumerate(cells)]
    return lines + [""]


def optional(value):
    return "" if value is None else number_text(value)


def characteristics_rst(run, config, summaries, values):
    corners = join_words(describe_corner(corner) for corner in config.corners)
    lines = [f".. generated by {GENERATOR} from the {run.name}; make datasheet writes it again", "",
             f"Figures are from the {run.name} at {corners}. Every file that the run lists as read is "
             "the committed one, and the leaves' layout was built from the committed layout scripts.", "",
             "Typical is the value at tt, at the worst of the row's conditions there. Minimum and maximum "
             "span every corner, condition and mismatch sample of the row. Source names the netlist that "
             "the value comes from: the extracted layout, the schematic or the model.", ""]
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source"]
    for title, own in (("Rows of the specification", False), ("Own rows", True)):
        body = []
        for row in config.rows:
            if row.own != own:
                continue
            summary = summaries[row.name]
            body.append([rst_text(row.name), rst_text(row.about), optional(summary.minimum),
                         optional(summary.typical), optional(summary.maximum), rst_text(row.unit),
                         limit_text(row, unit=False), summary.status, summary.source])
        if body:
            lines += [title, "~" * len(title), ""] + list_table(header, body, [14, 36, 7, 7, 7, 6, 11, 9, 9])

    missed = [row for row in config.rows if not row.stretch and summaries[row.name].status.startswith("missed")]
    if missed:
        title = "Points outside the limits"
        lines += [title, "~" * len(title), "",
                  "The rows that the run missed lie outside their limits at these conditions.", ""]
        body = []
        for row in missed:
            for corner, points in outside(row, values.get(row.name, [])).items():
                conditions = "; ".join(point.where.split(" ", 1)[1] if " " in point.where else "no conditions"
                                       for point in points)
                worst = min(points, key=lambda point: row.margin(point.value)).value
                body.append([rst_text(row.name), corner, rst_text(conditions), f"{number_text(worst)} {row.unit}"])
        lines += list_table(["Row", "Corner", "Conditions", "Worst there"], body, [16, 10, 60, 14])
    return "\n".join(lines).rstrip() + "\n"


def readme_block(run, config, summaries):
    corners = join_words(describe_corner(corner) for corner in config.corners)
    first_own = next((row.name for row in config.rows if row.own), None)
    opening = (f"From the {run.name} at {corners}. Every file that the run lists as read is the committed one, "
               "and the leaves' layout was built from the committed layout scripts."
               + (f" The rows from {first_own} on are the project's own." if first_own else ""))
    lines = textwrap.wrap(opening, width=95) + ["",
             "| Row | Limit | Worst | Where | Netlist | Status |", "|---|---|---|---|---|---|"]
    for row in config.rows:
        summary = summaries[row.name]
        if summary.worst is None:
            worst, where, netlist = "not measured", "", ""
        else:
            worst = f"{number_text(summary.worst.value)} {row.unit}".strip()
            where, netlist = summary.worst.where, summary.source
        lines.append(f"| {row.name} | {limit_text(row)} | {worst} | {where} | {netlist} | {summary.status} |")
    return lines


def replace_between(text, block, start=TABLE_START, end=TABLE_END):
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == start]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError(f"{README} needs one line {start} and, after it, one line {end}")
    return "\n".join(lines[:starts[0] + 1] + [""] + block + [""] + lines[ends[0]:])


# stability map of the model

def read_stability_map(path):
    """Points of the map with a margin; comment lines and the columns after the first six are
    the generator's, and a point with a failure noted has no margin to draw."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = [(number, fields) for number, fields in enumerate(csv.reader(stream), start=1)
                 if any(field.strip() for field in fields) and not fields[0].startswith("#")]
    if not lines or [field.strip() for field in lines[0][1][:len(MAP_HEADER)]] != MAP_HEADER:
        raise MeasurementError(f"{path}: the header does not begin with {','.join(MAP_HEADER)}")
    header = [field.strip() for field in lines[0][1]]
    failure = header.index("failure") if "failure" in header else None
    points = []
    for number, fields in lines[1:]:
        if len(fields) != len(header) or not fields[0].strip():
            raise MeasurementError(f"{path}:{number}: needs {len(header)} fields and a corner")
        if failure is not None and fields[failure].strip():
            continue
        try:
            numbers = [float(field) for field in fields[1:len(MAP_HEADER)]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {','.join(fields)}") from None
        if not all(map(math.isfinite, numbers)) or numbers[1] < 0 or numbers[2] <= 0:
            raise MeasurementError(f"{path}:{number}: a value is not finite, or a load is negative")
        points.append(MapPoint(fields[0].strip(), *numbers))
    if not points:
        raise MeasurementError(f"{path}: no points")
    return points


def map_run(path):
    """The run that the map's table names in its first lines."""
    with Path(path).open() as stream:
        header = " ".join(line[1:].strip() for line in stream if line.startswith("#"))
    found = re.search(r"run of (\S+) at ([0-9a-f]{7,}), ([0-9-]+ [0-9:]+ UTC)", header)
    if not found:
        return "the map's table names no run"
    return f"the map is from the model run of {found[1]} at commit {found[2]} ({found[3]})"


def lowest(points):
    """Lowest value at each load current and capacitance over the other conditions: for each
    current, an array of (capacitance, value) rows in rising capacitance."""
    worst = {}
    for current, capacitance, value in points:
        worst[(current, capacitance)] = min(worst.get((current, capacitance), math.inf), value)
    curves = {}
    for (current, capacitance), value in sorted(worst.items()):
        curves.setdefault(current, []).append((capacitance, value))
    return {current: np.array(rows) for current, rows in curves.items()}


def map_worst(points):
    return {"outer": lowest((point.iload_a, point.cload_f, point.pm_outer_deg) for point in points),
            "shunt": lowest((point.iload_a, point.cload_f, point.pm_shunt_deg) for point in points)}


# plots

def new_plot(xlabel, ylabel):
    figure, axes = plt.subplots(figsize=PNG_SIZE, dpi=PNG_DPI)
    axes.set_xlabel(xlabel, fontsize=10)
    axes.set_ylabel(ylabel, fontsize=10)
    axes.tick_params(labelsize=9)
    axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
    return figure, axes


def png(figure, axes=None, legend_columns=1):
    if axes is not None:
        axes.legend(fontsize=8, ncol=legend_columns, loc="best")
    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=PNG_DPI)
    plt.close(figure)
    return stream.getvalue()


def source_words(summaries, names):
    sources = {part for name in names for part in summaries[name].source.split(", ") if part}
    if not sources:
        raise MeasurementError(f"no values for {', '.join(names)}")
    return join_words(SOURCE_WORDS[source] for source in sorted(sources))


def with_unit(text, unit):
    match = re.fullmatch(r"([-+]?[0-9.]+)(meg|[tgkmunpf])?", text)
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return f"{match.group(1)} {match.group(2) or ''}{unit}"


def psrr_curves(folder, config, row):
    """Supply rejection in dB at each load capacitance of the row, the worst corner at each frequency."""
    iload, vdd = sweep(row, "iload")[0], sweep(row, "vdd")[0]
    folders = bench_folders(folder, "psrr", config.corner_names)
    curves = {}
    for cload in sweep(row, "cload"):
        frequency, rejections = None, []
        for corner in config.corner_names:
            path = folder_at(folders, "psrr", corner, {"cload": cload, "iload": iload, "vdd": vdd}) / "psrr.txt"
            data = read_wrdata(path)
            axis = column(data, "frequency", path)
            if frequency is not None and (axis.shape != frequency.shape or not np.allclose(axis, frequency)):
                raise MeasurementError(f"{path}: frequencies differ from the other corners'")
            frequency = axis
            rejections.append(-20 * np.log10(np.abs(column(data, "v(vout)", path) / column(data, "v(vin)", path))))
        curves[cload] = signals.window(frequency, np.min(rejections, axis=0), *PSRR_BAND)
    return curves


def psrr_plot(folder, config):
    row = config.row("psrr_1k")
    figure, axes = new_plot("frequency (Hz)", "supply rejection (dB)")
    for cload, (frequency, rejection) in psrr_curves(folder, config, row).items():
        axes.semilogx(frequency, rejection, linewidth=1.4, label=with_unit(cload, "F"))
    axes.set_xlim(*PSRR_BAND)
    caption = (f"Supply rejection at {with_unit(sweep(row, 'iload')[0], 'A')} with a {sweep(row, 'vdd')[0]} V input, "
               f"the worst of {join_words(config.corner_names)} at each frequency, for each load capacitance.")
    return png(figure, axes), caption, [row.name]


def noise_plot(folder, config, values, summaries):
    row = config.row("noise")
    corner = summaries[row.name].worst.corner if summaries[row.name].worst else None
    if corner is None:
        raise MeasurementError("the run has no noise values")
    iload = sweep(row, "iload")[0]
    folders = bench_folders(folder, "noise", config.corner_names)
    figure, axes = new_plot("frequency (Hz)", "output noise (nV/sqrt(Hz))")
    for cload in sweep(row, "cload"):
        path = folder_at(folders, "noise", corner, {"cload": cload, "iload": iload}) / "noise.txt"
        data = read_wrdata(path)
        axes.loglog(column(data, "frequency", path), 1e9 * column(data, "onoise_spectrum", path),
                    linewidth=1.4, label=with_unit(cload, "F"))
    caption = (f"Output noise density at {with_unit(iload, 'A')} and {corner}, the corner with the largest "
               "integrated noise, for each load capacitance.")
    return png(figure, axes), caption, [row.name]


def loop_margins(folder, config, values):
    """Phase margins of each loop at every loop point that the run holds."""
    folders = bench_folders(folder, "loop", config.corner_names)
    margins = {}
    for figure in ("loop.pm_shunt_deg", "loop.pm_outer_deg"):
        found = {value.point: value.value for row in config.rows if row.figure == figure
                 for value in values.get(row.name, [])}
        for key in folders:
            if key not in found:
                raise MeasurementError(f"values.csv has no {figure} for the loop run {folders[key].name}")
        margins[figure] = {key: found[key] for key in folders}
    return margins


def run_margins(margins):
    """Lowest margin of one loop over the corners, as lowest() gives it, from loop_margins()."""
    points = []
    for (_, at, _), value in margins.items():
        at = dict(at)
        if "iload" not in at or "cload" not in at:
            raise MeasurementError(f"a loop point without iload or cload: {at}")
        points.append((spice_number(at["iload"]), spice_number(at["cload"]), value))
    return lowest(points)


def pm_plot(folder, config, values, root):
    margins = loop_margins(folder, config, values)
    loops = {"shunt": run_margins(margins["loop.pm_shunt_deg"]), "outer": run_margins(margins["loop.pm_outer_deg"])}
    currents = sorted(loops["shunt"])
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    figure, axes = new_plot("load capacitance", "phase margin (deg)")
    for index, current in enumerate(currents):
        for loop, style in (("shunt", "-o"), ("outer", "--s")):
            curve = loops[loop][current]
            axes.semilogx(curve[:, 0], curve[:, 1], style, color=colours[index], markersize=3.5, linewidth=1.3,
                          label=f"{loop}, {current * 1e3:g} mA")
    bars = sorted({row.min for row in config.rows if row.figure in margins and row.min is not None})
    for bar in bars:
        axes.axhline(bar, color="black", linewidth=1.0, linestyle=":", label=f"limit, {bar:g} deg")

    model = ""
    if (root / STABILITY_MAP).is_file():
        label = "model"
        for loop, curves in map_worst(read_stability_map(root / STABILITY_MAP)).items():
            for current, curve in curves.items():
                match = [index for index, known in enumerate(currents) if math.isclose(known, current)]
                axes.semilogx(curve[:, 0], curve[:, 1], "-" if loop == "shunt" else "--", linewidth=0.6,
                              color=colours[match[0]] if match else "grey", label=label)
                label = None
        model = (" Thin lines, labelled model, give the worst margins over the corners of the model's stability map, "
                 "in the colour of the same load current or in grey at the map's other currents; "
                 + map_run(root / STABILITY_MAP) + ".")
    axes.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="F"))
    caption = ("Phase margin of the shunt loop (solid) and of the outer loop (dashed) against load capacitance, "
               f"the worst of {join_words(config.corner_names)} at each point, for each load current." + model)
    names = [row.name for row in config.rows if row.figure in margins]
    return png(figure, axes, legend_columns=2), caption, names


def load_step_plot(folder, config):
    row = config.row("undershoot")
    folders = bench_folders(folder, "load_step", config.corner_names)
    figure, axes = new_plot("time after the step (us)", "VOUT (V)")
    for corner in config.corner_names:
        run = folder_at(folders, "load_step", corner, {})
        path = run / "load_step.txt"
        data = read_wrdata(path)
        start = run / "step_start.txt"
        if not start.is_file():
            raise MeasurementError(f"{start}: no such file")
        try:
            step = float(start.read_text())
        except ValueError:
            raise MeasurementError(f"{start}: not a number") from None
        time, vout = signals.window(column(data, "time", path), column(data, "v(vout)", path),
                                    step - STEP_BEFORE, step + STEP_AFTER)
        axes.plot(1e6 * (time - step), vout, linewidth=1.3, label=corner)
    caption = f"Output around the load step of the row {row.name} at each corner. {row.about}."
    return png(figure, axes), caption, [row.name]


def startup_plot(folder, config):
    row = config.row("startup_peak")
    temps = sweep(row, "temp")
    folders = bench_folders(folder, "startup", config.corner_names)
    figure, panels = plt.subplots(1, len(temps), figsize=PNG_SIZE, dpi=PNG_DPI, sharey=True, squeeze=False)
    for temp, axes in zip(temps, panels[0]):
        for corner in config.corner_names:
            path = folder_at(folders, "startup", corner, {"temp": temp}) / "startup.txt"
            data = read_wrdata(path)
            time, vout = signals.window(column(data, "time", path), column(data, "v(vout)", path), 0.0, STARTUP_SHOWN)
            axes.plot(1e6 * time, vout, linewidth=0.8, label=corner)
        axes.axhline(row.max, color="black", linewidth=1.0, linestyle=":", label=f"limit, {row.max:g} V")
        axes.set_title(f"{temp} C", fontsize=10)
        axes.set_xlabel("time (us)", fontsize=10)
        axes.tick_params(labelsize=9)
        axes.grid(True, linewidth=0.5, alpha=0.5)
        axes.legend(fontsize=8, loc="lower right")
    panels[0][0].set_ylabel("VOUT (V)", fontsize=10)
    caption = (f"Output during start-up at each corner, at {join_words(f'{temp} C' for temp in temps)}, with the "
               f"limit of the row {row.name}. {row.about}.")
    return png(figure), caption, [row.name, "startup"]


def layout_caption(root, run):
    commit = git(root, "log", "-1", "--format=%h", "HEAD", "--", LAYOUT_PICTURE).decode().strip()
    if not commit:
        raise MeasurementError(f"{LAYOUT_PICTURE} is not committed")
    return (f"Assembled layout (tetrel_ldo), rendered from the GDS that the layout scripts build, as committed "
            f"at {commit}. The {run.name} simulates its leaves, each extracted alone.")


def curves_rst(run, plots, layout):
    lines = [f".. generated by {GENERATOR} from the {run.name}; make datasheet writes it again", ""]
    for name, caption, source in plots:
        lines += [f".. figure:: plots/{name}.png", "   :width: 640", "",
                  f"   {caption} From the {source}, {run.name}.", ""]
    lines += [f".. figure:: {Path(LAYOUT_PICTURE).name}", "   :width: 640", "", f"   {layout}", ""]
    return "\n".join(lines).rstrip() + "\n"


# the whole datasheet

def build(folder, root=ROOT):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder")
    config = read_config(root)
    report = read_report(folder)
    run = name_run(folder, report, root, config.files)
    check_netlists(report)
    values = read_values(folder / "spec" / "values.csv", config.corner_names)
    summaries = characterise(config, values, read_run_table(folder / "spec" / "table.md"))

    drawn = {"psrr": psrr_plot(folder, config),
             "noise": noise_plot(folder, config, values, summaries),
             "pm": pm_plot(folder, config, values, root),
             "load_step": load_step_plot(folder, config),
             "startup": startup_plot(folder, config)}
    plots = [(name, caption, source_words(summaries, names)) for name, (_, caption, names) in drawn.items()]
    readme = replace_between((root / README).read_text(), readme_block(run, config, summaries))
    documents = {CHARACTERISTICS: characteristics_rst(run, config, summaries, values),
                 CURVES: curves_rst(run, plots, layout_caption(root, run)),
                 README: readme}

    (root / PLOTS).mkdir(parents=True, exist_ok=True)
    for name, (picture, _, _) in drawn.items():
        (root / PLOTS / f"{name}.png").write_bytes(picture)
    for path, text in documents.items():
        (root / path).write_text(text)
    return run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: {GENERATOR} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        run = build(Path(argv[0]))
    except (MeasurementError, OSError, UnicodeDecodeError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{CHARACTERISTICS}, {CURVES}, {PLOTS} and {README}: from the {run.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

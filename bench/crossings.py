#!/usr/bin/env python3
import datetime
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
LIMITS = ROOT / "signoff/tetrel.limits.toml"
BUILD = ROOT / "build/crossings"
TABLE = ROOT / "doc/crossings.rst"

BLOCK_BENCHES = (("error amplifier", "ea_gm"), ("bias", "bias_noise"))
REGULATOR_BENCHES = (("dc", ("iload", ("0", "10m"))), ("load_step", None))

BLOCK_LINE = re.compile(r"^([a-z_0-9]+) += +(\S+)( +at= +\S+)?$")
SIM_ITEM = re.compile(r"^([a-z_0-9]+)=(\S+)$")


@dataclass
class Crossing:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


@dataclass
class Row:
    crossing: str
    bench: str
    label: str = ""
    figures: dict = field(default_factory=dict)
    problem: str = ""
    misses: list = field(default_factory=list)
    judged: bool = False

    @property
    def status(self):
        if self.problem:
            return f"failed: {self.problem}"
        if self.misses:
            return "not met: " + ", ".join(self.misses)
        return "met" if self.judged else "ran"


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


def read_crossings(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    crossings = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", "typical") != passives:
            raise ValueError(f"{path}: corner {corner['name']} has resistors and capacitors at different corners")
        crossings.append(Crossing(corner["name"], corner["process"], float(corner["temp"]),
                                  float(corner["vdd"]), passives))
    return crossings


def read_limits(path):
    """Tightest bound on each regulator figure among the rows that gate."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if row.get("stretch") or bench not in dict(REGULATOR_BENCHES):
            continue
        low, high, names = limits.get((bench, figure), (None, None, []))
        if "min" in row:
            low = row["min"] if low is None else max(low, row["min"])
        if "max" in row:
            high = row["max"] if high is None else min(high, row["max"])
        limits[(bench, figure)] = (low, high, names + [row["name"]])
    return limits


def parse_block_output(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = BLOCK_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed line: {line.strip()}")
        number(match.group(2))
        figures[match.group(1)] = match.group(2)
    if not figures:
        raise ValueError("no figures printed")
    return figures


def block_rows(crossing, bench, text, returncode, log):
    row = Row(crossing.name, bench)
    try:
        row.figures = parse_block_output(text)
    except ValueError as error:
        row.problem = str(error)
    errors = [line.strip() for line in log.splitlines() if re.search(r"error|fail", line, re.IGNORECASE)]
    temps = {float(value) for value in re.findall(r"TEMP = (-?[0-9.]+)", log)}
    if returncode != 0:
        row.problem = f"the runner exited with {returncode}" + (f": {errors[0]}" if errors else "")
    elif errors:
        row.problem = f"ngspice: {errors[0]}"
    elif temps != {crossing.temp}:
        row.problem = f"run.log shows TEMP {sorted(temps)}, expected {crossing.temp:g}"
    return [row]


def parse_sim_output(text, bench, corner):
    """Runs that signoff sim printed, as (label, figures or None, message), and the lines it could not read."""
    runs, unread = [], []
    head = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [a-z_0-9]+=\S+)*): (.*)$")
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off."):
            continue
        match = head.match(line)
        if not match:
            unread.append(line.strip())
            continue
        label, body = match.group(1).strip(), match.group(2)
        items = [SIM_ITEM.match(item) for item in body.split(", ")]
        try:
            if not all(items):
                raise ValueError
            for item in items:
                number(item.group(2))
        except ValueError:
            runs.append((label, None, body))
            continue
        runs.append((label, {item.group(1): item.group(2) for item in items}, ""))
    return runs, unread


def regulator_rows(crossing, bench, text, returncode, expected, limits):
    runs, unread = parse_sim_output(text, bench, crossing.name)
    rows = []
    for label, figures, message in runs:
        row = Row(crossing.name, bench, label, figures or {}, message)
        if unread:
            row.problem = row.problem or f"unread output: {unread[0]}"
        elif returncode != 0 and not row.problem:
            row.problem = f"signoff sim exited with {returncode}"
        if not row.problem:
            row.misses = judge(bench, row.figures, limits)
            row.judged = any(key[0] == bench for key in limits)
        rows.append(row)
    if len(runs) < expected:
        reason = unread[0] if unread else f"signoff sim printed {len(runs)} of {expected} runs"
        rows.append(Row(crossing.name, bench, "", {}, reason))
    return rows


def judge(bench, figures, limits):
    misses = []
    for (limit_bench, figure), (low, high, _) in limits.items():
        if limit_bench != bench:
            continue
        if figure not in figures:
            misses.append(f"no {figure}")
            continue
        value = number(figures[figure])
        if low is not None and value < low:
            misses.append(f"{figure} below {low:g}")
        if high is not None and value > high:
            misses.append(f"{figure} above {high:g}")
    return misses


def mark_missing(rows):
    """A figure that one crossing printed and another did not fails the second."""
    for bench in {row.bench for row in rows}:
        names = []
        for row in rows:
            if row.bench == bench:
                names += [name for name in row.figures if name not in names]
        for row in rows:
            missing = [name for name in names if name not in row.figures]
            if row.bench == bench and missing and not row.problem:
                row.problem = "no " + ", ".join(missing) + " printed"
    return rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


def plain(text):
    return re.sub(r"([*`|\\]|_(?=\s|$))", r"\\\1", text)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines += [(f"   * - {cell}" if index == 0 else f"     - {cell}").rstrip() for index, cell in enumerate(cells)]
    return lines + [""]


def render(crossings, rows, limits, stamp):
    lines = ["Corner crossings", "================", "",
             f"Generated by ``bench/crossings.py`` through ``make crossings`` on {stamp['date']}, from commit "
             f"{stamp['commit']}. Run the target again rather than editing it.", "",
             "CI runs the regulator at tt, ss_cold and ff_hot. The crossings below are the other "
             "combinations that the specification's ranges allow, and are run once outside CI before the "
             "corners are closed. Every crossing runs the shortest testbench of the error amplifier (ea_gm) "
             "and of the bias (bias_noise) from bench/blocks, and the regulator's dc and load_step benches "
             "through ``signoff sim`` on bench/crossings.toml. Figures are given as the benches printed them.", "",
             "Crossings", "---------", ""]
    lines += list_table(["Crossing", "Transistors", "Temperature (C)", "Supply (V)", "Resistors and capacitors"],
                        [[c.name, c.process, f"{c.temp:g}", f"{c.vdd:g}", c.passives] for c in crossings])

    failed = [row for row in rows if row.problem or row.misses]
    lines += ["Summary", "-------", ""]
    if failed:
        lines += [f"{len(failed)} of {len(rows)} runs failed or missed a limit:", ""]
        lines += [f"- {row.crossing}, {row.bench}{' ' + row.label if row.label else ''}: {plain(row.status)}"
                  for row in failed]
    else:
        lines += [f"All {len(rows)} runs ran and met every limit."]
    lines.append("")

    titles = [(f"{name.capitalize()} ({bench})", bench) for name, bench in BLOCK_BENCHES]
    titles += [(f"Regulator ({bench})", bench) for bench, _ in REGULATOR_BENCHES]
    for title, bench in titles:
        chosen = [row for row in rows if row.bench == bench]
        names = []
        for row in chosen:
            names += [name for name in row.figures if name not in names]
        labelled = any(row.label for row in chosen)
        header = ["Crossing"] + (["Run"] if labelled else []) + names + ["Status"]
        body = []
        bounds = {figure: limits[(bench, figure)] for figure in names if (bench, figure) in limits}
        if bounds:
            body.append(["limit"] + ([""] if labelled else [])
                        + [limit_text(*bounds[name][:2]) if name in bounds else "" for name in names] + [""])
        for row in chosen:
            body.append([row.crossing] + ([row.label] if labelled else [])
                        + [row.figures.get(name, "") for name in names] + [plain(row.status)])
        lines += [title, "-" * len(title), ""] + list_table(header, body)
    return "\n".join(lines).rstrip() + "\n"


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        result = subprocess.CompletedProcess(command, 127, "", f"{command[0]}: {error.strerror}")
    log.write_text(f"$ {' '.join(command)}\n{result.stdout}\n--- stderr\n{result.stderr}")
    print(result.stdout, end="", flush=True)
    return result


def run_blocks(crossing):
    rows = []
    for _, bench in BLOCK_BENCHES:
        folder = BUILD / "blocks" / crossing.name / bench
        command = ["bench/blocks/run", f"{bench}.sp", crossing.name, "--process", crossing.process,
                   "--temp", f"{crossing.temp:g}", "--vdd", f"{crossing.vdd:g}",
                   "--passives", crossing.passives, "--out", str(folder)]
        folder.mkdir(parents=True)
        result = run(command, folder / "runner.log")
        log = folder / "run.log"
        rows += block_rows(crossing, bench, result.stdout, result.returncode,
                           log.read_text(errors="replace") if log.is_file() else "")
    return rows


def run_regulator(crossing, limits):
    rows = []
    for bench, sweep in REGULATOR_BENCHES:
        folder = BUILD / "signoff" / f"{crossing.name}_{bench}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.name, "-j", "2", "--out", str(folder)]
        expected = 1
        if sweep:
            command += ["--at", f"{sweep[0]}={','.join(sweep[1])}"]
            expected = len(sweep[1])
        result = run(command, BUILD / f"{crossing.name}_{bench}.log")
        rows += regulator_rows(crossing, bench, result.stdout + result.stderr, result.returncode, expected, limits)
    return rows


def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/crossings.rst"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    now = datetime.datetime.now(datetime.timezone.utc)
    return {"date": now.strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit + (" with uncommitted changes" if changes else "")}


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    crossings = read_crossings(ROOT / CONFIG)
    limits = read_limits(LIMITS)
    when = stamp()
    rows = []
    for crossing in crossings:
        print(f"== {crossing.name}", flush=True)
        rows += run_blocks(crossing)
        rows += run_regulator(crossing, limits)
    mark_missing(rows)
    TABLE.write_text(render(crossings, rows, limits, when))
    failed = [row for row in rows if row.problem or row.misses]
    print(f"{TABLE.relative_to(ROOT)}: {len(rows) - len(failed)} of {len(rows)} runs ran and met their limits")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

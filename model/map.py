"""Table and picture of the model's stability map from a run of bench/map.toml."""
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from meas.spicedata import MeasurementError

from .stability import FIELDS

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/map.toml"
RUN = "build/signoff/tetrel-map"
TABLE = "doc/stability_map.csv"
PICTURE = "doc/plots/stability_map.png"
LIMIT = 45.0


def corners(config=CONFIG):
    data = tomllib.loads((ROOT / config).read_text())
    return [corner["name"] for corner in data["corner"]]


def collect(folder, names):
    """Rows of every corner's map, and the corners whose map is missing."""
    rows, missing = [], []
    for name in names:
        path = Path(folder) / "spec" / "map" / name / "map.csv"
        if not path.is_file():
            missing.append(name)
            continue
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != list(FIELDS):
                raise MeasurementError(f"{path}: the header is not {','.join(FIELDS)}")
            rows += list(reader)
    return rows, missing


def worst(rows, loop):
    measured = [row for row in rows if not row["failure"]]
    if not measured:
        raise MeasurementError("no point of the map has a phase margin")
    return min(measured, key=lambda row: float(row[f"pm_{loop}_deg"]))


def grid(rows, loop):
    """Lowest margin over the corners at each load current and capacitance."""
    currents = sorted({float(row["iload_a"]) for row in rows})
    capacitances = sorted({float(row["cload_f"]) for row in rows})
    values = np.full((len(currents), len(capacitances)), np.inf)
    for row in rows:
        margin = math.nan if row["failure"] else float(row[f"pm_{loop}_deg"])
        k, j = currents.index(float(row["iload_a"])), capacitances.index(float(row["cload_f"]))
        values[k, j] = np.fmin(values[k, j], margin) if not math.isnan(margin) else math.nan
    return np.array(currents), np.array(capacitances), values


def write_table(path, rows, header):
    with Path(path).open("w", newline="") as out:
        for line in header:
            out.write(f"# {line}\n")
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def draw(path, rows, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.2), sharey=True, constrained_layout=True)
    for axis, loop in zip(axes, ("outer", "shunt")):
        currents, capacitances, values = grid(rows, loop)
        mesh = axis.pcolormesh(capacitances, currents * 1e3, np.ma.masked_invalid(values), shading="nearest",
                               cmap="viridis", vmin=0, vmax=90)
        axis.contour(capacitances, currents * 1e3, np.nan_to_num(values, nan=0.0), levels=[LIMIT], colors="white")
        axis.set_xscale("log")
        axis.set_yscale("log")
        axis.set_xlabel("load capacitance (F)")
        axis.set_title(f"{loop} loop")
    axes[0].set_ylabel("load current (mA)")
    figure.colorbar(mesh, ax=axes, label="worst margin of nine corners (deg)")
    figure.suptitle(caption, fontsize=7)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else ROOT / RUN
    try:
        from meas.datasheet import name_run, read_report
        report = read_report(folder)
        run = name_run(folder, report, configuration=(CONFIG,))
        rows, missing = collect(folder, corners())
        failed = [row for row in rows if row["failure"]]
        header = [f"written by model/map.py (make stability-map) from the model run of {CONFIG} at {run.commit}, "
                  f"{run.date}, verdict {report.get('verdict', 'unknown')}",
                  "model parameters from block simulations of the extracted leaves at each corner's process, "
                  "supply and temperature",
                  f"{len(rows)} points, {len(failed)} without a margin (failure column), "
                  f"corners without a map: {', '.join(missing) or 'none'}"]
        write_table(ROOT / TABLE, rows, header)
        if rows:
            draw(ROOT / PICTURE, rows, f"model stability map, written by model/map.py from {CONFIG} at {run.commit}; "
                                       f"white line: {LIMIT:g} deg")
        for loop in ("outer", "shunt"):
            row = worst(rows, loop)
            print(f"worst {loop} margin {float(row[f'pm_{loop}_deg']):.1f} deg at {row['corner']} "
                  f"({row['temp_c']} C), {float(row['iload_a']) * 1e3:g} mA, {float(row['cload_f']):.3g} F")
        for row in failed:
            print(f"no margin at {row['corner']}, {row['iload_a']} A, {row['cload_f']} F: {row['failure']}")
        if missing:
            raise MeasurementError(f"no map at {', '.join(missing)}")
        if failed:
            raise MeasurementError(f"{len(failed)} points without a margin")
    except MeasurementError as error:
        print(f"stability map: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

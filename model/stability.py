"""Phase margins of the model over a dense grid of load capacitance and current at one corner."""
import csv
import os
import shutil

import numpy as np

from meas.spicedata import MeasurementError, print_figure

CAPACITANCES = 10e-12 * 10 ** (np.arange(51) / 10)
CURRENTS = 0.1e-3 * 10 ** (np.arange(9) / 4)
FIELDS = ("corner", "temp_c", "iload_a", "cload_f", "pm_outer_deg", "pm_shunt_deg", "fc_outer_hz",
          "fc_shunt_hz", "failure")


def run(env, parameters, regulator):
    folder = env["folder"]
    params, _ = parameters(env)
    model = regulator(params)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    rows = []
    for iload in CURRENTS:
        for cload in CAPACITANCES:
            row = {"corner": corner, "temp_c": env["temp"], "iload_a": f"{iload:.4g}", "cload_f": f"{cload:.4g}",
                   "failure": ""}
            try:
                margins = model.margins(f"{cload:.4g}", f"{iload:.4g}")
            except MeasurementError as error:
                row["failure"] = str(error).replace("\n", " ")
                margins = {"outer": (np.nan, np.nan), "shunt": (np.nan, np.nan)}
            for loop_name, (margin, crossover) in margins.items():
                row[f"pm_{loop_name}_deg"] = f"{margin:.4g}"
                row[f"fc_{loop_name}_hz"] = f"{crossover:.4g}"
            rows.append(row)
            shutil.rmtree(folder / "map" / f"loop_{cload:.4g}_{iload:.4g}", ignore_errors=True)

    with (folder / "map.csv").open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    failed = sum(1 for row in rows if row["failure"])
    print_figure("failed_points", failed)
    for loop_name in ("outer", "shunt"):
        margins = [float(row[f"pm_{loop_name}_deg"]) for row in rows if not row["failure"]]
        if not margins:
            raise MeasurementError("no point of the map has a phase margin")
        print_figure(f"pm_{loop_name}_worst_deg", min(margins))

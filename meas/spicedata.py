import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A vector that appears twice in a row is complex (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: contains nan or inf")

    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names) and names[index] == names[0]:
        index += 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path="data"):
    if name not in columns:
        raise MeasurementError(f"{path}: no column {name}")
    return columns[name]


def print_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")

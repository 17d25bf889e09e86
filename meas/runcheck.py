import os
import re
from pathlib import Path

from .spicedata import MeasurementError

ALLOWED_ELEMENTS = ("x", "c")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder")
    return folder


def check_corner(folder):
    """The deck ran with the process and temperature that signoff names for this run."""
    process = os.environ.get("SIGNOFF_PROCESS")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not process or temperature is None:
        raise MeasurementError("SIGNOFF_PROCESS or SIGNOFF_TEMP is not set")
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    if f"parameters_fet_{process}.spice" not in deck:
        raise MeasurementError(f"run.sp does not load the {process} models")
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    temps = {float(value) for value in re.findall(r"TEMP = (-?[0-9.]+)", log)}
    if temps != {float(temperature)}:
        raise MeasurementError(f"run.log shows TEMP {sorted(temps)}, expected {temperature}")


def check_transistors(folder, cells=("tetrel_core", "tetrel_pass")):
    """Every listed cell is built from kit devices, own subcircuits and wire-load capacitors."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no cell netlist")
    found = set()
    inside = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1]
            found.add(inside)
        elif keyword == ".ends":
            inside = None
        elif inside and not keyword.startswith("."):
            if not keyword.startswith(ALLOWED_ELEMENTS):
                raise MeasurementError(f"{inside}: element {words[0]} is not a kit device")
            if keyword.startswith("c") and not keyword.startswith("cw_"):
                raise MeasurementError(f"{inside}: capacitor {words[0]} is not a wire load")
    missing = set(cells) - found
    if missing:
        raise MeasurementError(f"cells.spice lacks {', '.join(sorted(missing))}")


def checked_run_folder():
    folder = run_folder()
    check_corner(folder)
    check_transistors(folder)
    return folder

import os
import re
import tomllib
from pathlib import Path

from .spicedata import MeasurementError

CONFIG = "signoff/tetrel.toml"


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


def leaves(config=CONFIG):
    """The leaves of the configuration, and those of them that are drawn."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        part = tomllib.loads(Path(path).read_text())
        data.setdefault("library", {}).update(part.get("library", {}))
        data.setdefault("cell", []).extend(part.get("cell", []))
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout", library.get("layout"))}
    if not cells:
        raise MeasurementError(f"{config}: no leaves listed")
    return cells, drawn


def check_transistors(folder, cells=None, drawn=None):
    """Every leaf is built from kit devices: a schematic leaf with wire-load capacitors named Cw_,
    a drawn leaf as extracted, with its parasitic capacitors and substrate ties."""
    if cells is None:
        cells, drawn = leaves()
    drawn = set(drawn or ())
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no cell netlist")
    found = {}
    inside = None
    previous = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("+"):
            continue
        if words[0].startswith("*"):
            previous = line
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1]
            found[inside] = previous.strip() == f"* {inside}, extracted by Magic"
        elif keyword == ".ends":
            inside = None
        elif inside and not keyword.startswith("."):
            extracted = found[inside]
            if keyword.startswith("x"):
                pass
            elif keyword.startswith("c"):
                if not extracted and not keyword.startswith("cw_"):
                    raise MeasurementError(f"{inside}: capacitor {words[0]} is not a wire load")
            elif keyword.startswith("r") and extracted and "untied_substrate" in (w.lower() for w in words[1:3]):
                pass
            else:
                raise MeasurementError(f"{inside}: element {words[0]} is not a kit device")
        previous = line
    missing = set(cells) - set(found)
    if missing:
        raise MeasurementError(f"cells.spice lacks {', '.join(sorted(missing))}")
    for cell in cells:
        if found[cell] != (cell in drawn):
            state = "extracted" if found[cell] else "a schematic"
            raise MeasurementError(f"cells.spice holds {cell} as {state}, against the configuration")


def checked_run_folder():
    folder = run_folder()
    check_corner(folder)
    check_transistors(folder)
    return folder

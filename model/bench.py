"""Model bench: block parameters at the corner, the model built from source, and its
load step, output impedance and loop margins beside the transistors'."""
import csv
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import signals
from meas.post import check_operating_point, loop_margins, step_undershoot
from meas.spicedata import MeasurementError, column, print_figure, read_wrdata

from . import extract

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "tetrel.va"
DECKS = ROOT / "model" / "decks"
BENCHES = ROOT / "bench"
CELLS = ROOT / "cells"
LDO_INCLUDE = ".include ../cells/tetrel_ldo.spice"
POINTS = [(cload, iload) for cload in ("10p", "1n", "100n", "1u") for iload in ("0.1m", "1m", "10m")]
TABLE_LOADS = (0.1e-3, 0.5e-3, 1e-3, 5e-3, 10e-3)
ZOUT_LOAD = {"cload": "100p", "iload": "1m"}
TIMEOUT = 900
WORKERS = 3
SETTLE_FIRST = "tran 1u 0.6m uic"
SETTLE_LAST = "source settled.sp"

MODEL_WRAPPERS = """\
.subckt tetrel_core_model VIN VOUT SNS VREF VSS PG_DRV PG A_SHIFT GM5 SM5
nmodel VIN VOUT SNS VREF VSS PG_DRV PG A_SHIFT GM5 SM5 A E VSET M FB tetrel_va
xfvf M tetrel_mirror_node
.ends tetrel_core_model

* the mirror node under its name in the transistor netlist, for the loop bench's stage probe
.subckt tetrel_mirror_node P
vm m P 0
.ends tetrel_mirror_node

.subckt tetrel_ldo_open VIN VOUT SNS VREF VSS PG_DRV PG A_SHIFT GM5 SM5
xcore VIN VOUT SNS VREF VSS PG_DRV PG A_SHIFT GM5 SM5 tetrel_core_model
.ends tetrel_ldo_open

.subckt tetrel_ldo VIN VOUT SNS VREF VSS
xldo VIN VOUT SNS VREF VSS PG PG A_SHIFT A_SHIFT VOUT tetrel_ldo_open
.ends tetrel_ldo
"""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]), "vref": float(os.environ["SIGNOFF_VREF"])}


def without_includes(path):
    return "\n".join(line for line in path.read_text().splitlines() if not line.lower().startswith(".include"))


def transistor_ldo():
    return ".include cells.spice\n" + without_includes(CELLS / "tetrel_core.spice") + "\n" + \
        without_includes(CELLS / "tetrel_ldo.spice") + "\n"


def model_card(parameters):
    lines = [".model tetrel_va tetrel"]
    lines += [f"+ {name}={value:.8g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


def model_ldo(parameters):
    return model_card(parameters) + "\n" + MODEL_WRAPPERS


def build(folder):
    target = folder / "tetrel.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}, see {folder / 'openvaf.log'}")
    return target


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = str(text)
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def hints(text, state):
    """Nodesets at the model's regulated state, for the deck's hierarchy."""
    core, gate, shift = ("xldo.xcore", "pg", "a") if "tetrel_ldo_open" in text else \
        ("xldo.xldo.xcore", "xldo.pg", "xldo.a_shift")
    values = {"vout": state["vout"], gate: state["pg"], shift: state["gm5"], f"{core}.a": state["a"],
              f"{core}.e": state["e"], f"{core}.vset": state["vset"], f"{core}.m": state["m"]}
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items()) + "\n"


def without_settling(text):
    """The model has no start-up circuit and finds its operating point directly."""
    lines = text.splitlines()
    try:
        first = next(k for k, line in enumerate(lines) if line.strip() == SETTLE_FIRST)
        last = next(k for k, line in enumerate(lines) if line.strip() == SETTLE_LAST)
    except StopIteration:
        raise MeasurementError("the deck has no settling transient to take out") from None
    return "\n".join(lines[:first] + lines[last + 1:]) + "\n"


def from_operating_point(text):
    """Load step on the model: supply on from the start and the run begun from its operating point."""
    ramp = "pwl(0 0 10u {vdd})"
    if ramp not in text or " uic" not in text:
        raise MeasurementError("the load-step deck no longer has its supply ramp")
    return text.replace(ramp, "{vdd}").replace(" uic", "")


def write_run(folder, deck_text, ldo_text, header, params=None, osdi=None, netlist=None):
    """One run folder: header, cells or model, and the deck as run.sp."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    if netlist is not None:
        shutil.copy(netlist, folder / "cells.spice")
    (folder / "ldo.spice").write_text(ldo_text)
    if LDO_INCLUDE not in deck_text:
        raise MeasurementError("a bench deck no longer includes the regulator as expected")
    settings = "" if not params else ".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n"
    deck_text = deck_text.replace(LDO_INCLUDE, ".include header.spice\n.include ldo.spice\n" + settings)
    (folder / "run.sp").write_text(deck_text)
    if osdi is not None:
        (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    return folder


def ngspice(folder, deck="run.sp", timeout=TIMEOUT):
    extract.ngspice(folder, deck, folder / "run.log", timeout)


def zout_at(folder, frequency):
    table = read_wrdata(folder / "zout.txt")
    return signals.magnitude_at(column(table, "frequency"), column(table, "v(vout)"), frequency)


class Regulator:
    """Runs the bench decks on the transistors or on the model."""

    def __init__(self, name, folder, header, ldo_text, netlist=None, state=None):
        self.name, self.folder, self.header, self.ldo_text = name, folder, header, ldo_text
        self.netlist, self.state = netlist, state
        self.osdi = None if state is None else folder / "tetrel.osdi"

    def deck(self, path):
        text = path.read_text()
        return text if self.osdi is None else without_settling(text)

    def run(self, label, text, params=None):
        if self.state is not None:
            load = spice_value(params["iload"]) if params else 0.0
            text = text.replace(LDO_INCLUDE, LDO_INCLUDE + "\n" + hints(text, self.state(load)))
        folder = write_run(self.folder / self.name / label, text, self.ldo_text, self.header, params, self.osdi,
                           self.netlist)
        ngspice(folder)
        return folder

    def load_step(self):
        text = (BENCHES / "load_step.sp").read_text()
        if self.osdi is not None:
            text = from_operating_point(text)
        return step_undershoot(self.run("load_step", text))

    def zout(self):
        folder = self.run("zout", self.deck(DECKS / "zout.sp"), ZOUT_LOAD)
        check_operating_point(folder)
        return {frequency: zout_at(folder, frequency) for frequency in (1e3, 100e3)}

    def margins(self, cload, iload):
        label = f"loop_{cload}_{iload}"
        return loop_margins(self.run(label, self.deck(BENCHES / "loop.sp"), {"cload": cload, "iload": iload}))


def operating_points(folder, header, parameters, osdi, loads, state):
    rows = []
    for load in loads:
        run = folder / f"op_{load * 1e3:g}m"
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(header, run / "header.spice")
        (run / "ldo.spice").write_text(model_ldo(parameters))
        (run / "operating.spice").write_text(f".param iop={load:g}\n" + hints("", state(load)))
        shutil.copy(DECKS / "model_op.sp", run / "model_op.sp")
        (run / ".spiceinit").write_text(f"osdi {osdi}\n")
        ngspice(run, "model_op.sp", timeout=120)
        table = read_wrdata(run / "model_op.txt")
        row = {"iload": load}
        row["vout"] = float(column(table, "v(vout)")[0])
        for name in ("a", "e", "vset", "gm5", "pg", "m", "vin"):
            row[name] = float(column(table, name)[0])
        rows.append(row)
    return rows


def parameters(env):
    """Block simulations at this corner and the model parameters fitted to them."""
    folder, header, netlist, vdd = env["folder"], env["header"], env["netlist"], env["vdd"]
    ut = extract.thermal_voltage(env["temp"])
    blocks = folder / "blocks"
    run = lambda deck, operating=None: extract.simulate(deck, blocks / Path(deck).stem, header, netlist, operating)

    values = extract.bias(run("bias.sp"))
    operating = dict(values, vset_op=0.5, a_op=0.6, gm5_op=0.6, pg_op=vdd - 0.8, e_op=0.9)
    params = {}
    params.update(extract.divider(run("div.sp")))
    params.update(extract.compensation(run("comp.sp")))
    params.update(extract.error_amplifier(run("ea.sp", operating), env["vref"], operating["e_op"], vdd))
    params.update(extract.gate_buffer(run("gbuf.sp", operating), vdd))
    params.update(extract.pass_device(run("pass.sp", operating), vdd, ut))
    params.update(extract.fvf(run("fvf.sp", operating), vdd, ut))
    params["rsh"] = extract.SHIFT_RESISTOR * (params["rdt"] + params["rdb"]) / extract.DIVIDER_RESISTANCE
    params["csh"] = extract.SHIFT_CAPACITOR
    params["vsh"] = extract.SHIFT_GUESS

    osdi = build(folder)
    for _ in range(2):
        point = operating_points(folder / "model_op", header, params, osdi, (1e-3,), state(params, env))[0]
        operating.update(vset_op=point["vset"], a_op=point["a"], gm5_op=point["gm5"], pg_op=point["pg"],
                         e_op=point["e"])
        caps, shift = extract.fvf_capacitances(run("fvf_ac.sp", operating), params, ut)
        params.update(caps)
        params["vsh"] = shift - operating["a_op"]
    params.update(extract.pass_capacitances(run("pass_ac.sp", operating)))
    params.update(extract.ea_capacitance(run("ea_ac.sp", operating)))
    (folder / "parameters.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return params, osdi


def state(params, env):
    """The model's regulated node voltages against load current, for its dc search."""
    ut = extract.thermal_voltage(env["temp"])
    return lambda load: extract.regulated_state(params, env["vdd"], load, ut)


def write_csv(path, rows):
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def load_table(env, params, osdi):
    """Operating point and small-signal values of the model against load current."""
    ut = extract.thermal_voltage(env["temp"])
    rows = [dict(point, **extract.small_signal(params, point, ut)) for point in
            operating_points(env["folder"] / "model_op", env["header"], params, osdi, TABLE_LOADS, state(params, env))]
    write_csv(env["folder"] / "load_table.csv", rows)
    return rows


def fitted(env):
    params, osdi = parameters(env)
    rows = load_table(env, params, osdi)
    # the mirror is read at full load, where the bleed is a small part of its input
    print_figure("mirror_gain", rows[-1]["mirror_gain"])
    for name in ("gm_c_s", "gm5_s", "f_mirror_hz", "f_pg_hz", "gm_pass_s"):
        print_figure(f"{name.rsplit('_', 1)[0]}_span", rows[-1][name] / rows[0][name])


def compare(env):
    folder = env["folder"]
    params, osdi = parameters(env)
    load_table(env, params, osdi)

    model = Regulator("model", folder, env["header"], model_ldo(params), state=state(params, env))
    transistors = Regulator("transistors", folder, env["header"], transistor_ldo(), netlist=env["netlist"])

    # the decks run side by side, each ngspice on one thread; signoff starts the command benches
    # after the deck benches, so the cores are free by then
    sides = {"model": model, "transistors": transistors}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        steps = {name: pool.submit(side.load_step) for name, side in sides.items()}
        impedances = {name: pool.submit(side.zout) for name, side in sides.items()}
        loops = {(point, name): pool.submit(side.margins, *point) for point in POINTS for name, side in sides.items()}
        undershoot = {name: job.result() for name, job in steps.items()}
        impedance = {name: job.result() for name, job in impedances.items()}
        margins = {key: job.result() for key, job in loops.items()}

    print_figure("undershoot_mv", undershoot["model"])
    print_figure("undershoot_transistor_mv", undershoot["transistors"])
    print_figure("undershoot_error_pct", 100 * abs(undershoot["model"] / undershoot["transistors"] - 1))
    for frequency, label in ((1e3, "1k"), (100e3, "100k")):
        print_figure(f"zout_{label}_ohm", impedance["model"][frequency])
        print_figure(f"zout_{label}_transistor_ohm", impedance["transistors"][frequency])

    rows = []
    for cload, iload in POINTS:
        row = {"cload": cload, "iload": iload}
        for name in sides:
            for loop_name, (margin, crossover) in margins[((cload, iload), name)].items():
                row[f"pm_{loop_name}_{name}_deg"] = margin
                row[f"fc_{loop_name}_{name}_hz"] = crossover
        rows.append(row)
    write_csv(folder / "margins.csv", rows)
    for row in rows:
        load = spice_value(row["iload"])
        point = f"{row['cload']}_" + (f"{load * 1e6:g}u" if load < 1e-3 else f"{load * 1e3:g}m")
        for loop_name in ("outer", "shunt"):
            print_figure(f"pm_{loop_name}_{point}_deg", row[f"pm_{loop_name}_model_deg"])
            print_figure(f"pm_{loop_name}_{point}_transistor_deg", row[f"pm_{loop_name}_transistors_deg"])
    for loop_name in ("outer", "shunt"):
        model_pm = np.array([row[f"pm_{loop_name}_model_deg"] for row in rows])
        transistor_pm = np.array([row[f"pm_{loop_name}_transistors_deg"] for row in rows])
        print_figure(f"pm_{loop_name}_worst_deg", float(model_pm.min()))
        print_figure(f"pm_{loop_name}_transistor_worst_deg", float(transistor_pm.min()))
        print_figure(f"pm_{loop_name}_difference_deg", float(np.max(np.abs(model_pm - transistor_pm))))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        env = environment()
        if argv == ["fit"]:
            fitted(env)
        elif argv == ["map"]:
            from . import stability
            stability.run(env, parameters, lambda params: Regulator(
                "map", env["folder"], env["header"], model_ldo(params), state=state(params, env)))
        elif not argv:
            compare(env)
        else:
            raise MeasurementError(f"unknown mode {' '.join(argv)}")
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

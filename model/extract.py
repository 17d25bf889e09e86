"""Block simulations and the parameters of the regulator model that they give."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from meas.post import E_BELOW_INPUT, E_FLOOR
from meas.spicedata import MeasurementError, column, read_wrdata

from . import fit

DECKS = Path(__file__).parent / "decks"
BOLTZMANN_OVER_Q = 8.617333e-5
SHIFT_RESISTOR = 109e3
SHIFT_CAPACITOR = 3.6e-12
SHIFT_GUESS = 0.11
DIVIDER_RESISTANCE = 120e3
FLOOR_A = 0.1
SINK_KNEE = 0.05
PASS_LOW, PASS_HIGH = 30e-6, 50e-3
REPLICA_LOW, REPLICA_HIGH = 1e-6, 1e-3
CONTROL_LOW, CONTROL_HIGH = 1e-6, 3e-4
DRIVE_LOW, DRIVE_HIGH = 0.3e-6, 1e-3
BAND = (1e4, 1e6)
LAW_KEYS = {"k": "k", "vt": "vt", "n": "n", "lam": "lam", "alpha": "al", "sigma": "sg"}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def simulate(deck, folder, header, netlist, operating=None, timeout=300):
    """Run one block deck in its own folder with the corner's header and the cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(netlist, folder / "cells.spice")
    if operating is not None:
        values = " ".join(f"{name}={value:.9g}" for name, value in operating.items())
        (folder / "operating.spice").write_text(f".param {values}\n")
    shutil.copy(DECKS / deck, folder / deck)
    ngspice(folder, deck, folder / (Path(deck).stem + ".log"), timeout)
    return folder


def ngspice(folder, deck, log, timeout):
    """One batch run, one thread; a crash, a time-out or an error in the log fails."""
    with log.open("w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{folder / deck}: ngspice ran longer than {timeout} s") from None
    if result.returncode != 0 or failed(log.read_text(errors="replace")):
        raise MeasurementError(f"{folder / deck}: ngspice failed, see {log}")


def failed(log_text):
    return re.search(r"^\s*error\b|\berror:", log_text, re.IGNORECASE | re.MULTILINE) is not None


def data(folder, name):
    path = Path(folder) / name
    return read_wrdata(path), path


def bias(folder):
    table, path = data(folder, "bias.txt")
    time = column(table, "time", path)
    late = time > 0.8 * time[-1]
    values = {}
    for name in ("nbias", "pbias"):
        trace = column(table, f"v({name})", path)[late]
        if np.ptp(trace) > 1e-3:
            raise MeasurementError(f"{path}: {name} has not settled ({np.ptp(trace):.3g} V over the last fifth)")
        values[name] = float(trace[-1])
    return values


def divider(folder):
    table, path = data(folder, "div.txt")
    current = -float(column(table, "isns", path)[0])
    feedback = float(column(table, "v(fb)", path)[0])
    if not 0 < feedback < 1.2 or current <= 0:
        raise MeasurementError(f"{path}: divider reads fb {feedback:.4g} V at {current:.3g} A")
    return {"rdt": (1.2 - feedback) / current, "rdb": feedback / current}


def compensation(folder):
    table, path = data(folder, "comp_a.txt")
    admittance = -column(table, "ia", path)
    guess = {"ra": 71e3, "ca": 1e-12, "rz1": 1.9e3, "cc1": 60e-12, "rz2": 7.5e3, "cc2": 80e-12}
    values = fit.fit_ladder(column(table, "frequency", path), admittance, guess)
    table, path = data(folder, "comp_pg.txt")
    values["cp"] = fit.capacitance(column(table, "frequency", path), -column(table, "ipg", path))
    return values


def error_amplifier(folder, vref, e_op, vdd):
    table, path = data(folder, "ea_dc.txt")
    output = column(table, "v(e)", path)
    window = (output >= E_FLOOR) & (output <= vdd - E_BELOW_INPUT)
    values = fit.fit_transconductor(vref - column(table, "v(fb)", path)[window], output[window],
                                    column(table, "ie", path)[window], e_op)
    return {"imax": values["imax"], "gm_ea": values["gm"], "vos": values["vos"],
            "rout_ea": values["rout"], "ve0": e_op}


def gate_buffer(folder, vdd):
    table, path = data(folder, "gbuf_dc.txt")
    vset = column(table, "v(vset)", path)
    e = column(table, "v(e)", path)
    load = column(table, "iout", path)
    usable = (vset > 0.2) & (e < vdd - 0.2)
    if usable.sum() < 10:
        raise MeasurementError(f"{path}: too few points with the follower in its linear range")
    matrix = np.column_stack([e[usable], np.ones(usable.sum()), -load[usable]])
    (kb, vb0, rb), *_ = np.linalg.lstsq(matrix, vset[usable], rcond=None)
    residual = vset[usable] - matrix @ np.array([kb, vb0, rb])
    if np.sqrt(np.mean(residual ** 2)) > 5e-3 or rb <= 0:
        raise MeasurementError(f"{path}: the follower is not linear in e and load (rb {rb:.3g})")
    return {"kb": float(kb), "vb0": float(vb0), "rb": float(rb)}


def pass_device(folder, vdd, ut):
    table, path = data(folder, "pass_dc.txt")
    gate, drain = column(table, "v(pg)", path), column(table, "v(vout)", path)
    vsg, vsd = vdd - gate, vdd - drain
    current = column(table, "ip", path)
    used = (vsg > 0) & (np.abs(vsd - (vdd - 1.2)) <= 0.3) & (vsd >= 0.1) & (current > PASS_LOW) & (current < PASS_HIGH)
    law = fit.fit_mos(vsg[used], vsd[used], current[used], ut)
    replica = column(table, "ir", path)
    lit = (vsg > 0) & (replica > REPLICA_LOW) & (replica < REPLICA_HIGH)
    model = fit.mos_current(vsg[lit], vsg[lit], ut=ut, **law)
    kr = float(np.exp(np.mean(np.log(replica[lit] / model))))
    spread = np.std(np.log(replica[lit] / model))
    if spread > 0.1:
        raise MeasurementError(f"{path}: the replica does not follow the pass law ({spread:.3g} rms)")
    values = renamed(law, "p")
    values["kr"] = kr
    return values


def renamed(law, suffix):
    return {f"{LAW_KEYS[name]}_{suffix}": value for name, value in law.items() if name in LAW_KEYS}


def fvf(folder, vdd, ut):
    values = {}

    table, path = data(folder, "fvf_a.txt")
    node_a, vset, current = column(table, "v-sweep", path), column(table, "v(vset)", path), column(table, "ia", path)
    off = np.isclose(vset, vset.max())
    sink = -current[off]
    a_off = node_a[off]
    usable = a_off >= FLOOR_A
    law = fit.fit_sink(a_off[usable], sink[usable])
    values.update({"ib": law["isat"], "vk_b": law["vk"], "lam_b": law["lam"]})
    sink_at = np.interp(node_a, a_off, sink)
    control = current + sink_at
    on = (vset <= vdd) & (control > CONTROL_LOW) & (control < CONTROL_HIGH) & (node_a >= FLOOR_A) & (node_a <= 1.1) \
        & (1.2 - vset > 0)
    values.update(renamed(fit.fit_mos(1.2 - vset[on], 1.2 - node_a[on], control[on], ut), "c"))

    table, path = data(folder, "fvf_m5.txt")
    gate, source = column(table, "v-sweep", path), column(table, "v(vout)", path)
    mirror, current = column(table, "v(xdut.m)", path), column(table, "i5", path)
    on = (current > DRIVE_LOW) & (current < DRIVE_HIGH)
    values.update(renamed(fit.fit_mos(source[on] - gate[on], source[on] - mirror[on], current[on], ut), "5"))
    diode = fit.fit_diode_bleed(mirror[on], current[on], ut, knee=SINK_KNEE)
    values["ibl"] = diode.pop("ibl")
    values.update(renamed(diode, "7"))

    table, path = data(folder, "fvf_pg.txt")
    node_pg, mirror = column(table, "v-sweep", path), column(table, "v(xdut.m)", path)
    drive, current = column(table, "v(gm5)", path), column(table, "ipg", path)
    inside = (node_pg >= 0.3) & (node_pg <= vdd - 0.05)
    off = inside & np.isclose(drive, drive.max())
    matrix = np.column_stack([vdd - node_pg[off], -np.ones(off.sum())])
    (conductance, floor), *_ = np.linalg.lstsq(matrix, current[off], rcond=None)
    if conductance <= 0:
        raise MeasurementError(f"{path}: no resistive load at pg")
    values["rpg"], values["ifl"] = 1 / float(conductance), max(float(floor), 0.0)
    sink = (vdd - node_pg) * conductance - floor - current
    on = (node_pg >= 0.1) & (node_pg <= vdd) & (sink > 4 * DRIVE_LOW) & (sink < 4 * DRIVE_HIGH) \
        & ~np.isclose(drive, drive.max())
    values.update(renamed(fit.fit_mos(mirror[on], node_pg[on], sink[on], ut), "8"))
    return values


def law(values, suffix):
    """The MOS law parameters of one device of the model."""
    return {name: values[f"{key}_{suffix}"] for name, key in LAW_KEYS.items()}


def sink_current(values, v):
    """I_B at node a, as the model has it."""
    return values["ib"] * math.tanh(v / values["vk_b"]) * (1 + values["lam_b"] * v)


def mirror_input(values, vm, ut):
    """Current into the mirror node: the m7 diode and the bleed."""
    return float(fit.mos_current(vm, vm, ut=ut, **law(values, "7"))) + values["ibl"] * math.tanh(vm / SINK_KNEE)


def slope(function, x, step=1e-4):
    return (function(x + step) - function(x - step)) / (2 * step)


def mirror_conductance(values, vm, ut):
    return slope(lambda v: mirror_input(values, v, ut), vm)


def mirror_gain(values, vm, ut):
    """Current of m8 over that of m7 with both drains at the mirror voltage."""
    return float(fit.mos_current(vm, vm, ut=ut, **law(values, "8")) / fit.mos_current(vm, vm, ut=ut, **law(values, "7")))


def small_signal(values, point, ut):
    """Conductances and poles of the model at one operating point."""
    control, drive, passing = law(values, "c"), law(values, "5"), law(values, "p")
    vout, vin = point["vout"], point["vin"]
    current = lambda parameters, vgs, vds: float(fit.mos_current(vgs, vds, ut=ut, **parameters))
    vsg_c, vsd_c = vout - point["vset"], vout - point["a"]
    vsg_p, vsd_p = vin - point["pg"], vin - vout
    g_a = slope(lambda v: current(control, vsg_c, v), vsd_c) + slope(lambda v: sink_current(values, v), point["a"]) + 1 / values["ra"]
    g_m = mirror_conductance(values, point["m"], ut)
    g_pg = 1 / values["rpg"] + values["kr"] * slope(lambda v: current(passing, v, v), vsg_p) \
        + slope(lambda v: current(law(values, "8"), point["m"], v), point["pg"])
    c_pg = values["c_pgd"] + values["c_pg_pg"] + values["cp"]
    return {
        "gm_c_s": slope(lambda v: current(control, v, vsd_c), vsg_c),
        "r_a_ohm": 1 / g_a,
        "gm5_s": slope(lambda v: current(drive, v, vout - point["m"]), vout - point["gm5"]),
        "f_mirror_hz": g_m / (2 * math.pi * values["c_m"]),
        "f_pg_hz": g_pg / (2 * math.pi * c_pg),
        "gm_pass_s": slope(lambda v: current(passing, v, vsd_p), vsg_p),
        "mirror_gain": mirror_gain(values, point["m"], ut),
    }


def fvf_capacitances(folder, values, ut):
    table, path = data(folder, "fvf_op.txt")
    vm = float(column(table, "vm_op", path)[0])
    shift = float(column(table, "ash_op", path)[0])
    caps = {}
    for drive in ("a", "vset", "vout"):
        table, path = data(folder, f"fvf_drive_{drive}.txt")
        for node, current in (("a", "ia"), ("vset", "iset"), ("vout", "iout")):
            caps[f"c_{node}_{drive}"] = fit.capacitance(column(table, "frequency", path),
                                                       -column(table, current, path), BAND)
    for node in ("a", "vset", "vout"):
        if caps[f"c_{node}_{node}"] <= 0:
            raise MeasurementError(f"{folder}: the capacitance of {node} to its neighbours is not positive")
    table, path = data(folder, "fvf_ypg.txt")
    caps["c_pgd"] = fit.capacitance(column(table, "frequency", path), -column(table, "ipg", path), BAND)
    table, path = data(folder, "fvf_gm5.txt")
    frequency = column(table, "frequency", path)
    caps["c_g5"] = fit.capacitance(frequency, -column(table, "ig", path), BAND)
    pole = fit.fit_pole(frequency, column(table, "hm", path))["fp"]
    caps["c_m"] = mirror_conductance(values, vm, ut) / (2 * math.pi * pole)
    return caps, shift


def pass_capacitances(folder):
    table, path = data(folder, "pass_ac.txt")
    frequency = column(table, "frequency", path)
    values = {"c_pg_pg": fit.capacitance(frequency, -column(table, "ig", path), BAND),
              "c_out_pg": fit.capacitance(frequency, -column(table, "id", path), BAND)}
    table, path = data(folder, "pass_out.txt")
    frequency = column(table, "frequency", path)
    values["c_out_out"] = fit.capacitance(frequency, -column(table, "id", path), BAND)
    values["c_pg_out"] = fit.capacitance(frequency, -column(table, "ig", path), BAND)
    if min(values["c_pg_pg"], values["c_out_out"]) <= 0:
        raise MeasurementError(f"{path}: a pass-device capacitance is not positive ({values})")
    return values


def ea_capacitance(folder):
    table, path = data(folder, "ea_ac.txt")
    return {"c_e": fit.capacitance(column(table, "frequency", path), -column(table, "ie", path), (10, 1e4))}


def regulated_state(values, vdd, iload, ut):
    """Node voltages of the model in regulation, solved along the shunt loop from the pass device
    back to the follower; the model has no start-up circuit, so they seed its dc search."""
    current = lambda suffix, vgs, vds: float(fit.mos_current(vgs, vds, ut=ut, **law(values, suffix)))
    vout = 1.2
    divider = vout / (values["rdt"] + values["rdb"])
    root = lambda function, low, high: brentq(function, low, high, xtol=1e-7)
    try:
        vsg_p = root(lambda v: current("p", v, vdd - vout) - iload - divider, 0.0, vdd)
        pg = vdd - vsg_p
        sink = (vdd - pg) / values["rpg"] + values["kr"] * current("p", vsg_p, vsg_p) - values["ifl"]
        vm = root(lambda v: current("8", v, pg) - sink, 0.0, vdd)
        drive = mirror_input(values, vm, ut)
        vsg_5 = root(lambda v: current("5", v, vout - vm) - drive, 0.0, vout)
        gate = vout - vsg_5
        a = gate - values["vsh"]
        load_a = sink_current(values, a) + a / values["ra"]
        vsg_c = root(lambda v: current("c", v, vout - a) - load_a, 0.0, vout)
    except ValueError:
        raise MeasurementError(f"the model has no regulated state with {iload:g} A at {vdd:g} V") from None
    vset = vout - vsg_c
    return {"vout": vout, "pg": pg, "m": vm, "gm5": gate, "a": a, "vset": vset,
            "e": (vset - values["vb0"]) / values["kb"]}

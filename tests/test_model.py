import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, extract, fit, map as stability_map, stability
from meas.spicedata import MeasurementError

UT = extract.thermal_voltage(27)
CASES = Path(__file__).parent / "cases"


def write_columns(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_divider_gives_both_resistors(tmp_path):
    write_columns(tmp_path / "div.txt", ["sns", "isns", "v(fb)"], [[1.2, -1.2 / 150e3, 1.2 * 70 / 150]])
    values = extract.divider(tmp_path)
    assert values["rdt"] == pytest.approx(80e3, rel=1e-6)
    assert values["rdb"] == pytest.approx(70e3, rel=1e-6)


def test_divider_refuses_a_missing_or_garbled_output(tmp_path):
    with pytest.raises(MeasurementError):
        extract.divider(tmp_path)
    (tmp_path / "div.txt").write_text("sns isns v(fb)\n1.2 nan 0.6\n")
    with pytest.raises(MeasurementError):
        extract.divider(tmp_path)
    write_columns(tmp_path / "div.txt", ["sns", "isns", "v(fb)"], [[1.2, 1e-5, 0.6]])
    with pytest.raises(MeasurementError, match="divider"):
        extract.divider(tmp_path)


def buffer_table(path, law):
    rows = []
    for load in (-2e-6, -1e-6, 0.0, 1e-6, 2e-6):
        for e in np.arange(0.3, 1.72, 0.02):
            rows.append([e, law(e, load), e, load])
    write_columns(path, ["v-sweep", "v(vset)", "v(e)", "iout"], rows)


def test_gate_buffer_gives_gain_shift_and_output_resistance(tmp_path):
    buffer_table(tmp_path / "gbuf_dc.txt", lambda e, load: 0.84 * e - 0.012 - 4.3e3 * load)
    values = extract.gate_buffer(tmp_path, 1.8)
    assert values["kb"] == pytest.approx(0.84, rel=1e-6)
    assert values["vb0"] == pytest.approx(-0.012, abs=1e-9)
    assert values["rb"] == pytest.approx(4.3e3, rel=1e-6)


def test_gate_buffer_refuses_a_bent_follower(tmp_path):
    buffer_table(tmp_path / "gbuf_dc.txt", lambda e, load: 0.5 * e * e - 4.3e3 * load)
    with pytest.raises(MeasurementError, match="linear"):
        extract.gate_buffer(tmp_path, 1.8)


def test_mirror_gain_is_the_ratio_of_two_laws():
    law = {"k": 3e-5, "vt": 0.7, "n": 1.1, "lam": 0.2, "alpha": 1.4, "sigma": 0.0}
    values = {f"{key}_7": law[name] for name, key in
              (("k", "k"), ("vt", "vt"), ("n", "n"), ("lam", "lam"), ("alpha", "al"), ("sigma", "sg"))}
    values.update({name.replace("_7", "_8"): value for name, value in values.items()})
    values["k_8"] = 3.5 * values["k_7"]
    assert extract.mirror_gain(values, 0.65, UT) == pytest.approx(3.5, rel=1e-9)
    values["vt_8"] = values["vt_7"] - 0.01
    assert extract.mirror_gain(values, 0.65, UT) > 3.5


def test_a_log_error_is_found_and_a_title_is_not():
    assert extract.failed("Circuit: model block: error amplifier\nNote: done\n") is False
    assert extract.failed("Error: no such vector v(xdut.m)\n") is True
    assert extract.failed("  ERROR: fatal error in ngspice, exit(1)\n") is True


def test_the_model_deck_loses_only_its_settling_transient():
    text = (bench.BENCHES / "loop.sp").read_text()
    trimmed = bench.without_settling(text)
    assert bench.SETTLE_FIRST not in trimmed and bench.SETTLE_LAST not in trimmed
    assert "alter vouter ac = 1" in trimmed and "op" in trimmed.split()
    with pytest.raises(MeasurementError, match="settling"):
        bench.without_settling(trimmed)


def test_the_model_load_step_starts_from_its_operating_point():
    text = bench.from_operating_point((bench.BENCHES / "load_step.sp").read_text())
    assert "uic" not in text and "pwl(0 0 10u" not in text
    with pytest.raises(MeasurementError, match="ramp"):
        bench.from_operating_point(text)


def test_hints_follow_the_deck_hierarchy():
    state = {"vout": 1.2, "pg": 0.82, "gm5": 0.7, "a": 0.6, "e": 0.9, "vset": 0.7, "m": 0.65}
    assert "v(xldo.xcore.a)=0.6" in bench.hints("xldo vin vout sns vref 0 pg pg a gm5 sm5 tetrel_ldo_open", state)
    closed = bench.hints("xldo vin vout vout vref 0 tetrel_ldo", state)
    assert "v(xldo.xldo.xcore.a)=0.6" in closed and "v(xldo.pg)=0.82" in closed and "v(xldo.a_shift)=0.7" in closed


def test_regulated_state_meets_every_node_equation():
    values = json.loads((CASES / "model_parameters.json").read_text())
    ut = extract.thermal_voltage(-40)
    current = lambda suffix, vgs, vds: float(fit.mos_current(vgs, vds, ut=ut, **extract.law(values, suffix)))
    for load in (0.1e-3, 10e-3):
        state = extract.regulated_state(values, 1.62, load, ut)
        vout = state["vout"]
        passing = current("p", 1.62 - state["pg"], 1.62 - vout)
        assert passing == pytest.approx(load + vout / (values["rdt"] + values["rdb"]), rel=1e-6)
        replica = values["kr"] * current("p", 1.62 - state["pg"], 1.62 - state["pg"])
        sink = current("8", state["m"], state["pg"]) + values["ifl"]
        assert sink == pytest.approx((1.62 - state["pg"]) / values["rpg"] + replica, rel=1e-6)
        drive = current("5", vout - state["gm5"], vout - state["m"])
        assert drive == pytest.approx(current("7", state["m"], state["m"])
                                      + values["ibl"] * math.tanh(state["m"] / extract.SINK_KNEE), rel=1e-6)
        assert state["gm5"] - state["a"] == pytest.approx(values["vsh"])
        assert state["vset"] == pytest.approx(values["kb"] * state["e"] + values["vb0"])
    light, heavy = (extract.regulated_state(values, 1.62, load, ut) for load in (0.1e-3, 10e-3))
    assert heavy["pg"] < light["pg"] and heavy["a"] < light["a"]


def test_regulated_state_refuses_a_load_the_pass_device_cannot_carry():
    values = json.loads((CASES / "model_parameters.json").read_text())
    with pytest.raises(MeasurementError, match="no regulated state"):
        extract.regulated_state(values, 1.62, 10.0, extract.thermal_voltage(-40))


def test_transistor_wrappers_keep_the_hierarchy_and_drop_their_includes():
    text = bench.transistor_ldo()
    assert text.startswith(".include cells.spice\n")
    assert text.count(".include") == 1
    for name in ("tetrel_core", "tetrel_ldo_open", "tetrel_ldo"):
        assert f".subckt {name} " in text


def test_the_map_grid_is_dense_enough():
    decades = np.log10(stability.CAPACITANCES[-1] / stability.CAPACITANCES[0])
    assert stability.CAPACITANCES[0] == pytest.approx(10e-12)
    assert stability.CAPACITANCES[-1] == pytest.approx(1e-6)
    assert (len(stability.CAPACITANCES) - 1) / decades >= 10
    assert stability.CURRENTS[0] == pytest.approx(0.1e-3) and stability.CURRENTS[-1] == pytest.approx(10e-3)


def map_row(corner, iload, cload, outer, shunt, failure=""):
    return {"corner": corner, "temp_c": 27, "iload_a": iload, "cload_f": cload, "pm_outer_deg": outer,
            "pm_shunt_deg": shunt, "fc_outer_hz": 3e3, "fc_shunt_hz": 1e6, "failure": failure}


def write_map(folder, corner, rows, fields=stability.FIELDS):
    path = folder / "spec" / "map" / corner / "map.csv"
    path.parent.mkdir(parents=True)
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def test_map_collects_corners_and_finds_the_worst_in_both_orders(tmp_path):
    write_map(tmp_path, "tt", [map_row("tt", 1e-4, 1e-11, 80, 30), map_row("tt", 1e-3, 1e-11, 60, 50)])
    write_map(tmp_path, "ff", [map_row("ff", 1e-4, 1e-11, 85, 40), map_row("ff", 1e-3, 1e-11, 70, 20)])
    rows, missing = stability_map.collect(tmp_path, ["tt", "ff", "ss"])
    assert missing == ["ss"]
    assert (stability_map.worst(rows, "outer")["corner"], stability_map.worst(rows, "shunt")["corner"]) == ("tt", "ff")
    rows.reverse()
    assert stability_map.worst(rows, "outer")["pm_outer_deg"] == "60"


def test_map_grid_takes_the_lowest_margin_and_keeps_failures_visible(tmp_path):
    rows = [map_row("tt", 1e-4, 1e-11, 80, 30), map_row("ff", 1e-4, 1e-11, 70, 50),
            map_row("ss", 1e-4, 2e-11, math.nan, math.nan, "no unity crossing")]
    rows = [{name: str(value) for name, value in row.items()} for row in rows]
    currents, capacitances, values = stability_map.grid(rows, "outer")
    assert values[0, 0] == 70 and math.isnan(values[0, 1])


def test_map_refuses_a_garbled_corner_and_an_empty_map(tmp_path):
    write_map(tmp_path, "tt", [map_row("tt", 1e-4, 1e-11, 80, 30)], fields=stability.FIELDS[:-1])
    with pytest.raises(MeasurementError, match="header"):
        stability_map.collect(tmp_path, ["tt"])
    with pytest.raises(MeasurementError, match="no point"):
        stability_map.worst([map_row("tt", 1e-4, 1e-11, "nan", "nan", "no operating point")], "outer")

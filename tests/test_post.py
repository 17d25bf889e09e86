import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import post, runcheck
from meas.spicedata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run(args, env):
    return subprocess.run([sys.executable, "-m", "meas.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_missing_run_folder_fails():
    result = run(["dc"], {"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


def leaf_netlist(extra=""):
    """The configuration's leaves, each drawn one as extracted, with extra lines in tetrel_pass."""
    cells, drawn = runcheck.leaves()
    text = ""
    for cell in cells:
        if cell in drawn:
            text += f"* {cell}, extracted by Magic\n.subckt {cell} a\nX0 a a a a sky130_fd_pr__pfet_01v8\n"
            text += "Cw0 a untied_substrate 2.8e-15\nRsubstrate untied_substrate 0 1m\n"
        else:
            text += f".subckt {cell} a\nXm1 a a a a sky130_fd_pr__nfet_01v8\nCw_a a 0 1f\n"
        text += (extra if cell == "tetrel_pass" else "") + ".ends\n"
    return text


def write_run_folder(folder):
    (folder / "run.sp").write_text(".include parameters_fet_tt.spice\n")
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    (folder / "cells.spice").write_text(leaf_netlist())
    return {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}


def test_run_without_data_fails(tmp_path):
    result = run(["startup"], write_run_folder(tmp_path))
    assert result.returncode == 1
    assert "startup.txt" in result.stderr


def test_wrong_corner_and_ideal_element_fail(tmp_path):
    (tmp_path / "run.sp").write_text(".include parameters_fet_ff.spice\n")
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n")
    (tmp_path / "cells.spice").write_text(leaf_netlist("E1 a 0 a 0 1\n"))
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"}
    result = run(["dc"], env)
    assert result.returncode == 1 and "tt models" in result.stderr
    env.update(SIGNOFF_PROCESS="ff", SIGNOFF_TEMP="105")
    result = run(["dc"], env)
    assert result.returncode == 1 and "not a kit device" in result.stderr


def test_unknown_bench_is_a_usage_error():
    assert run(["nokit"], {"PATH": "/usr/bin:/bin"}).returncode == 2


def write_run(folder, name, time, vout):
    env = write_run_folder(folder)
    lines = [" time            v(vout)        "] + [f" {t:.9e}  {v:.9e}" for t, v in zip(time, vout)]
    (folder / name).write_text("\n".join(lines) + "\n")
    return env


def test_startup_that_rests_low_fails(tmp_path):
    time = np.linspace(0, 1e-3, 2001)
    vout = 0.3 * (1 - np.exp(-time / 20e-6))
    result = run(["startup"], write_run(tmp_path, "startup.txt", time, vout))
    assert result.returncode == 1 and "did not start" in result.stderr


def test_startup_settle_and_peak(tmp_path):
    time = np.linspace(0, 1e-3, 20001)
    vout = 1.2 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 40e-6))
    result = run(["startup"], write_run(tmp_path, "startup.txt", time, vout))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(40 * np.log(100), rel=2e-3)
    assert float(figures["peak_v"]) == pytest.approx(1.2, abs=1e-6)


def write_operating_point(folder, log_name, a=0.7, e=0.78, vset=0.64):
    write_run_folder(folder)
    (folder / "run.log").write_text((CASES / log_name).read_text())
    (folder / "op.txt").write_text(" v(vout) v(vin) a_op e_op vset_op\n"
                                   f" 1.2 1.8 {a} {e} {vset}\n")


def test_operating_point_from_dc_search_passes(tmp_path):
    write_operating_point(tmp_path, "op_direct.log")
    post.check_operating_point(tmp_path)


def test_operating_point_from_transient_fallback_fails(tmp_path):
    write_operating_point(tmp_path, "op_fallback.log")
    with pytest.raises(MeasurementError, match="transient fallback"):
        post.check_operating_point(tmp_path)


def test_operating_point_without_log_fails(tmp_path):
    write_operating_point(tmp_path, "op_direct.log")
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError, match="no run log"):
        post.check_operating_point(tmp_path)


@pytest.mark.parametrize("node, value, message", [
    ("a", 0.1, "sink's headroom"), ("a", 1.1, "vsd of mc"),
    ("e", 0.45, "v\\(e\\)"), ("e", 1.4, "v\\(e\\)"), ("vset", 0.25, "v\\(vset\\)")])
def test_operating_point_outside_its_windows_fails(tmp_path, node, value, message):
    write_operating_point(tmp_path, "op_direct.log", **{node: value})
    with pytest.raises(MeasurementError, match=message):
        post.check_operating_point(tmp_path)


def test_operating_point_without_node_voltages_fails(tmp_path):
    write_operating_point(tmp_path, "op_direct.log")
    (tmp_path / "op.txt").write_text(" v(vout)\n 1.2\n")
    with pytest.raises(MeasurementError, match="no column"):
        post.check_operating_point(tmp_path)


def test_dc_prints_headroom_and_sink(tmp_path):
    env = write_run_folder(tmp_path)
    time = np.linspace(0, 900e-6, 451)
    names = ["time", "v(vout)", "v(xldo.pg)", "v(xldo.xldo.xcore.vset)", "v(xldo.xldo.xcore.e)",
             "v(xldo.xldo.xcore.a)", "v(xldo.xldo.xcore.xstart.ss_deg)"]
    values = [time, np.full_like(time, 1.2), np.full_like(time, 1.1), np.full_like(time, 0.64),
              np.full_like(time, 0.78), np.full_like(time, 0.9), np.where(time > 840e-6, -3e-6, 1e-3)]
    lines = [" ".join(names)] + [" ".join(f"{column[k]:.9e}" for column in values) for k in range(time.size)]
    (tmp_path / "dc.txt").write_text("\n".join(lines) + "\n")
    result = run(["dc"], env)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["vsd_mc_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["va_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["sink_uv"] == pytest.approx(3, rel=1e-3)


def write_cells(folder, text):
    (folder / "cells.spice").write_text(text)
    return folder


def test_extracted_leaf_with_parasitics_is_accepted(tmp_path):
    runcheck.check_transistors(write_cells(tmp_path, leaf_netlist()))


@pytest.mark.parametrize("element", ["V1 a 0 1.2", "I1 a 0 1m", "E1 a 0 a 0 1", "G1 a 0 a 0 1m",
                                     "S1 a 0 a 0 sw", "B1 a 0 v=1", "R1 a 0 1k"])
def test_extracted_leaf_with_ideal_element_is_refused(tmp_path, element):
    with pytest.raises(MeasurementError, match="not a kit device"):
        runcheck.check_transistors(write_cells(tmp_path, leaf_netlist(element + "\n")))


def test_schematic_leaf_with_other_capacitor_is_refused(tmp_path):
    text = ".subckt tetrel_a a\nXm1 a a a a sky130_fd_pr__nfet_01v8\nC1 a 0 1p\n.ends\n"
    with pytest.raises(MeasurementError, match="not a wire load"):
        runcheck.check_transistors(write_cells(tmp_path, text), ["tetrel_a"], set())


def test_drawn_leaf_given_as_schematic_is_refused(tmp_path):
    text = ".subckt tetrel_a a\nXm1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n"
    with pytest.raises(MeasurementError, match="as a schematic"):
        runcheck.check_transistors(write_cells(tmp_path, text), ["tetrel_a"], {"tetrel_a"})


def test_missing_leaf_is_refused(tmp_path):
    text = ".subckt tetrel_a a\nXm1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n"
    with pytest.raises(MeasurementError, match="lacks tetrel_b"):
        runcheck.check_transistors(write_cells(tmp_path, text), ["tetrel_a", "tetrel_b"], set())


EDGES = (20e-6, 270e-6, 370e-6, 620e-6, 680e-6)
EDGES_TEXT = (CASES / "step_edges.txt").read_text()
SINK_NODE = "v(xldo.xldo.xcore.xstart.ss_deg)"


def step_trace(time, steps, start=1.2):
    """Output that ramps over 1 us from its held level by a peak deviation, then decays to a final
    level with a time constant; steps holds (edge, peak, tau, final)."""
    vout = np.full_like(time, start)
    held = start
    for edge, peak, tau, final in steps:
        after = time >= edge
        ramp = np.clip((time[after] - edge) / 1e-6, 0, 1)
        decay = np.exp(-np.clip(time[after] - edge - 1e-6, 0, None) / tau)
        vout[after] = np.where(ramp < 1, held + ramp * (final + peak - held), final + peak * decay)
        held = final
    return vout


def write_steps(folder, time, vout, sink, edges=EDGES_TEXT):
    env = write_run_folder(folder)
    lines = [f" time v(vout) {SINK_NODE}"] + [f" {t:.9e} {v:.9e} {s:.9e}" for t, v, s in zip(time, vout, sink)]
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    if edges is not None:
        (folder / "step_edges.txt").write_text(edges)
    return env


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_steps_dips_releases_and_settling(tmp_path, first, second):
    dips, rises, taus = (-0.15, -0.09), (0.10, 0.05), (4e-6, 2e-6)
    time = np.linspace(0, 740e-6, 37001)
    # the no-load segment rests 3 mV high, so the dip from 0 is measured from 1.203 V
    steps = [(EDGES[0], dips[first], taus[first], 1.2), (EDGES[1], rises[first], taus[second], 1.203),
             (EDGES[2], dips[second], taus[second], 1.2), (EDGES[3], 0.02, 1e-6, 1.2),
             (EDGES[4], rises[second], taus[first], 1.2)]
    vout = step_trace(time, steps)
    sink = np.where(np.abs(time - 380e-6) < 1e-6, 0.0265, 1e-6)
    figures = figures_of(run(["steps"], write_steps(tmp_path, time, vout, sink)))

    def settle(peak, tau, final=1.2):
        return 1e6 * (1e-6 + tau * np.log(abs(peak) / (0.01 * final)))

    expected_dips = {"from_100u": -1e3 * dips[first], "from_0": 3 - 1e3 * dips[second]}
    expected_peaks = {"from_10m": 1.203 + rises[first], "from_5m": 1.2 + rises[second]}
    expected_settles = {"from_100u": settle(dips[first], taus[first]),
                        "from_10m": settle(rises[first], taus[second], 1.203),
                        "from_0": settle(dips[second], taus[second]),
                        "from_5m": settle(rises[second], taus[first])}
    for name, value in expected_dips.items():
        assert figures[f"dip_{name}_mv"] == pytest.approx(value, rel=1e-3)
    assert figures["dip_mv"] == pytest.approx(max(expected_dips.values()), rel=1e-3)
    for name, value in expected_peaks.items():
        assert figures[f"release_{name}_v"] == pytest.approx(value, abs=1e-5)
    assert figures["release_peak_v"] == pytest.approx(max(expected_peaks.values()), abs=1e-5)
    for name, value in expected_settles.items():
        assert figures[f"settle_{name}_us"] == pytest.approx(value, rel=2e-3)
    assert figures["settle_us"] == pytest.approx(max(expected_settles.values()), rel=2e-3)
    assert figures["sink_peak_ua"] == pytest.approx(50, rel=1e-3)


def plain_steps(folder, **changes):
    time = np.linspace(0, 740e-6, 37001)
    steps = [(EDGES[0], -0.1, 5e-6, 1.2), (EDGES[1], 0.1, 5e-6, 1.2), (EDGES[2], -0.1, 5e-6, 1.2),
             (EDGES[3], 0.02, 5e-6, 1.2), (EDGES[4], 0.05, 5e-6, 1.2)]
    for index, step in changes.get("steps", {}).items():
        steps[index] = step
    vout = step_trace(time, steps, changes.get("start", 1.2))
    return write_steps(folder, time, vout, np.zeros_like(time), changes.get("edges", EDGES_TEXT))


def test_steps_from_plain_trace_passes(tmp_path):
    figures = figures_of(run(["steps"], plain_steps(tmp_path)))
    assert figures["dip_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["sink_peak_ua"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"steps": {0: (EDGES[0], -0.1, 200e-6, 1.2)}}, "before the edge at 270 us: not settled"),
    ({"steps": {4: (EDGES[4], 0.05, 200e-6, 1.2)}}, "end of the trace: not settled"),
    ({"start": 1.04, "steps": {0: (EDGES[0], -0.1, 5e-6, 1.04)}}, "rests at 1.04 V"),
    ({"edges": None}, "step_edges.txt is missing"),
    ({"edges": (CASES / "step_edges_garbled.txt").read_text()}, "not a list of times"),
    ({"edges": "20e-6 270e-6 370e-6 620e-6\n"}, "expected 5 in rising order"),
    ({"edges": "20e-6 370e-6 270e-6 620e-6 680e-6\n"}, "expected 5 in rising order"),
    ({"edges": "20e-6 270e-6 370e-6 620e-6 nan\n"}, "expected 5 in rising order")])
def test_steps_refuses_unsettled_or_garbled_input(tmp_path, changes, message):
    result = run(["steps"], plain_steps(tmp_path, **changes))
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert "=" not in result.stdout


def test_steps_refuses_missing_sink_nan_and_transient_fallback(tmp_path):
    env = plain_steps(tmp_path)
    text = (tmp_path / "steps.txt").read_text()
    (tmp_path / "steps.txt").write_text(text.replace(SINK_NODE, "v(sink)"))
    result = run(["steps"], env)
    assert result.returncode == 1 and "no column" in result.stderr
    lines = text.splitlines()
    lines[1000] = " ".join(lines[1000].split()[:2] + ["nan"])
    (tmp_path / "steps.txt").write_text("\n".join(lines) + "\n")
    result = run(["steps"], env)
    assert result.returncode == 1 and "nan" in result.stderr
    (tmp_path / "steps.txt").write_text(text)
    (tmp_path / "run.log").write_text((CASES / "op_fallback.log").read_text())
    result = run(["steps"], env)
    assert result.returncode == 1 and "transient fallback" in result.stderr
    assert "=" not in result.stdout


def write_load_step(folder, undershoot, rise, release="760e-6\n", recovery=3e-6):
    time = np.linspace(0, 820e-6, 41001)
    vout = step_trace(time, [(700e-6, -undershoot, recovery, 1.2), (760e-6, rise, 5e-6, 1.2)])
    env = write_run(folder, "load_step.txt", time, vout)
    (folder / "step_start.txt").write_text("700e-6\n")
    if release is not None:
        (folder / "release_start.txt").write_text(release)
    return env


@pytest.mark.parametrize("undershoot, rise", [(0.045, 0.06), (0.06, 0.045)])
def test_load_step_undershoot_and_release(tmp_path, undershoot, rise):
    figures = figures_of(run(["load_step"], write_load_step(tmp_path, undershoot, rise)))
    assert figures["undershoot_mv"] == pytest.approx(1e3 * undershoot, rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * rise, rel=1e-3)
    assert figures["release_peak_v"] == pytest.approx(1.2 + rise, abs=1e-5)


@pytest.mark.parametrize("release, recovery, message", [
    (None, 3e-6, "release_start.txt is missing"), ("7.6e-4 oops\n", 3e-6, "not a list of times"),
    ("760e-6 820e-6\n", 3e-6, "expected 1 in rising order"), ("760e-6\n", 200e-6, "not settled")])
def test_load_step_release_refuses_missing_or_unsettled_input(tmp_path, release, recovery, message):
    result = run(["load_step"], write_load_step(tmp_path, 0.045, 0.06, release, recovery))
    assert result.returncode == 1 and message in result.stderr, result.stderr

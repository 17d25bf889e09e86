import sys

import numpy as np

from . import signals
from .middlebrook import phase_margin, return_ratio, stage_lags
from .runcheck import checked_run_folder
from .spicedata import MeasurementError, column, print_figure, read_wrdata

NOMINAL_OUTPUT = 1.2
HEADROOM = 0.15
E_FLOOR, E_BELOW_INPUT = 0.5, 0.45
VSET_FLOOR = 0.3
TRANSIENT_OP = "Note: Transient op started"
SETTLE_BAND = 0.01
# a level that moves more than 1 mV in the 10 us before an edge is refused as not settled
LEVEL_WINDOW, LEVEL_FLAT = 10e-6, 1e-3
SINK_DEGENERATION = 530.0
SINK_NODE = "v(xldo.xldo.xcore.xstart.ss_deg)"
# edges of the steps bench in order, named by the load before them; the 10 mA to 5 mA edge
# only sets up the release from 5 mA
STEP_EDGES = (("from_100u", "dip"), ("from_10m", "release"), ("from_0", "dip"),
              (None, None), ("from_5m", "release"))
BLOCKS = {"ea": ".xea.", "divider": ".xdiv.", "fvf": ".xfvf.", "bias": ".xbias.",
          "buffer": ".xgbuf.", "compensation": ".xcomp.", "pass": ".xpass.",
          "start": ".xstart."}


def load(folder, name):
    path = folder / name
    return read_wrdata(path), path


def dc(folder):
    data, path = load(folder, "dc.txt")
    time = column(data, "time", path)
    end = time[-1]
    values = {}
    for figure, name in (("vout_v", "v(vout)"), ("pg_v", "v(xldo.pg)"),
                         ("vset_v", "v(xldo.xldo.xcore.vset)"), ("e_v", "v(xldo.xldo.xcore.e)"),
                         ("va_v", "v(xldo.xldo.xcore.a)")):
        values[figure] = signals.steady_value(time, column(data, name, path), end - 50e-6, end, flat=2e-3)
    _, sink = signals.window(time, column(data, "v(xldo.xldo.xcore.xstart.ss_deg)", path), end - 50e-6, end)
    print_figure("vout_v", values["vout_v"])
    print_figure("error_pct", 100 * abs(values["vout_v"] - NOMINAL_OUTPUT) / NOMINAL_OUTPUT)
    for figure in ("pg_v", "vset_v", "e_v", "va_v"):
        print_figure(figure, values[figure])
    print_figure("vsd_mc_v", values["vout_v"] - values["va_v"])
    print_figure("sink_uv", 1e6 * float(np.max(np.abs(sink))))


def check_dc_search(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no run log to show how the operating point was found")
    if TRANSIENT_OP in log.read_text(errors="replace"):
        raise MeasurementError("the operating point came from the transient fallback, not from the dc search")


def check_operating_point(folder):
    check_dc_search(folder)
    operating, path = load(folder, "op.txt")
    vout, vin, a, e, vset = (float(column(operating, name, path)[0])
                             for name in ("v(vout)", "v(vin)", "a_op", "e_op", "vset_op"))
    if abs(vout - NOMINAL_OUTPUT) > 0.03 * NOMINAL_OUTPUT:
        raise MeasurementError(f"the operating point has vout = {vout:.4g} V, not the regulated state")
    windows = (("v(a), the i_b sink's headroom", a, HEADROOM, vout),
               ("vsd of mc", vout - a, HEADROOM, vout),
               ("v(e)", e, E_FLOOR, vin - E_BELOW_INPUT),
               ("v(vset)", vset, VSET_FLOOR, vin))
    for name, value, low, high in windows:
        if not low <= value <= high:
            raise MeasurementError(f"the operating point has {name} = {value:.3g} V, outside {low:.3g} V to {high:.3g} V")


def loop_margins(folder):
    """Phase margin and crossover of the outer and the shunt loop."""
    check_operating_point(folder)
    margins = {}
    voltage, vpath = load(folder, "outer_v.txt")
    current, ipath = load(folder, "outer_i.txt")
    frequency = column(voltage, "frequency", vpath)
    if not np.allclose(frequency, column(current, "frequency", ipath)):
        raise MeasurementError("outer: the two injections use different frequencies")
    ratio = return_ratio(column(voltage, "x", vpath), column(voltage, "y", vpath),
                         column(current, "vinj", ipath))
    margins["outer"] = phase_margin(frequency, ratio)
    voltage, vpath = load(folder, "shunt_v.txt")
    ratio = -column(voltage, "y", vpath) / column(voltage, "x", vpath)
    margins["shunt"] = phase_margin(column(voltage, "frequency", vpath), ratio)
    return margins


def shunt_stages(folder, crossover):
    """Lag of each stage of the shunt loop at its crossover; they add up to 180 deg less the margin."""
    data, path = load(folder, "shunt_stages.txt")
    drive, mirror, gate, vout, a_core, a_shift = (column(data, name, path) for name in
                                                  ("drive", "m", "v(pg)", "v(vout)", "a_core", "a_shift"))
    responses = {"mirror": (mirror / drive, True), "pg": (gate / mirror, True), "output": (vout / gate, True),
                 "ladder": (a_core / vout, False), "shift": (a_shift / a_core, False)}
    return stage_lags(column(data, "frequency", path), responses, crossover)


def loop(folder):
    margins = loop_margins(folder)
    for loop_name, (margin, crossover) in margins.items():
        print_figure(f"pm_{loop_name}_deg", margin)
        print_figure(f"fc_{loop_name}_hz", crossover)
    for stage, lag in shunt_stages(folder, margins["shunt"][1]).items():
        print_figure(f"lag_{stage}_deg", lag)


def noise(folder):
    check_operating_point(folder)
    data, path = load(folder, "noise.txt")
    frequency = column(data, "frequency", path)
    total = signals.integrated_rms(frequency, column(data, "onoise_spectrum", path), 10, 100e3)
    print_figure("vn_uvrms", total * 1e6)
    names = [name for name in data if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    devices = [name for name in names if any(other.startswith((name + "_", name + ".")) for other in names)]
    for block, marker in BLOCKS.items():
        members = [name for name in devices if marker in name]
        power = sum(signals.integrated_rms(frequency, data[name], 10, 100e3) ** 2 for name in members)
        print_figure(f"vn_{block}_uvrms", np.sqrt(power) * 1e6)


def psrr(folder):
    check_operating_point(folder)
    data, path = load(folder, "psrr.txt")
    frequency = column(data, "frequency", path)
    ratio = column(data, "v(vout)", path) / column(data, "v(vin)", path)
    for figure, at in (("psrr_1k_db", 1e3), ("psrr_100k_db", 100e3)):
        print_figure(figure, -20 * np.log10(signals.magnitude_at(frequency, ratio, at)))


def read_times(folder, name, count):
    """Edge times that a deck wrote with echo, refused unless there are count of them, rising."""
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"{name} is missing")
    try:
        times = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise MeasurementError(f"{name}: not a list of times") from None
    if len(times) != count or not all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name}: found {path.read_text().strip()!r}, expected {count} in rising order")
    return times


def step_undershoot(folder):
    """Undershoot of the load step in millivolts."""
    data, path = load(folder, "load_step.txt")
    time = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    step = float((folder / "step_start.txt").read_text()) if (folder / "step_start.txt").is_file() else None
    if step is None:
        raise MeasurementError("step_start.txt is missing")
    return 1e3 * signals.undershoot(time, vout, step, 20e-6)


def step_release(folder):
    """Highest output after the load step's release, and its rise over the level held before."""
    data, path = load(folder, "load_step.txt")
    time = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    release, = read_times(folder, "release_start.txt", 1)
    level = signals.steady_value(time, vout, release - LEVEL_WINDOW, release, flat=LEVEL_FLAT)
    _, after = signals.window(time, vout, release, time[-1])
    peak = float(after.max())
    return peak, peak - level


def load_step(folder):
    print_figure("undershoot_mv", step_undershoot(folder))
    peak, rise = step_release(folder)
    print_figure("release_peak_v", peak)
    print_figure("overshoot_mv", 1e3 * rise)


def held_level(time, vout, edge, name):
    """Output held before an edge, refused unless it is settled and near 1.2 V."""
    try:
        level = signals.steady_value(time, vout, edge - LEVEL_WINDOW, edge, flat=LEVEL_FLAT)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    if abs(level - NOMINAL_OUTPUT) > 0.03 * NOMINAL_OUTPUT:
        raise MeasurementError(f"{name}: the output rests at {level:.4g} V, more than 3 % from {NOMINAL_OUTPUT} V")
    return level


def load_steps(time, vout, edges):
    """Dip or release peak and settling time of each step named in STEP_EDGES."""
    ends = list(edges[1:]) + [time[-1]]
    levels = [held_level(time, vout, edge, f"before the edge at {edge * 1e6:g} us") for edge in edges]
    levels.append(held_level(time, vout, ends[-1], "at the end of the trace"))
    results = {}
    for (name, kind), edge, end, final in zip(STEP_EDGES, edges, ends, levels[1:]):
        if name is None:
            continue
        keep = time <= end
        settle = signals.settle_time(time[keep], vout[keep], edge, final, SETTLE_BAND)
        if kind == "dip":
            results[name] = (kind, signals.undershoot(time, vout, edge, end - edge, LEVEL_WINDOW), settle)
        else:
            _, segment = signals.window(time, vout, edge, end)
            results[name] = (kind, float(segment.max()), settle)
    return results


def steps(folder):
    check_dc_search(folder)
    data, path = load(folder, "steps.txt")
    time = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    sink = column(data, SINK_NODE, path)
    edges = read_times(folder, "step_edges.txt", len(STEP_EDGES))
    results = load_steps(time, vout, edges)
    dips = {name: value for name, (kind, value, _) in results.items() if kind == "dip"}
    peaks = {name: value for name, (kind, value, _) in results.items() if kind == "release"}
    print_figure("dip_mv", 1e3 * max(dips.values()))
    for name, value in dips.items():
        print_figure(f"dip_{name}_mv", 1e3 * value)
    print_figure("release_peak_v", max(peaks.values()))
    for name, value in peaks.items():
        print_figure(f"release_{name}_v", value)
    print_figure("settle_us", 1e6 * max(settle for _, _, settle in results.values()))
    for name, (_, _, settle) in results.items():
        print_figure(f"settle_{name}_us", 1e6 * settle)
    _, sink = signals.window(time, sink, edges[0], time[-1])
    print_figure("sink_peak_ua", 1e6 * float(sink.max()) / SINK_DEGENERATION)


def quiescent(folder):
    data, path = load(folder, "quiescent.txt")
    time = column(data, "time", path)
    current = -column(data, "i(vsup)", path)
    end = time[-1]
    print_figure("iq_ua", 1e6 * signals.steady_value(time, current, end - 50e-6, end, flat=1e-6))


def started_value(time, vout, start, stop):
    """Steady output over the 50 us before stop, refused unless it lies within 3 % of 1.2 V."""
    final = signals.steady_value(time, vout, stop - 50e-6, stop, flat=2e-3)
    if abs(final - NOMINAL_OUTPUT) > 0.03 * NOMINAL_OUTPUT:
        raise MeasurementError(f"the output rests at {final:.4g} V, more than 3 % from {NOMINAL_OUTPUT} V: it did not start")
    _, part = signals.window(time, vout, start, stop)
    return final, float(part.max())


def startup(folder):
    data, path = load(folder, "startup.txt")
    time = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    final, peak = started_value(time, vout, 0.0, time[-1])
    print_figure("final_v", final)
    print_figure("peak_v", peak)
    print_figure("settle_us", 1e6 * signals.settle_time(time, vout, 10e-6, final, 0.01))


def startup_load(folder):
    data, path = load(folder, "startup_load.txt")
    time = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    short_start, short_end = 600e-6, 651e-6
    keep = time <= short_start
    final, peak = started_value(time[keep], vout[keep], 0.0, short_start)
    print_figure("final_v", final)
    print_figure("peak_v", peak)
    print_figure("settle_us", 1e6 * signals.settle_time(time[keep], vout[keep], 10e-6, final, 0.01))
    later = time >= short_start
    final, peak = started_value(time[later], vout[later], short_end, time[-1])
    print_figure("recovered_v", final)
    print_figure("recover_peak_v", peak)
    print_figure("recover_us", 1e6 * signals.settle_time(time[later], vout[later], short_end, final, 0.01))


BENCHES = {"dc": dc, "loop": loop, "noise": noise, "psrr": psrr,
           "load_step": load_step, "quiescent": quiescent, "startup": startup,
           "startup_load": startup_load, "steps": steps}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](checked_run_folder())
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "bench/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

HOT = crossings.Crossing("ss_hot_1v62", "ss", 105.0, 1.62, "high")
HOT_LOG = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n"
LIMITS = {("dc", "vout_v"): (1.164, 1.236, ["function"]), ("dc", "error_pct"): (None, 3, ["output_error"]),
          ("load_step", "undershoot_mv"): (None, 50, ["undershoot"])}
STAMP = {"date": "2026-12-22 03:00 UTC", "commit": "0123abc"}


def case(name):
    return (CASES / name).read_text()


def known_rows(dc="crossings_dc.txt"):
    rows = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm.txt"), 0, HOT_LOG)
    rows += crossings.block_rows(HOT, "bias_noise", case("crossings_bias_noise.txt"), 0, HOT_LOG)
    rows += crossings.regulator_rows(HOT, "dc", case(dc), 0, 2, LIMITS)
    rows += crossings.regulator_rows(HOT, "load_step", case("crossings_load_step.txt"), 0, 1, LIMITS)
    return crossings.mark_missing(rows)


def test_known_printouts_give_known_table():
    table = crossings.render([HOT], known_rows(), LIMITS, STAMP)
    assert table == case("crossings_table.rst")


def test_known_figures_and_verdicts():
    rows = {(row.bench, row.label): row for row in known_rows()}
    assert rows[("ea_gm", "")].figures["phase_min_deg"] == "-3.731323e+01"
    assert rows[("dc", "iload=10m")].figures["pg_v"] == "0.58236"
    assert rows[("dc", "iload=0.0")].status == "met"
    assert rows[("bias_noise", "")].status == "ran"
    assert rows[("load_step", "")].status == "not met: undershoot_mv above 50"


def test_garbled_block_printout_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        crossings.parse_block_output(case("crossings_ea_gm_garbled.txt"))
    [row] = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm_garbled.txt"), 0, HOT_LOG)
    assert row.status.startswith("failed: unparsed line: Error: measure")


def test_missing_block_printout_fails():
    [row] = crossings.block_rows(HOT, "ea_gm", case("empty.txt"), 0, HOT_LOG)
    assert row.status == "failed: no figures printed"
    [row] = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm.txt"), 1, HOT_LOG)
    assert row.status == "failed: the runner exited with 1"


def test_block_log_error_or_wrong_temperature_fails():
    log = HOT_LOG + "Error: measure  f_45deg_hz  (WHEN) : out of interval\n"
    [row] = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm.txt"), 0, log)
    assert row.status == "failed: ngspice: Error: measure  f_45deg_hz  (WHEN) : out of interval"
    [row] = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm.txt"), 0, HOT_LOG.replace("105", "27"))
    assert row.status == "failed: run.log shows TEMP [27.0], expected 105"


def test_figure_missing_at_one_crossing_fails():
    short = "\n".join(case("crossings_ea_gm.txt").splitlines()[:-1])
    cold = crossings.Crossing("ff_cold_1v62", "ff", -40.0, 1.62, "low")
    rows = crossings.block_rows(HOT, "ea_gm", case("crossings_ea_gm.txt"), 0, HOT_LOG)
    rows += crossings.block_rows(cold, "ea_gm", short, 0, HOT_LOG.replace("105", "-40"))
    crossings.mark_missing(rows)
    assert rows[0].status == "ran"
    assert rows[1].status == "failed: no gain_1meg_db printed"


def test_garbled_sim_printout_fails():
    rows = crossings.regulator_rows(HOT, "dc", case("crossings_dc_garbled.txt"), 0, 2, LIMITS)
    assert len(rows) == 2
    assert all(row.status == "failed: unread output: Traceback (most recent call last):" for row in rows)


def test_missing_sim_printout_fails():
    [row] = crossings.regulator_rows(HOT, "dc", case("empty.txt"), 0, 2, LIMITS)
    assert row.status == "failed: signoff sim printed 0 of 2 runs"
    rows = crossings.regulator_rows(HOT, "load_step", case("crossings_load_step.txt"), 1, 1, LIMITS)
    assert rows[0].status == "failed: signoff sim exited with 1"
    [row] = crossings.regulator_rows(HOT, "dc", "SIGNOFF ERROR: there is no corner ss_hot_1v62\n", 2, 2, LIMITS)
    assert row.status == "failed: SIGNOFF ERROR: there is no corner ss_hot_1v62"


def test_refused_post_script_fails_its_run_only():
    rows = crossings.regulator_rows(HOT, "dc", case("crossings_dc_refused.txt"), 1, 2, LIMITS)
    assert rows[0].status == "failed: signoff sim exited with 1"
    assert rows[1].label == "iload=10m"
    assert rows[1].status.startswith("failed: the post of bench dc exited with 1: error: dc:")


def test_limits_take_the_tightest_gating_row():
    limits = crossings.read_limits(CASES / "crossings_limits.toml")
    assert limits == {("dc", "vout_v"): (1.164, 1.236, ["function"]),
                      ("dc", "error_pct"): (None, 2, ["output_error", "output_error_tight"]),
                      ("load_step", "undershoot_mv"): (None, 50, ["undershoot"])}


def test_crossing_with_split_passives_is_refused(tmp_path):
    config = tmp_path / "split.toml"
    config.write_text('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "high"\ncap = "low"\n')
    with pytest.raises(ValueError, match="different corners"):
        crossings.read_crossings(config)


def test_failure_text_is_escaped_for_the_table():
    row = crossings.Row(HOT.name, "dc", "iload=0.0", problem="ngspice: Error: *x* `y` |z| node_")
    table = crossings.render([HOT], [row], LIMITS, STAMP)
    assert r"failed: ngspice: Error: \*x\* \`y\` \|z\| node\_" in table

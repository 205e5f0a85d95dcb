import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def run(root, bench, folder, text, log="post.log"):
    path = root / bench / folder
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_spread_over_the_corners_of_one_range(tmp_path):
    for corner, value in (("tt", 56.0), ("ss_cold", 85.0), ("ff_hot", 26.0)):
        run(tmp_path, "drift", f"{corner}_active_0", f"drift_vref1_plain_ppm = {value}\n", "command.log")
        run(tmp_path, "drift", f"{corner}_active_1", "drift_vref1_plain_ppm = 1000\n", "command.log")
    low, typical, high, count = datasheet_table.spread(tmp_path, "drift", "drift_vref1_plain_ppm", 1, "sleep")
    assert (low, typical, high, count) == (26.0, 56.0, 85.0, 3)


def test_a_meas_line_gives_its_first_number(tmp_path):
    run(tmp_path, "idd", "tt_temp_27_vdd_1.8", "sleep_current       =  -1.05e-07 from=  2.5e-03 to=  2.99e-03\n",
        "run.log")
    assert datasheet_table.spread(tmp_path, "idd", "sleep_current", 1e9, None)[1] == pytest.approx(-105.0)


def test_a_missing_figure_or_corner_is_named(tmp_path):
    run(tmp_path, "function", "ss_cold", "range_step_mv = 0.01\n")
    with pytest.raises(datasheet_table.Missing, match="no run at tt"):
        datasheet_table.spread(tmp_path, "function", "range_step_mv", 1, "both")
    run(tmp_path, "function", "tt", "settle_mode_us = 100\n")
    with pytest.raises(datasheet_table.Missing, match="no figure range_step_mv"):
        datasheet_table.spread(tmp_path, "function", "range_step_mv", 1, "both")
    with pytest.raises(datasheet_table.Missing, match="no such run folder"):
        datasheet_table.spread(tmp_path, "psrr", "psrr_vref1_db", 1, "sleep")


def test_spread_over_the_supply_range_takes_tt_at_1v8_as_typical(tmp_path):
    for folder, value in (("tt_active_0_vdd_1.5", 50.0), ("tt_active_0_vdd_1.8", 56.0), ("tt_active_0_vdd_1.95", 60.0),
                          ("ss_cold_active_0_vdd_1.95", 107.0), ("ss_cold_active_1_vdd_1.95", 1000.0)):
        run(tmp_path, "drift", folder, f"drift_vref1_plain_ppm = {value}\n", "command.log")
    low, typical, high, count = datasheet_table.spread(tmp_path, "drift", "drift_vref1_plain_ppm", 1, "sleep")
    assert (low, typical, high, count) == (50.0, 56.0, 107.0, 4)

import numpy as np
import pytest

from wardref import post
from test_measure import binary_raw


def startup_raw(folder, level, rise):
    time = np.linspace(0, 4e-3, 401)
    voltage = level * (1 - np.exp(-time / rise))
    return binary_raw(folder / "startup.raw", ["time", "v(vref1)", "v(vref2)"], list(zip(time, voltage, voltage)))


def test_live_startup_gives_its_settling_time(tmp_path, capsys):
    startup_raw(tmp_path, 0.13, 0.1e-3)
    post.startup(tmp_path)
    printed = capsys.readouterr().out
    assert printed.startswith("settle_ms = ")
    assert float(printed.split("=")[1]) == pytest.approx(0.1 * np.log(100), abs=0.02)


def test_dead_startup_gives_no_figure(tmp_path, capsys):
    startup_raw(tmp_path, 0.002, 0.1e-3)
    post.startup(tmp_path)
    assert "settle_ms" not in capsys.readouterr().out


def function_raw(folder, step, dip, tau):
    time = np.arange(0, 12e-3 + 1e-9, 2e-6)
    level = np.where((time >= 4e-3) & (time < 8e-3), 0.13 + step, 0.13)
    for edge in (4e-3, 8e-3):
        after = time >= edge
        level[after] -= dip * np.exp(-(time[after] - edge) / tau)
    rows = [(t, v, v, 4e-3, 8e-3) for t, v in zip(time, level)]
    return binary_raw(folder / "function.raw", ["time", "v(vref1)", "v(vref2)", "v(edge_up)", "v(edge_down)"], rows)


def test_function_settling_and_range_step(tmp_path, capsys):
    function_raw(tmp_path, 0.5e-3, 20e-3, 20e-6)
    post.function(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    expected_up = 20e-6 * np.log(20e-3 / (0.01 * 0.1305)) * 1e6
    assert float(figures["settle_up_vref1_us"]) == pytest.approx(expected_up, abs=2.5)
    assert float(figures["settle_mode_us"]) >= float(figures["settle_up_vref1_us"])
    assert float(figures["range_step_mv"]) == pytest.approx(0.5, rel=1e-3)



def test_excursion_rows_take_the_worse_edge_of_each_output(tmp_path, capsys):
    time = np.arange(0, 12e-3 + 1e-9, 2e-6)
    kicks = {"v(vref1)": (8e-3, -12e-3), "v(vref2)": (1.5e-3, 0.5e-3)}
    waves = {}
    for name, (up, down) in kicks.items():
        level = np.full(time.size, 0.13)
        for edge, size in ((4e-3, up), (8e-3, down)):
            after = time >= edge
            level[after] += size * np.exp(-(time[after] - edge) / 20e-6)
        waves[name] = level
    rows = [(t, a, b, 4e-3, 8e-3) for t, a, b in zip(time, waves["v(vref1)"], waves["v(vref2)"])]
    binary_raw(tmp_path / "function.raw", ["time", "v(vref1)", "v(vref2)", "v(edge_up)", "v(edge_down)"], rows)
    post.function(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["excursion_vref1_mv"]) == pytest.approx(12, rel=1e-3)
    assert float(figures["excursion_vref2_mv"]) == pytest.approx(1.5, rel=1e-3)

# kickback

def kickback_raw(folder, kick1, kick2, level=0.13):
    time = np.arange(1.4e-3, 1.6e-3 + 1e-12, 20e-9)
    square = np.where((time * 1e5) % 1 < 0.5, 0.5, -0.5)
    tail = 50e-6 * (time - 1.4e-3) / 0.2e-3
    rows = [(t, level + kick1 * s, level + kick2 * s + d) for t, s, d in zip(time, square, tail)]
    return binary_raw(folder / "kickback.raw", ["time", "v(vref1)", "v(vref2)"], rows)


def test_peak_to_peak_leaves_out_a_settling_ramp():
    time = np.linspace(0, 1e-3, 100001)
    voltage = 0.13 + 1e-3 * time / 1e-3 + 1e-4 * np.sin(2 * np.pi * 1e5 * time)
    assert post.peak_to_peak(time, voltage, 0, 1e-3, 1e-5) == pytest.approx(2e-4, rel=0.06)


def test_kickback_is_vref2_over_vref1(tmp_path, capsys):
    kickback_raw(tmp_path, 0.3, 0.3e-3)
    post.kickback(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["kick_vref1_mv"]) == pytest.approx(300, rel=0.01)
    assert float(printed["kickback_db"]) == pytest.approx(-60, abs=0.1)


def test_kickback_of_dead_outputs_gives_no_figure(tmp_path, capsys):
    kickback_raw(tmp_path, 0.3, 0.3e-3, level=0.002)
    post.kickback(tmp_path)
    assert "kickback_db" not in capsys.readouterr().out


def test_kickback_without_its_raw_file_fails(tmp_path):
    with pytest.raises(Exception):
        post.kickback(tmp_path)


ENABLE_EDGES = {"v(rise_first)": 2e-3, "v(fall_sleep)": 4e-3, "v(fall_active)": 8e-3, "v(rise_sleep)": 5e-3, "v(rise_active)": 9e-3,
                "v(rise_pulse)": 11.002e-3, "v(end_sleep)": 7e-3, "v(end_active)": 11e-3}


def enable_raw(folder, rise, fall=5e-6, restart=True, ramp_leak=0.0):
    """EN high from 2 ms, low 4 to 5 ms and 8 to 9 ms, and for 2 us at 11 ms; each enable rises with time
    constant rise, each fall decays with time constant fall."""
    time = np.arange(0, 13e-3 + 1e-9, 1e-6)
    level = np.full(time.size, ramp_leak)
    spans = ((2e-3, 4e-3), (5e-3, 8e-3), (9e-3, 11e-3), (11.002e-3, 14e-3))
    for index, (on, off) in enumerate(spans):
        live = (time >= on) & (time < off)
        if restart or index == 0:
            level[live] = 0.13 * (1 - np.exp(-(time[live] - on) / rise))
        after = (time >= off) & (time < (spans[index + 1][0] if index + 1 < len(spans) else 1))
        held = 0.13 * (1 - np.exp(-(off - on) / rise)) if restart or index == 0 else 0.0
        level[after] = held * np.exp(-(time[after] - off) / fall)
    names = ["time", "v(vref1)", "v(vref2)", *ENABLE_EDGES]
    rows = [(t, v, v, *ENABLE_EDGES.values()) for t, v in zip(time, level)]
    return binary_raw(folder / "enable.raw", names, rows)


def figures_of(capsys):
    printed = capsys.readouterr().out.strip().split("\n")
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if " = " in line}


def test_enable_times_and_the_held_outputs(tmp_path, capsys):
    enable_raw(tmp_path, 50e-6)
    post.enable(tmp_path)
    figures = figures_of(capsys)
    for name in ("startup_en_ms", "startup_en_active_ms", "startup_en_pulse_ms"):
        assert figures[name] == pytest.approx(0.05 * np.log(100), abs=0.005)
    assert figures["off_vref_mv"] < 1e-3


def test_outputs_left_up_in_power_down_are_seen(tmp_path, capsys):
    enable_raw(tmp_path, 50e-6, fall=200e-6)
    post.enable(tmp_path)
    assert figures_of(capsys)["off_vref_mv"] == pytest.approx(130 * np.exp(-0.5), rel=0.02)


def test_a_start_on_the_ramp_with_en_low_is_seen(tmp_path, capsys):
    enable_raw(tmp_path, 50e-6, ramp_leak=0.05)
    post.enable(tmp_path)
    assert figures_of(capsys)["off_vref_mv"] >= 50


def test_a_core_that_stays_off_gives_no_enable_time(tmp_path, capsys):
    enable_raw(tmp_path, 50e-6, restart=False)
    post.enable(tmp_path)
    figures = figures_of(capsys)
    assert "startup_en_ms" not in figures and "startup_en_active_ms" not in figures

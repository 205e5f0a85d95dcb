import math
import struct

import numpy as np
import pytest

from wardref import RawError, box_drift_ppm, psrr_at_db, read_raw, settling_time, spot_noise, supply_gain, worst


def binary_raw(path, names, rows, complex_values=False):
    """An ngspice binary raw file, as ngspice writes it."""
    head = ["Title: test", "Date: none", "Plotname: test", f"Flags: {'complex' if complex_values else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b""
    for row in rows:
        for value in row:
            data += struct.pack("<dd", value.real, value.imag) if complex_values else struct.pack("<d", value)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)
    return path


def ascii_raw(path, names, rows):
    """An ngspice ASCII raw file, as ngspice writes it with filetype=ascii."""
    head = ["Title: test", "Date: none", "Plotname: test", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = []
    for index, row in enumerate(rows):
        values.append(f" {index}\t{row[0]:.16e}")
        values += [f"\t{value:.16e}" for value in row[1:]]
    path.write_text("\n".join(head + ["Values:"] + values) + "\n")
    return path


@pytest.fixture
def drift_line(tmp_path):
    """VREF1 rising 1.4 mV from 0 to 70 C about 0.13 V: 153.85 ppm/C by the box method."""
    rows = [(t, 0.1293 + 1.4e-3 * t / 70) for t in np.arange(0.0, 71.0, 10.0)]
    return ascii_raw(tmp_path / "drift_line.raw", ["temp-sweep", "v(vref1)"], rows)


# box drift

def test_box_drift_of_known_line(drift_line):
    data = read_raw(drift_line)
    drift = box_drift_ppm(data["temp-sweep"], data["v(vref1)"])
    assert drift == pytest.approx(1.4e-3 / (0.13 * 70) * 1e6, rel=1e-3)


def test_box_drift_of_bowed_curve_uses_the_box():
    temperature = np.linspace(0, 70, 15)
    voltage = 0.13 + 1e-6 * (temperature - 35) ** 2
    expected = (1e-6 * 35**2) / (voltage.mean() * 70) * 1e6
    assert box_drift_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-6)


def test_box_drift_refuses_one_point():
    with pytest.raises(ValueError):
        box_drift_ppm([27], [0.13])


# supply rejection

def test_supply_step_gain_and_its_sign():
    time = np.linspace(0, 2e-3, 201)
    supply = np.where(time < 1e-3, 1.8, 1.9)
    output = np.where(time < 1e-3, 0.13, 0.13 + 0.1 * 0.01)
    assert supply_gain(time, supply, output, 1e-3) == pytest.approx(0.01, rel=1e-6)
    assert supply_gain(time, supply, 0.26 - output, 1e-3) == pytest.approx(-0.01, rel=1e-6)


def test_sign_swapped_supply_step_gives_the_same_gain():
    time = np.linspace(0, 2e-3, 201)
    supply = np.where(time < 1e-3, 1.9, 1.8)
    output = np.where(time < 1e-3, 0.13 + 0.1 * 0.01, 0.13)
    gain = supply_gain(time, supply, output, 1e-3)
    assert gain == pytest.approx(0.01, rel=1e-6)
    assert -20 * math.log10(abs(gain)) == pytest.approx(40.0, abs=1e-6)


def test_psrr_at_100_hz_from_ac(tmp_path):
    frequency = np.logspace(0, 4, 41)
    output = 0.01 * (1 + 1j * frequency / 1e3)
    path = binary_raw(tmp_path / "psrr.raw", ["frequency", "v(vdd_src)", "v(vref1)"],
                      [(f + 0j, 1 + 0j, out) for f, out in zip(frequency, output)], complex_values=True)
    data = read_raw(path)
    expected = -20 * math.log10(abs(0.01 * (1 + 0.1j)))
    assert psrr_at_db(data["frequency"], data["v(vref1)"], data["v(vdd_src)"], 100.0) == pytest.approx(expected, abs=0.01)
    assert psrr_at_db(data["frequency"], -data["v(vref1)"], data["v(vdd_src)"], 100.0) == pytest.approx(expected, abs=0.01)


def test_psrr_refuses_to_extrapolate():
    with pytest.raises(ValueError):
        psrr_at_db([1e3, 1e4], [0.01, 0.01], [1, 1], 100.0)


# noise and settling

def test_spot_noise_between_points():
    frequency = np.array([100.0, 1e4])
    density = np.array([1e-6, 1e-7])
    assert spot_noise(frequency, density, 1e3) == pytest.approx(math.sqrt(1e-13), rel=1e-6)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-3, 10001)
    voltage = 0.13 * (1 - np.exp(-time / 1e-3))
    assert settling_time(time, voltage, 0.0, final=0.13) == pytest.approx(1e-3 * math.log(100), rel=2e-3)


def test_settling_time_refuses_a_record_still_moving():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        settling_time(time, 0.13 * time / 1e-3, 0.0, final=0.2)


# worst corner

@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_worst_corner_in_both_orders(order):
    figures = {"tt": 40.0, "ss_cold": 95.0, "ff_hot": 61.0}
    values = {name: figures[name] for name in order}
    assert worst(values, "max") == ("ss_cold", 95.0)
    assert worst(values, "min") == ("tt", 40.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst({})


# broken raw files

def test_empty_raw_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(path)


def test_truncated_binary_raw_file_fails(tmp_path):
    path = binary_raw(tmp_path / "whole.raw", ["temp-sweep", "v(vref1)"], [(t, 0.13) for t in range(0, 75, 5)])
    read_raw(path)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawError):
        read_raw(cut)


def test_truncated_ascii_raw_file_fails(tmp_path, drift_line):
    text = drift_line.read_text().split("\n")
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(text[:-6]) + "\n")
    with pytest.raises(RawError):
        read_raw(cut)


def test_missing_trace_fails(drift_line):
    with pytest.raises(RawError):
        read_raw(drift_line, ["v(vref2)"])

import math

import numpy as np
import pytest

from wardref import charge
from wardref.raw import RawError

UP, DOWN, STOP = 20e-6, 120e-6, 180e-6
PULSE, TAU, DC = 2e-6, 1e-6, 135e-9


def binary_raw(path, columns):
    """An ngspice binary raw file of {trace: values}, packed at once because the traces are long."""
    names = list(columns)
    head = ["Title: test", "Date: none", "Plotname: test", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(columns[names[0]])}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], "<f8") for name in names]).tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# arithmetic

def test_edge_charge_of_a_pulse_over_its_dc():
    time = np.linspace(0, 60e-6, 60001)
    current = np.where(time >= UP, DC + PULSE * np.exp(-(time - UP) / TAU), 0.0)
    window = 10 * TAU
    tail = PULSE * math.exp(-window / TAU)
    expected = PULSE * TAU - tail * TAU - tail * window
    assert charge.edge_charge(time, current, UP, window) == pytest.approx(expected, rel=1e-4)
    assert charge.edge_charge(time, -current, UP, window) == pytest.approx(-expected, rel=1e-4)


def test_edge_charge_refuses_a_window_past_the_record():
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(ValueError):
        charge.edge_charge(time, np.zeros_like(time), 30e-6, 50e-6)


def test_fet_current_flows_from_the_higher_terminal():
    current = np.array([1e-7, 1e-7])
    assert list(charge.into_live(current, [0.13, 0.13], [0.4, 0.0])) == [1e-7, -1e-7]
    assert list(charge.into_live(current, [0.13, 0.13], [0.4, 0.0], capacitor=True)) == [-1e-7, -1e-7]


def test_node_sums_add_per_edge_and_node():
    sums = charge.node_sums({("up", "a"): ("pg", 1.0), ("up", "b"): ("pg", 2.5), ("down", "a"): ("pg", -4.0),
                             ("up", "c"): ("ng", 7.0)})
    assert sums == {("up", "pg"): 3.5, ("down", "pg"): -4.0, ("up", "ng"): 7.0}


# the bench's post on synthetic raw files

def charge_raws(folder):
    """Every trace flat and zero but SS of xvg1: 135 nA from VREF1 into SX in the active range, with a 2 uA pulse
    decaying in 1 us after the edge to it."""
    rows = charge.terminals()
    switches = [switch for row in rows for switch in (row.up, row.down)]
    voltages = sorted({row.voltage for row in rows} | {s.live for s in switches} | {s.other for s in switches}
                      | {"v(vref1)", "v(vref2)", "v(xdut.act)"})
    currents = sorted({switch.current for switch in switches})
    level = {name: 0.13 for name in voltages}
    level["v(xdut.xvg1.sx)"] = 0.0

    # 5 ns steps about the edges, as ngspice takes there, so each step of the current costs under 0.5 fC
    dense = np.arange(-1e-6, 5e-6, 5e-9)
    time = np.union1d(np.arange(0, STOP + 1e-12, 0.1e-6), np.concatenate((UP + dense, DOWN + dense)))
    act = np.where((time >= UP) & (time < DOWN), 1.8, 0.0)
    sink = np.where((time >= UP) & (time < DOWN), DC + PULSE * np.exp(-(time - UP) / TAU), 0.0)
    columns = {"time": time, "v(edge_up)": np.full_like(time, UP), "v(edge_down)": np.full_like(time, DOWN)}
    columns.update({name: np.full_like(time, level[name]) for name in voltages})
    columns["v(xdut.act)"] = act
    columns.update({name: np.zeros_like(time) for name in currents})
    columns["i(@m.xdut.xvg1.xss.msky130_fd_pr__nfet_01v8[id])"] = sink
    binary_raw(folder / "charge.raw", columns)

    for state, act_level in (("sleep", 0.0), ("active", 1.8)):
        point = {**level, "v(xdut.act)": act_level}
        binary_raw(folder / f"charge_{state}.raw", {name: [point[name]] for name in voltages})


def test_charge_of_one_switch_and_its_node(tmp_path, capsys):
    charge_raws(tmp_path)
    charge.charge(tmp_path)
    printed = figures(capsys.readouterr().out)
    expected = -PULSE * TAU * 1e15
    assert printed["charge_up_xvg1_sx_fc"] == pytest.approx(expected, rel=0.01)
    assert printed["sum_up_vref1_fc"] == pytest.approx(expected, rel=0.01)
    assert printed["charge_down_xvg1_sx_fc"] == pytest.approx(0, abs=0.5)
    assert printed["charge_up_xvg2_sx_fc"] == 0
    assert printed["volt_sleep_xvg1_sx"] == 0
    assert printed["volt_active_xvg1_fs"] == pytest.approx(0.13)
    assert printed["drift_sleep_mv"] == 0


def test_charge_without_its_raw_files_fails(tmp_path):
    with pytest.raises(RawError):
        charge.charge(tmp_path)


def test_charge_of_a_truncated_raw_file_fails(tmp_path):
    charge_raws(tmp_path)
    path = tmp_path / "charge.raw"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(RawError):
        charge.charge(tmp_path)


# wire capacitance of the extracted netlist

NETLIST = """* wardref, extracted
.subckt wardref VDD VSS MODE VREF1 VREF2
X0 xvg1_sx VREF1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xvg1_sx VSS 2.5f
Cw1 VREF1 xvg1_sx 0.5e-15
C2 xdut/xcore/N12S VSS
+ 1.2e-14
Cw3 actb pg 3fF
Cw4 actb VSS 1e-14
.ends
"""


def test_spice_numbers():
    assert charge.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert charge.spice_number("3fF") == pytest.approx(3e-15)
    assert charge.spice_number("1.2e-14") == pytest.approx(1.2e-14)
    assert charge.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        charge.spice_number("f2")


def test_wire_totals_of_a_tiny_netlist():
    found = charge.capacitors(NETLIST)
    assert len(found) == 5
    assert charge.wire_totals(found, "xvg1_sx") == {"xvg1_sx": pytest.approx(3e-15)}
    assert charge.wire_totals(found, "xcore_n12s") == {"xdut/xcore/n12s": pytest.approx(1.2e-14)}
    assert charge.wire_totals(found, "actb", "pg") == {"actb": pytest.approx(3e-15)}
    assert charge.wire_totals(found, "xvg2_sx") == {}


def test_wires_prints_each_switched_net(tmp_path, capsys):
    path = tmp_path / "wardref.spice"
    path.write_text(NETLIST)
    charge.wires(path)
    out = capsys.readouterr().out
    printed = figures(out)
    assert printed["wire_xvg1_sx_ff"] == pytest.approx(3.0)
    assert printed["wire_xcore_n12s_ff"] == pytest.approx(12.0)
    assert printed["wire_xcore_xcx_ff"] == pytest.approx(3.0)
    assert "wire_xvg2_sx_ff" not in printed
    assert "no net for xvg2_sx" in out


def test_wires_of_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "wardref.spice"
    path.write_text(".subckt wardref VDD VSS\n.ends\n")
    with pytest.raises(ValueError):
        charge.wires(path)

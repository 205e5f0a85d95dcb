from pathlib import Path

import numpy as np
import pytest

from wardref import netlist
from wardref.loop import loop_gain
from wardref.post import excursion

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = (ROOT / "tests/cases/extracted_r1.spice").read_text()
SCHEMATIC = ROOT / "build/spice/wardref.bare.spice"


# finding R1

def test_extracted_segments_take_their_width_from_the_name():
    found = netlist.resistors(EXTRACTED)
    assert [(name, plus, minus, width, length) for _, name, plus, minus, width, length in found] == [
        ("X0", "R9", "RS", 0.35, 62.3), ("X1", "R8", "R9", 0.35, 62.3)]


def test_generic_segment_with_continued_line():
    text = "XR1A R9 RS VSS sky130_fd_pr__res_xhigh_po\n+ W=0.35 L=62.3 mult=1 m=1\n"
    [(_, name, _, _, width, length)] = netlist.resistors(text)
    assert (name, width, length) == ("XR1A", 0.35, 62.3)


def test_a_netlist_without_r1_fails():
    with pytest.raises(ValueError):
        netlist.with_r1_noise("X3 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=14 l=4\n")
    with pytest.raises(ValueError):
        netlist.with_r1_coefficient("X3 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=14 l=4\n")


def test_a_generic_segment_without_width_fails():
    with pytest.raises(ValueError):
        netlist.resistors("XR1A R9 RS VSS sky130_fd_pr__res_xhigh_po L=62.3\n")


# the copies

def test_coefficient_copy_corrects_each_segment_and_skips_the_dummy():
    copy = netlist.with_r1_coefficient(EXTRACTED)
    lines = [line for line in copy.split("\n") if line.startswith("b")]
    assert [line.split()[:3] for line in lines] == [["bX0_tc", "R9", "RS"], ["bX1_tc", "R8", "R9"]]
    assert "-1.47e-3" in lines[0] and "(0.35-0.056" in lines[0]


def test_noise_copy_has_one_source_for_each_segment_of_the_schematic():
    copy = netlist.with_r1_noise(SCHEMATIC.read_text())
    sources = [line for line in copy.split("\n") if line.lower().startswith("f") and line.endswith("_noise 1")]
    assert len(sources) == 10
    assert len([line for line in copy.split("\n") if line.lower().startswith("r") and "_noise " in line]) == 10


def test_noise_copy_of_the_extracted_form():
    copy = netlist.with_r1_noise(EXTRACTED)
    assert "fX0_noise R9 RS vX0_noise 1" in copy
    assert "fX2_noise" not in copy


def test_injections_go_inside_the_reference():
    copy = netlist.with_lines_in_top(EXTRACTED, ["iinj_pg 0 PG dc 0 ac 1"])
    lines = copy.split("\n")
    assert lines.index("iinj_pg 0 PG dc 0 ac 1") == lines.index(".ends") - 1
    with pytest.raises(ValueError):
        netlist.with_lines_in_top("X3 PG NG RS VSS sky130_fd_pr__nfet_01v8 w=14 l=4\n", ["i1 0 PG 1"])


def test_probes_take_the_flat_form_only_on_an_extracted_netlist():
    deck = ".nodeset v(xdut.pg)=0.9 v(xdut.xvg1.dn)=0.46\n"
    assert netlist.flat_probes(deck, EXTRACTED) == ".nodeset v(xdut.pg)=0.9 v(xdut.xvg1_dn)=0.46\n"
    assert netlist.flat_probes(deck, SCHEMATIC.read_text()) == deck


def test_a_nodeset_on_a_missing_node_fails(tmp_path):
    deck = "* missing node\nr1 a 0 1k\nv1 a 0 1\n.nodeset v(nowhere)=0.5\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        netlist.simulate(tmp_path, "missing", deck)


# loop gain and the excursion after a mode edge

def test_loop_gain_is_the_product_of_the_two_halves():
    frequency = np.logspace(-1, 7, 9)
    forward = {"frequency": frequency + 0j, "v(xdut.pg)": np.full(9, 2.0 + 0j), "v(xdut.ng)": np.full(9, 1.0 + 0j)}
    back = {"frequency": frequency + 0j, "v(xdut.pg)": np.full(9, 0.3 + 0j), "v(xdut.ng)": np.full(9, 1.0 + 0j)}
    _, gain = loop_gain(forward, back)
    assert gain == pytest.approx(np.full(9, 20 * np.log10(0.15)))


@pytest.mark.parametrize("sign", [1, -1])
def test_excursion_after_an_edge_in_either_direction(sign):
    time = np.arange(0, 2e-3, 1e-6)
    voltage = 0.127 + sign * 0.05 * np.exp(-(time - 1e-3) / 20e-6) * (time >= 1e-3)
    assert excursion(time, voltage, 1e-3, 2e-3) == pytest.approx(0.05, rel=1e-6)


def test_excursion_needs_the_level_before_the_edge():
    time = np.arange(1e-3, 2e-3, 1e-6)
    with pytest.raises(ValueError):
        excursion(time, np.full(time.size, 0.127), 1e-3, 2e-3)


def test_command_fails_without_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert netlist.command_main("wardref.drift", lambda *arguments: {"x": 1.0}, ["benches/drift.sp"]) == 1
    assert "x = " not in capsys.readouterr().out

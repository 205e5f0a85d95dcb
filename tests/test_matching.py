import subprocess
import sys
from pathlib import Path

import pytest

from wardref import matching
from wardref.matching import Device, LayoutError

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/wardref.gds"
SCHEMATIC = ROOT / "build/spice/wardref.bare.spice"

# a pair of the two-device group pair1 in three rows, D above and below F, at pitches of 5 and 3 um:
# one character a device, D (the diode), F (the follower), d and f the units, x a dummy
PAIR_MAP = ["xDDdDDx",
            "xFFFFfFFFFFx",
            "xDDDDDx"]


def _devices(rows, swap=None):
    nets = {"D": ("xvg1_DN", "VSS", "xvg1_DX"), "d": ("xvg1_DN", "VSS", "xvg1_DN"),
            "F": ("xvg1_DN", "VDD", "xvg1_FS"), "f": ("xvg1_DN", "VDD", "VREF1")}
    devices = []
    for row, line in enumerate(rows):
        pitch = 5.0 if "D" in line else 3.0
        width = len(line) - 1
        for slot, kind in enumerate(line):
            x = (slot - width / 2) * pitch
            y = (1 - row) * 4.0
            model = "nfet_01v8" if kind.lower() in "dx" and "D" in line else "nfet_01v8_lvt"
            if kind == "x":
                terminals = ("VSS", "VSS", "VSS")
            else:
                terminals = nets[kind]
            devices.append(Device(model, 2.0 if "D" in line else 3.25, 4.0 if "D" in line else 2.0,
                                  (*terminals, "VSS"), (x, y), (x, y)))
    return devices


def _results(devices):
    return {name.split(": ")[1]: passed for name, passed, _ in matching.check(devices)}


def test_a_point_symmetric_pair_passes():
    assert _results(_devices(PAIR_MAP)) == {"units": True, "active centroids": True, "sleep units": True,
                                            "dummies": True}


def test_swapped_units_of_different_devices_move_the_centroids():
    rows = ["xDDdDFx", "xFFFFfFFFFDx", "xDDDDDx"]
    assert not _results(_devices(rows))["active centroids"]


def test_sleep_units_two_pitches_apart_fail():
    rows = ["xdDDDDx", "xFFFFFFFFFfx", "xDDDDDx"]
    assert _results(_devices(rows)) == {"units": True, "active centroids": True, "sleep units": False,
                                        "dummies": True}


def test_a_row_without_its_end_dummy_fails():
    rows = ["xDDdDDx", "FFFFfFFFFFx", "xDDDDDx"]
    assert not _results(_devices(rows))["dummies"]


def test_a_missing_unit_fails_the_count():
    rows = ["xDDdDDx", "xFFFFfFFFFx", "xDDDDDx"]
    assert not _results(_devices(rows))["units"]


# the mirror in its n-well, one character a device: a, b, c, d the extensions of MPA, MPB, MPD1 and MPD2, capitals
# their units, x a dummy
MIRROR_MAP = ["xxxxxxxxxxxx",
              "xbadacacbdbx",
              "xcdbcDBadacx",
              "xdbcbACdacdx",
              "xacadbdbcbax",
              "xxxxxxxxxxxx"]


def _mirror(rows):
    drains = {"a": "xcore_PA", "b": "xcore_PB", "c": "xvg1_DA", "d": "xvg2_DA"}
    devices = []
    for row, line in enumerate(rows):
        for slot, kind in enumerate(line):
            point = ((slot - 5.5) * 4.85, (2.5 - row) * 3.8)
            if kind == "x":
                nets = ("VDD", "VDD", "VDD", "VDD")
            else:
                drain = drains[kind.lower()] + ("" if kind.isupper() else "X")
                nets = ("PG", "VDD", drain, "VDD")
            devices.append(Device("pfet_01v8", 2.0, 4.0, nets, point, point))
    return devices


def test_a_mirror_between_dummy_rows_passes():
    assert all(_results(_mirror(MIRROR_MAP)).values())


def test_a_mirror_row_facing_the_well_without_dummies_fails():
    results = _results(_mirror(MIRROR_MAP[:-1]))
    assert not results["well dummies"]
    assert results["dummies"] and results["active centroids"]


def test_pitches_take_the_widest_row_spacing():
    assert matching.pitches([(0, 0), (3, 0), (0, 4), (5, 4), (0, 9)]) == (5, 5)


# the extraction

# device lines in Magic's .ext form: a sink unit, a resistor segment, a shorted dummy segment and a Cf unit
EXT_LINES = "\n".join([
    "tech sky130A",
    "scale 1000 1 500000",
    'device msubckt sky130_fd_pr__nfet_01v8 2058 88 2059 89 l=800 w=400 "VSS" "NG" 1600 0 "VSS" 400 23200,916 '
    '"VREF1" 400 23200,916',
    'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 95613 645 95614 646 l=12428 "VSS" "a_95613_645#" 0 0 '
    '"xcore_R9" 70 30240,1004 "RS" 70 30240,1004',
    'device rsubckt sky130_fd_pr__res_xhigh_po_0p35 96205 645 96206 646 l=12428 "VSS" "a_96205_645#" 0 0 '
    '"VSS" 140 30240,1004 "VSS" 0 0',
    'device csubckt sky130_fd_pr__cap_mim_m3_1 128230 240 128231 241 w=6000 l=6000 "None" "VREF2" 23616 0 '
    '"VSS" 0 38781760,25304',
])


def test_an_extraction_line_gives_model_size_nets_and_point():
    mos, resistor, dummy, capacitor = matching.parse_ext(EXT_LINES)
    assert (mos.model, mos.width, mos.length, mos.nets) == ("nfet_01v8", 2.0, 4.0, ("NG", "VSS", "VREF1", "VSS"))
    assert mos.point == pytest.approx((10.29, 0.44))
    assert (resistor.model, resistor.nets, resistor.shorted) == ("res_xhigh_po_0p35", ("xcore_R9", "RS", "VSS"), False)
    assert dummy.shorted
    assert (capacitor.width, capacitor.nets[:2]) == (30.0, ("VREF2", "VSS"))


def test_a_garbled_or_empty_extraction_fails():
    with pytest.raises(LayoutError):
        matching.parse_ext("tech sky130A\nscale 1000 1 500000\n")
    with pytest.raises(LayoutError):
        matching.parse_ext("scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 1 2 3\n")
    with pytest.raises(LayoutError):
        matching.parse_ext("device msubckt sky130_fd_pr__nfet_01v8 58 88 59 89 l=800 w=400 \"a\" \"b\" \"c\" \"d\"\n")


# the device list

def test_fingers_of_another_width_differ_from_the_schematic():
    schematic = {("nfet_01v8", 14.0, 4.0): 10}
    assert matching.same_list(schematic, {("nfet_01v8", 14.0, 4.0): 10}) == []
    assert matching.same_list(schematic, {("nfet_01v8", 7.0, 4.0): 20}) == [
        (("nfet_01v8", 14.0, 4.0), 10, 0), (("nfet_01v8", 7.0, 4.0), 0, 20)]


def test_extracted_resistor_length_agrees_within_one_percent():
    assert matching.same_list({("res_xhigh_po_0p35", None, 62.3): 10}, {("res_xhigh_po_0p35", None, 62.14): 10}) == []


def test_schematic_list_counts_every_leaf_instance():
    count = matching.schematic_devices(SCHEMATIC.read_text())
    assert count[("pfet_01v8", 2.0, 4.0)] == 40
    assert count[("pfet_01v8", 10.0, 1.0)] == 16
    assert count[("nfet_01v8_lvt", 3.25, 2.0)] == 20
    assert count[("res_xhigh_po_0p35", None, 62.3)] == 10
    assert count[("cap_mim_m3_1", 30.0, 30.0)] == 8


# the drawn reference

def test_the_drawn_reference_is_matched_and_lists_the_schematic_devices():
    run = subprocess.run([sys.executable, "-m", "wardref.matching", str(GDS), "wardref", "--all",
                          "--schematic", str(SCHEMATIC)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    assert run.stdout.count("pass ") == 18

import os
import re
import subprocess
from pathlib import Path

import pytest

from wardref.netlist import logical_lines

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build/layout/wardref.lef"
VERILOG = ROOT / "verilog/wardref.v"
SPICE = ROOT / "spice/wardref.spice"
INSTANCE = ROOT / "tests/cases/wardref_instance.sch"

# nets on each pin of the symbol in tests/cases/wardref_instance.sch
INSTANCE_NETS = {"VDD": "VDDA", "VSS": "VSSA", "EN": "REF_EN", "MODE": "REF_MODE",
                 "VREF1": "VREF_CMP", "VREF2": "VREF_ADC"}
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


# readers

def _read(path):
    assert path.exists(), f"{path} is missing"
    return path.read_text()


def lef_pins(text):
    pins = {}
    name = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            name = words[1]
            pins[name] = {}
        elif name and words == ["END", name]:
            name = None
        elif name and words[0] in ("DIRECTION", "USE"):
            pins[name][words[0]] = words[1]
    return pins


def verilog_ports(text, defines=()):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    kept = []
    active = [True]
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["`ifdef"] or words[:1] == ["`ifndef"]:
            wanted = (words[1] in defines) == (words[0] == "`ifdef")
            active.append(active[-1] and wanted)
        elif words[:1] == ["`else"]:
            active[-1] = active[-2] and not active[-1]
        elif words[:1] == ["`endif"]:
            active.pop()
        elif active[-1]:
            kept.append(line)
    header = re.search(r"\bmodule\s+wardref\s*\((.*?)\)\s*;", "\n".join(kept), flags=re.S)
    assert header, "no module wardref"
    ports = []
    direction = None
    for declaration in header.group(1).split(","):
        words = re.sub(r"\[[^]]*\]", " ", declaration).split()
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        ports.append((words[-1], direction))
    return ports


def subckt(text, name):
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", name]:
            end = next(index for index in range(start, len(lines)) if lines[index].split()[:1] == [".ends"])
            return words[2:], lines[start:end + 1]
    return None, []


# verilog against the LEF

def test_verilog_ports_are_the_lef_pins():
    pins = lef_pins(_read(LEF))
    ports = dict(verilog_ports(_read(VERILOG), {"USE_POWER_PINS"}))
    assert set(ports) == set(pins)
    for name, pin in pins.items():
        if "DIRECTION" in pin:
            assert ports[name] == LEF_DIRECTIONS[pin["DIRECTION"]], name


def test_only_the_supplies_need_use_power_pins():
    pins = lef_pins(_read(LEF))
    text = _read(VERILOG)
    powered = dict(verilog_ports(text, {"USE_POWER_PINS"}))
    bare = dict(verilog_ports(text))
    supplies = set(powered) - set(bare)
    assert supplies == {"VDD", "VSS"}
    assert all(bare[name] == powered[name] for name in bare)
    for name, pin in pins.items():
        if "USE" in pin:
            assert (pin["USE"] in ("POWER", "GROUND")) == (name in supplies), name


def test_verilog_port_order_is_the_subckt_order():
    ports, _ = subckt(_read(SPICE), "wardref")
    assert [name for name, _ in verilog_ports(_read(VERILOG), {"USE_POWER_PINS"})] == ports


# the xschem symbol in a schematic

@pytest.fixture(scope="module")
def instance_netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("xschem")
    home = work / "home"

    # xschem can exit 1 with no netlist where HOME has no .xschem, so make it first
    (home / ".xschem").mkdir(parents=True)

    # the symbol finds its own directory through the library path, so xschem/ is appended to the kit's
    # library path the way an integrator's xschemrc would
    rcfile = work / "xschemrc"
    rcfile.write_text(f"source {Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/xschem/xschemrc'}\n"
                      f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")

    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                          "-o", str(work), "-N", "wardref_instance.spice", str(INSTANCE)],
                         capture_output=True, text=True, cwd=work, env={**os.environ, "HOME": str(home)}, timeout=120)
    print(run.stdout, run.stderr)
    assert run.returncode == 0
    return _read(work / "wardref_instance.spice")


def test_instance_pins_are_in_the_subckt_order(instance_netlist):
    ports, _ = subckt(_read(SPICE), "wardref")
    [line] = [line for line in logical_lines(instance_netlist) if line.lower().startswith("xref ")]
    assert line.split()[1:] == [INSTANCE_NETS[port] for port in ports] + ["wardref"]


def test_netlist_includes_the_whole_definition(instance_netlist):
    includes = [line.split(None, 1)[1].strip().strip('"') for line in logical_lines(instance_netlist)
                if line.lower().startswith(".include ")]
    assert len(includes) == 1
    included = _read(Path(includes[0]))

    ports, definition = subckt(included, "wardref")
    assert (ports, definition) == subckt(_read(SPICE), "wardref")

    defined = {line.split()[1] for line in logical_lines(included) if line.lower().startswith(".subckt ")}
    for line in logical_lines(included):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((words[index - 1] for index, word in enumerate(words) if "=" in word), words[-1])
        if not model.startswith("sky130_fd_pr__"):
            assert model in defined, line

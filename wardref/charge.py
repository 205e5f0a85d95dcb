"""Charge that each range switch moves at a MODE edge, from the charge bench's raw files, and the wire capacitance of
the switched nets in an extracted netlist. Run as python3 -m wardref.charge, or as python3 -m wardref.charge wires
NETLIST."""

import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .netlist import logical_lines
from .post import LIVE, _folder, _say
from .raw import RawError, read_raw

# every switch current is back at its active-range level within 20 us of the edge to the active range at tt and
# ff_hot; VREF2's follower, behind Cf, takes longest (ss_cold, 1.4 % still to come at 20 us, none at 50 us)
WINDOW = 50e-6
DRIFT_SPAN = 10e-6
M12_EXTENSIONS = 9


@dataclass(frozen=True)
class Switch:
    current: str
    live: str
    other: str
    reaches: str
    count: int = 1
    capacitor: bool = False


@dataclass(frozen=True)
class Terminal:
    name: str
    voltage: str
    up: Switch
    down: Switch
    net: str
    coupled_to: str = ""


def _fet(path, kind="nfet"):
    return f"i(@m.xdut.{path}.msky130_fd_pr__{kind}_01v8[id])"


def _v(node):
    return f"v({node})"


def terminals():
    """Every switched terminal, with the switch that carries its charge at each edge and the live node it reaches."""
    core, rows = "xdut.xcore", []

    def add(name, node, switch, live, reaches, kind="nfet", down=None, net=None):
        path = Switch(_fet(switch, kind), _v(live), _v(node), reaches)
        rows.append(Terminal(name, _v(node), path, down or path, net or name))

    add("xcore_pax", f"{core}.pax", "xcore.xspa", f"{core}.pa", "pg", "pfet")
    add("xcore_pbx", f"{core}.pbx", "xcore.xspb", f"{core}.pb", "ng", "pfet")
    add("xcore_pcx", f"{core}.pcx", "xcore.xsb", "xdut.pc", "pc")
    add("xcore_pcnx", f"{core}.pcnx", "xcore.xsbn", "xdut.pc", "pc")
    add("xcore_n11x", f"{core}.n11x", "xcore.xs11", "xdut.ng", "ng")

    # at the return to sleep S12 is open and the extensions' channel fills N12S from PG
    channel = Switch("i(@m.xcopy.msky130_fd_pr__nfet_01v8[id])", _v("xdut.pg"), _v(f"{core}.n12s"), "pg",
                     count=M12_EXTENSIONS)
    add("xcore_n12s", f"{core}.n12s", "xcore.xs12", "xdut.rs", "rs", down=channel)
    add("xcore_rt", "xdut.rt", "xrange.xmsh", "xdut.rs", "rs", net="rt")

    plate = Switch("i(@c.xdut.xcore.xcx.c1[i])", _v("xdut.pg"), _v("xdut.actb"), "pg", capacitor=True)
    rows.append(Terminal("xcore_xcx", _v("xdut.actb"), plate, plate, "actb", coupled_to="pg"))

    for block, output in (("xvg1", "vref1"), ("xvg2", "vref2")):
        inner = f"xdut.{block}"
        add(f"{block}_dax", f"{inner}.dax", f"{block}.xspd", f"{inner}.da", f"{block}_dn", "pfet")
        add(f"{block}_dx", f"{inner}.dx", f"{block}.xsd", f"{inner}.dn", f"{block}_dn")
        add(f"{block}_fs", f"{inner}.fs", f"{block}.xsf", output, output)
        add(f"{block}_sx", f"{inner}.sx", f"{block}.xss", output, output)
    return rows


def into_live(current, live, other, capacitor=False):
    """Current into the live node. ngspice gives the kit's fets' [id] as a magnitude whatever the sign of vds, so it
    is taken to flow from the higher terminal to the lower; a capacitor's [i] is signed and leaves the live plate."""
    current = np.asarray(current, float)
    if capacitor:
        return -current
    return current * np.sign(np.asarray(other, float) - np.asarray(live, float))


def edge_charge(time, current, start, window=WINDOW):
    """Charge from start to start + window, less the current still flowing at the window's end times the window."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    stop = start + window
    if window <= 0 or time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the record does not cover {start * 1e6:g} to {stop * 1e6:g} us")
    inside = (time > start) & (time < stop)
    if inside.sum() < 2:
        raise ValueError("too few points in the window")
    span = np.concatenate(([start], time[inside], [stop]))
    flow = np.interp(span, time, current)
    return float(np.sum((flow[1:] + flow[:-1]) * np.diff(span)) / 2 - flow[-1] * window)


def node_sums(charges):
    """{(edge, node): total} of {(edge, terminal): (node, charge)}."""
    sums = defaultdict(float)
    for (edge, _), (node, charge) in charges.items():
        sums[edge, node] += charge
    return dict(sums)


def _drift(time, wave, level, start, stop):
    inside = (time >= start) & (time < stop)
    if not inside.any():
        raise ValueError("no record before the edge")
    return float(np.max(np.abs(wave[inside] - level)))


def charge(folder):
    rows = terminals()
    switches = [switch for row in rows for switch in (row.up, row.down)]
    voltages = sorted({row.voltage for row in rows} | {s.live for s in switches} | {s.other for s in switches}
                      | {"v(vref1)", "v(vref2)", "v(xdut.act)"})
    currents = sorted({switch.current for switch in switches})
    wave = read_raw(folder / "charge.raw", ["time", "v(edge_up)", "v(edge_down)", *voltages, *currents])
    sleep = read_raw(folder / "charge_sleep.raw", voltages)
    active = read_raw(folder / "charge_active.raw", voltages)
    time = wave["time"]
    up, down = float(wave["v(edge_up)"][-1]), float(wave["v(edge_down)"][-1])

    # both ranges live, each op in its range
    outputs = [state[f"v({name})"][0] for state in (sleep, active) for name in ("vref1", "vref2")]
    if not all(LIVE[0] < level < LIVE[1] for level in outputs):
        print("outputs dead at an operating point, no charge figure")
        return
    if not sleep["v(xdut.act)"][0] < 0.2 < active["v(xdut.act)"][0]:
        raise ValueError("the operating points are not in the sleep and active ranges")

    charges = {}
    for row in rows:
        _say(f"volt_sleep_{row.name}", sleep[row.voltage][0])
        _say(f"volt_active_{row.name}", active[row.voltage][0])
        for edge, start, switch in (("up", up, row.up), ("down", down, row.down)):
            flow = into_live(wave[switch.current], wave[switch.live], wave[switch.other], switch.capacitor)
            value = edge_charge(time, flow * switch.count, start) * 1e15
            charges[edge, row.name] = (switch.reaches, value)
            _say(f"charge_{edge}_{row.name}_fc", value)

    sums = node_sums(charges)
    for edge, node in sorted(sums, key=lambda key: (key[0] != "up", key[1])):
        _say(f"sum_{edge}_{node}_fc", sums[edge, node])

    # the transient must hold each operating point before the edge that leaves it, floating FS and N12S included
    _say("drift_sleep_mv", max(_drift(time, wave[name], sleep[name][0], 0, up) for name in voltages) * 1e3)
    _say("drift_active_mv", max(_drift(time, wave[name], active[name][0], down - DRIFT_SPAN, down)
                                for name in voltages) * 1e3)

    print(f"{'terminal':12} {'sleep V':>8} {'active V':>8} {'up fC':>8} {'down fC':>8}  live node up, down")
    for row in rows:
        live = [_label(switch) for switch in (row.up, row.down)]
        print(f"{row.name:12} {sleep[row.voltage][0]:8.4f} {active[row.voltage][0]:8.4f} "
              f"{charges['up', row.name][1]:8.2f} {charges['down', row.name][1]:8.2f}  "
              f"{live[0] if live[0] == live[1] else ', '.join(live)}")


def _label(switch):
    live = switch.live[2:-1].split(".")[-1]
    return switch.reaches if live == switch.reaches.split("_")[-1] else f"{live} to {switch.reaches}"


# wire capacitance of the extracted drawing

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def capacitors(text):
    """[(net, net, farads)] of the capacitor lines of a SPICE netlist, nets in lower case."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor without its value: {line}")
        value = words[3][2:] if words[3].lower().startswith("c=") else words[3]
        found.append((words[1].lower(), words[2].lower(), spice_number(value)))
    return found


def _flat(net):
    return re.sub(r"[/.:]", "_", net.lower())


def wire_totals(found, net, coupled_to=""):
    """{extracted net: capacitance} of every net that is net, flat, or ends in it after a hierarchy prefix: each one's
    total, or only its coupling to coupled_to."""
    def matches(name, target):
        name = _flat(name)
        return name == target or name.endswith("_" + target)

    totals = defaultdict(float)
    for first, second, farads in found:
        if first == second:
            continue
        for one, two in ((first, second), (second, first)):
            if matches(one, net) and (not coupled_to or matches(two, coupled_to)):
                totals[one] += farads
    return dict(totals)


def wires(netlist):
    found = capacitors(Path(netlist).read_text())
    if not found:
        raise ValueError(f"{netlist}: no capacitor lines")
    nets = sorted({net for first, second, _ in found for net in (first, second)})
    print(f"{len(found)} capacitors on {len(nets)} nets: {' '.join(nets)}")
    for row in terminals():
        totals = wire_totals(found, row.net, row.coupled_to)
        if not totals:
            print(f"no net for {row.name} (looked for {row.net})")
            continue
        print(f"{row.name}: {', '.join(sorted(totals))}{' to ' + row.coupled_to if row.coupled_to else ''}")
        _say(f"wire_{row.name}_ff", sum(totals.values()) * 1e15)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            charge(_folder())
        elif len(argv) == 2 and argv[0] == "wires":
            wires(argv[1])
        else:
            print("usage: python3 -m wardref.charge [wires NETLIST]", file=sys.stderr)
            return 2
    except (RawError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

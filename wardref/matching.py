"""Matching and device list of the drawn reference, read from Magic's extraction of the flattened cell.

Each device's nets, model, W and L come from the .ext file; its gate centre is the centre of the gate shape (poly
over diffusion) in the GDS that holds the extraction's device point. A device is known by its nets, which carry
the flat schematic names that the layout labels. Run as python3 -m wardref.matching GDS CELL [--schematic NETLIST]
[--all]; it prints every check and exits 1 on a failure.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

CENTROID_UM = 0.1
ROW_UM = 0.05
SLACK_UM = 0.01

# group: device: (model, gate, the net all its units share, the unit's own net, the extensions' own net)
GROUPS = {
    "mirror": {
        "MPA": ("pfet_01v8", "PG", "VDD", "xcore_PA", "xcore_PAX"),
        "MPB": ("pfet_01v8", "PG", "VDD", "xcore_PB", "xcore_PBX"),
        "MPD1": ("pfet_01v8", "PG", "VDD", "xvg1_DA", "xvg1_DAX"),
        "MPD2": ("pfet_01v8", "PG", "VDD", "xvg2_DA", "xvg2_DAX"),
    },
    "nmos": {
        "M11": ("nfet_01v8", "NG", "VSS", "NG", "xcore_N11X"),
        "M12": ("nfet_01v8", "NG", "PG", "RS", "xcore_N12S"),
        "MS1": ("nfet_01v8", "NG", "VSS", "VREF1", "xvg1_SX"),
        "MS2": ("nfet_01v8", "NG", "VSS", "VREF2", "xvg2_SX"),
    },
    "pair1": {
        "MD": ("nfet_01v8", "xvg1_DN", "VSS", "xvg1_DN", "xvg1_DX"),
        "MF": ("nfet_01v8_lvt", "xvg1_DN", "VDD", "VREF1", "xvg1_FS"),
    },
    "pair2": {
        "MD": ("nfet_01v8", "xvg2_DN", "VSS", "xvg2_DN", "xvg2_DX"),
        "MF": ("nfet_01v8_lvt", "xvg2_DN", "VDD", "VREF2", "xvg2_FS"),
    },
}
UNITS = 10


@dataclass
class Device:
    model: str
    width: float
    length: float
    nets: tuple
    point: tuple
    centre: tuple = None

    @property
    def shorted(self):
        return len(set(self.nets[:3] if self.is_mos else self.nets[:2])) == 1

    @property
    def is_mos(self):
        return "fet" in self.model


class LayoutError(Exception):
    """An extraction or GDS that can't be read, or one that lacks what a check needs."""


def _base(net):
    return net.rsplit("/", 1)[-1]


def parse_ext(text):
    """Every device of a flat .ext file. MOS nets are (gate, source, drain, body); a resistor's or capacitor's are
    its two terminals, then its body or substrate."""
    scale = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not scale:
        raise LayoutError("the extraction has no scale line")
    unit = float(scale[1]) / 1e8
    devices = []
    for line in text.split("\n"):
        if not line.startswith("device "):
            continue
        fields = line.split()
        if len(fields) < 7:
            raise LayoutError(f"unparsed device line: {line}")
        kind, model = fields[1], fields[2].removeprefix("sky130_fd_pr__")
        x, y = int(fields[3]) * unit, int(fields[4]) * unit
        sizes = dict(re.findall(r"\b([wl])=(\d+)", line))
        nets = [_base(net) for net in re.findall(r'"([^"]*)"', line)]
        if kind == "msubckt" and len(nets) == 4:
            body, gate, source, drain = nets
            nets = (gate, source, drain, body)
        elif kind == "rsubckt" and len(nets) == 4:
            body, _, one, two = nets
            nets = (one, two, body)
        elif kind == "csubckt" and len(nets) == 3:
            body, top, bottom = nets
            nets = (top, bottom, body)
        else:
            raise LayoutError(f"unparsed device line: {line}")
        if "l" not in sizes:
            raise LayoutError(f"no length on the device line: {line}")
        width = int(sizes["w"]) * unit if "w" in sizes else None
        devices.append(Device(model, width, int(sizes["l"]) * unit, tuple(nets), (x, y)))
    if not devices:
        raise LayoutError("the extraction holds no device")
    return devices


def gate_centres(gds, cell, devices):
    """Sets each MOS device's centre to that of the gate shape that holds its extraction point."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds} holds no cell {cell}")
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    gates = (poly & diff).merged()
    for device in devices:
        if not device.is_mos:
            continue
        x, y = (round((value + 0.0025) / layout.dbu) for value in device.point)
        found = gates.interacting(db.Region(db.Box(x, y, x + 1, y + 1)))
        if found.count() != 1:
            raise LayoutError(f"no single gate under the {device.model} at {device.point}")
        box = found.bbox()
        device.centre = (box.center().x * layout.dbu, box.center().y * layout.dbu)


def extract(gds, cell, folder):
    """The devices of cell, flattened with its labels, extracted by Magic in folder, with their gate centres."""
    import klayout.db as db

    folder = Path(folder)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds} holds no cell {cell}")
    top.flatten(True)
    flat = folder / "flat.gds"
    layout.write(str(flat))
    script = folder / "extract.tcl"
    script.write_text(f"drc off\ngds read {flat}\nload {cell}\nselect top cell\nextract do local\n"
                      "foreach part {capacitance coupling resistance adjust} { extract no $part }\n"
                      "extract all\nputs EXTRACTED\nquit -noprompt\n")
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name], cwd=folder,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    ext = folder / f"{cell}.ext"
    if "EXTRACTED" not in run.stdout or not ext.exists():
        raise LayoutError(f"Magic did not extract {cell}: {run.stdout[-500:]}{run.stderr[-500:]}")
    devices = parse_ext(ext.read_text())
    gate_centres(flat, cell, devices)
    return devices


def classify(devices):
    """{group: {device: [units, unit first]}}, every MOS device that a group's nets name, shorted dummies aside."""
    found = {group: {name: [] for name in members} for group, members in GROUPS.items()}
    for device in devices:
        if not device.is_mos or device.shorted:
            continue
        gate, source, drain, _ = device.nets
        for group, members in GROUPS.items():
            for name, (model, want_gate, shared, unit, extension) in members.items():
                if device.model != model or gate != want_gate:
                    continue
                ends = {source, drain}
                if ends == {shared, unit}:
                    found[group][name].insert(0, device)
                elif ends == {shared, extension}:
                    found[group][name].append(device)
    return found


def _rows(centres):
    rows = []
    for x, y in sorted(centres, key=lambda point: point[1]):
        if rows and abs(rows[-1][0][1] - y) <= ROW_UM:
            rows[-1].append((x, y))
        else:
            rows.append([(x, y)])
    return [sorted(row) for row in rows]


def pitches(centres):
    """(x pitch, y pitch): the largest spacing of neighbouring gates in one row, and of neighbouring rows."""
    rows = _rows(centres)
    pitch_x = max((b[0] - a[0] for row in rows for a, b in zip(row, row[1:])), default=0.0)
    levels = [sum(y for _, y in row) / len(row) for row in rows]
    pitch_y = max((b - a for a, b in zip(levels, levels[1:])), default=0.0)
    return pitch_x, pitch_y


def check_group(group, members, devices):
    """[(check, passed, text)] for one group: unit counts, active centroids, sleep units, dummies at row ends and, in a
    well, dummy rows above and below."""
    results = []
    counts = {name: len(units) for name, units in members.items()}
    units_ok = all(count == UNITS for count in counts.values()) and all(
        units and {units[0].nets[1], units[0].nets[2]} == {GROUPS[group][name][2], GROUPS[group][name][3]}
        and sum(1 for unit in units if GROUPS[group][name][3] in unit.nets[1:3]) == 1
        for name, units in members.items())
    results.append((f"{group}: units", units_ok, ", ".join(f"{name} {count}" for name, count in counts.items())))
    if not units_ok:
        return results

    centroids = {name: tuple(sum(unit.centre[axis] for unit in units) / len(units) for axis in (0, 1))
                 for name, units in members.items()}
    spread = [max(c[axis] for c in centroids.values()) - min(c[axis] for c in centroids.values()) for axis in (0, 1)]
    text = "; ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in centroids.items())
    results.append((f"{group}: active centroids", max(spread) <= CENTROID_UM,
                    f"{text}; spread {spread[0]:.3f} x {spread[1]:.3f} um"))

    everything = [unit.centre for units in members.values() for unit in units]
    pitch_x, pitch_y = pitches(everything)
    sleep = {name: units[0].centre for name, units in members.items()}
    apart = [max(abs(a[axis] - b[axis]) for a in sleep.values() for b in sleep.values()) for axis in (0, 1)]
    results.append((f"{group}: sleep units", apart[0] <= pitch_x + SLACK_UM and apart[1] <= pitch_y + SLACK_UM,
                    "; ".join(f"{name} ({x:.3f}, {y:.3f})" for name, (x, y) in sleep.items())
                    + f"; apart {apart[0]:.3f} x {apart[1]:.3f} um, pitch {pitch_x:.3f} x {pitch_y:.3f} um"))

    models = {GROUPS[group][name][0] for name in members}
    rows = _rows(everything)
    ends = []
    for row in rows:
        low, high = row[0][0], row[-1][0]
        y = row[0][1]
        for side, edge in (("left", low), ("right", high)):
            beyond = [d for d in devices if d.is_mos and d.model in models and d.centre
                      and abs(d.centre[1] - y) <= ROW_UM and (d.centre[0] < edge if side == "left" else d.centre[0] > edge)]
            nearest = min(beyond, key=lambda d: abs(d.centre[0] - edge), default=None)
            if nearest is None or not nearest.shorted:
                ends.append(f"row at y {y:.3f} has no dummy at its {side} end")
    results.append((f"{group}: dummies", not ends, "; ".join(ends) or "every row ends in dummies"))

    # in an n-well, a row of dummies also stands between the outer matched rows and the well edge
    if any(model.startswith("pfet") for model in models):
        faced = []
        for side, row in (("below", rows[0]), ("above", rows[-1])):
            low, high, y = row[0][0], row[-1][0], row[0][1]
            beyond = [d for d in devices if d.is_mos and d.model in models and d.centre
                      and low - SLACK_UM <= d.centre[0] <= high + SLACK_UM
                      and (d.centre[1] < y - ROW_UM if side == "below" else d.centre[1] > y + ROW_UM)]
            nearest = min((abs(d.centre[1] - y) for d in beyond), default=0.0)
            facing = [d for d in beyond if abs(abs(d.centre[1] - y) - nearest) <= ROW_UM]
            if not facing or not all(d.shorted for d in facing):
                faced.append(f"no dummy row {side} the row at y {y:.3f}")
        results.append((f"{group}: well dummies", not faced, "; ".join(faced) or "dummy rows above and below"))
    return results


def check(devices, groups=None):
    """Every group's checks; groups with no device at all are left out unless named in groups."""
    found = classify(devices)
    results = []
    for group, members in found.items():
        if groups is None and not any(members.values()):
            continue
        if groups is not None and group not in groups:
            continue
        results.extend(check_group(group, members, devices))
    if not results:
        results.append(("groups", False, "no matched device found"))
    return results


# device list against the schematic

SCHEMATIC_DEVICE = re.compile(r"(?i)^x\S*\s+(.*?)\s(sky130_fd_pr__\S+)\s*(.*)$")


def _number(sizes, name):
    found = re.search(rf"(?i)(?:^|\s){name}\s*=\s*'?([\d.eE+-]+)", sizes)
    return float(found[1]) if found else None


def schematic_devices(text):
    """Counter of (model, W, L) of every kit device of the flat schematic below the subcircuit wardref."""
    from .netlist import logical_lines

    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].lower().startswith("x"):
            cells[current].append(line)

    def expand(cell, depth=0):
        if cell not in cells or depth > 10:
            raise LayoutError(f"the schematic has no subcircuit {cell}")
        count = Counter()
        for line in cells[cell]:
            match = SCHEMATIC_DEVICE.match(line)
            if match:
                model, sizes = match[2].removeprefix("sky130_fd_pr__"), match[3]
                count[(model, _number(sizes, "w"), _number(sizes, "l"))] += 1
            else:
                count += expand(line.split()[-1], depth + 1)
        return count

    return expand("wardref")


def drawn_devices(devices):
    """Counter of (model, W, L) of every extracted device but shorted dummies."""
    return Counter((d.model, d.width, d.length) for d in devices if not d.shorted)


def same_list(schematic, drawn):
    """[(kind, schematic count, drawn count)] of every kind whose counts differ; sizes agree within 1 %."""
    def close(a, b):
        return a == b or (a is not None and b is not None and abs(a - b) <= 0.01 * max(abs(a), abs(b)))

    left, right = Counter(schematic), Counter(drawn)
    differences = []
    for kind in sorted(set(left) | set(right), key=str):
        match = next((other for other in right if other[0] == kind[0] and close(other[1], kind[1])
                      and close(other[2], kind[2])), None) if kind in left else None
        if kind in left:
            count = right.pop(match, 0) if match else 0
            if count != left[kind]:
                differences.append((kind, left[kind], count))
    differences.extend((kind, 0, count) for kind, count in right.items() if count)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wardref.matching")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--schematic", help="flat-able schematic netlist whose device list the drawing must equal")
    parser.add_argument("--all", action="store_true", help="every group must be drawn")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as folder:
            devices = extract(arguments.gds, arguments.cell, folder)
        results = check(devices, list(GROUPS) if arguments.all else None)
        if arguments.schematic:
            differences = same_list(schematic_devices(Path(arguments.schematic).read_text()), drawn_devices(devices))
            results.append(("device list", not differences, "; ".join(
                f"{kind}: schematic {want}, drawn {have}" for kind, want, have in differences) or "equal"))
    except (LayoutError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, passed, text in results:
        print(f"{'pass' if passed else 'FAIL'} {name}: {text}")
    return 0 if all(passed for _, passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())

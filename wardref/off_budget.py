"""Off current of each device with EN low, from the off budget bench's device tables (python3 -m wardref.post
off_budget)."""

import re
from collections import defaultdict

from .raw import RawError

TABLES = {"sleep": "off_budget.txt", "active": "off_budget_mode.txt"}
SHOWN = 12


def read_table(text):
    """{device: drain current} from ngspice's 'show m : id' listing, which prints devices and values in rows."""
    devices, currents = [], []
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == ["device"]:
            devices += words[1:]
        elif words[:1] == ["id"]:
            currents += [float(word) for word in words[1:]]
    if not devices or len(devices) != len(currents):
        raise ValueError(f"{len(devices)} devices and {len(currents)} currents in the table")
    return dict(zip(devices, currents))


def device_name(instance):
    """Block and device of an instance, extension arrays merged: m.xdut.xcore.xm12_ext[3].msky130 -> core.m12_ext.
    ngspice cuts the names in its listing to 21 characters, which still leaves the block and the device."""
    parts = re.sub(r"^m\.xdut\.", "", instance).split(".")
    if len(parts) < 2 or not parts[1]:
        raise ValueError(f"no block and device in {instance}")
    block, device = parts[0], re.sub(r"\[.*$", "", parts[1])
    return f"{block[1:]}.{device[1:]}"


def budget(currents):
    """Each device's drain current magnitude, extension arrays summed, largest first."""
    total = defaultdict(float)
    for instance, current in currents.items():
        total[device_name(instance)] += abs(current)
    return sorted(total.items(), key=lambda item: -item[1])


def report(folder):
    """The largest currents and every buffer device's, in each of the bench's two tables."""
    for mode, table in TABLES.items():
        path = folder / table
        if not path.exists():
            raise RawError(f"no {table}")
        rows = budget(read_table(path.read_text()))
        print(f"MODE {'high' if mode == 'active' else 'low'}, drain current of each device (pA):")
        for name, current in rows[:SHOWN]:
            print(f"    {name:24s} {current * 1e12:8.2f}")
        print("the buffers, every device:")
        for name, current in rows:
            if name.startswith("range."):
                print(f"    {name:24s} {current * 1e12:8.2f}")
        print(f"largest_{mode}_pa = {rows[0][1] * 1e12:.6g}")

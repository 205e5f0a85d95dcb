"""Box drift of both outputs from 0 to 70 C, as ngspice simulates R1 and with R1's temperature coefficient put back.

ngspice drops the coefficient of res_xhigh_po's behavioural body, so the simulated core current is less steep than
silicon's. The second run works on a copy of the netlist with the coefficient put back (wardref.netlist), and the
judged figure is the larger drift of the two runs. Run as python3 -m wardref.drift DECK from the project's root.
"""

import sys

from .measure import box_drift_ppm
from .netlist import command_main, run_deck, with_r1_coefficient
from .post import OUTPUTS
from .raw import read_raw


def run(folder, name, deck, header, netlist, active):
    raw = run_deck(folder, name, deck, header, netlist, {"active": active}, ["drift.raw"])["drift.raw"]
    return read_raw(raw, ["temperature", *OUTPUTS])


def sweeps(folder, name, deck, header, netlist, active):
    """{"plain": data, "r1tc": data}: the deck on the netlist as ngspice simulates R1, and on a copy with R1's
    coefficient put back."""
    copy = folder / "cells_r1tc.spice"
    copy.write_text(with_r1_coefficient(netlist.read_text()))
    return {"plain": run(folder, f"{name}_plain", deck, header, netlist, active),
            "r1tc": run(folder, f"{name}_r1tc", deck, header, copy, active)}


def measure(deck, folder, header, netlist, active):
    runs = sweeps(folder, "drift", deck, header, netlist, active)
    figures = {}
    for output in OUTPUTS:
        drifts = {name: box_drift_ppm(data["temperature"], data[output]) for name, data in runs.items()}
        for name, drift in drifts.items():
            figures[f"drift_{output}_{name}_ppm"] = drift
        figures[f"drift_{output}_ppm"] = max(drifts.values())
    return figures


if __name__ == "__main__":
    sys.exit(command_main("wardref.drift", measure))

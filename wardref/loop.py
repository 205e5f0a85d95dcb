"""Gain of the core's positive-feedback loop over frequency, from two injections into a copy of the netlist.

With the injection at PG, v(ng)/v(pg) is the forward half of the loop with NG loaded as in the circuit; with it at
NG, v(pg)/v(ng) is the return half, so their product is the loop gain. Run as python3 -m wardref.loop DECK from
the project's root.
"""

import sys

import numpy as np

from .netlist import command_main, run_deck, with_lines_in_top
from .raw import RawError, read_raw

INJECTIONS = ["iinj_pg 0 PG dc 0 ac {inj_pg}", "iinj_ng 0 NG dc 0 ac {inj_ng}"]


def run(folder, name, deck, header, netlist, parameters):
    raw = run_deck(folder, name, deck, header, netlist, parameters, ["loop.raw"])["loop.raw"]
    return read_raw(raw, ["frequency", "v(xdut.pg)", "v(xdut.ng)"])


def loop_gain(forward, back):
    """Loop gain in dB over frequency from the two runs' responses."""
    gain = (forward["v(xdut.ng)"] / forward["v(xdut.pg)"]) * (back["v(xdut.pg)"] / back["v(xdut.ng)"])
    return np.real(forward["frequency"]), 20 * np.log10(np.abs(gain))


def measure(deck, folder, header, netlist, active):
    copy = folder / "cells_injected.spice"
    copy.write_text(with_lines_in_top(netlist.read_text(), INJECTIONS))
    forward = run(folder, "loop_pg", deck, header, copy, {"active": active, "inj_pg": 1, "inj_ng": 0})
    back = run(folder, "loop_ng", deck, header, copy, {"active": active, "inj_pg": 0, "inj_ng": 1})
    if not np.array_equal(forward["frequency"], back["frequency"]):
        raise RawError("the two injection runs were swept over different frequencies")
    frequency, gain = loop_gain(forward, back)
    if not np.all(np.isfinite(gain)):
        raise ValueError("the loop gain is not finite")
    return {"gain_dc_db": gain[0], "gain_peak_db": gain.max(), "gain_peak_hz": frequency[int(np.argmax(gain))]}


if __name__ == "__main__":
    sys.exit(command_main("wardref.loop", measure))

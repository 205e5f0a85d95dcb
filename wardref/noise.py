"""Spot noise of both outputs at 1 kHz in the active range, with R1's thermal noise and without it.

The kit's res_xhigh_po body is behavioural and makes no noise in .noise, so the judged run works on a copy of the
netlist that adds each segment's thermal noise (wardref.netlist). Run as python3 -m wardref.noise DECK from the
project's root.
"""

import sys

from .measure import spot_noise
from .netlist import command_main, run_deck, with_r1_noise
from .post import OUTPUTS
from .raw import read_raw


def run(folder, name, deck, header, netlist):
    """One run of the deck: {output: noise density at 1 kHz in nV/rtHz}."""
    raws = run_deck(folder, name, deck, header, netlist, {}, [f"noise_{output}.raw" for output in OUTPUTS])
    densities = {}
    for output in OUTPUTS:
        wave = read_raw(raws[f"noise_{output}.raw"], ["frequency", "onoise_spectrum"])
        densities[output] = spot_noise(wave["frequency"], wave["onoise_spectrum"], 1e3) * 1e9
    return densities


def measure(deck, folder, header, netlist, active):
    copy = folder / "cells_r1noise.spice"
    copy.write_text(with_r1_noise(netlist.read_text()))
    without = run(folder, "noise_without_r1", deck, header, netlist)
    judged = run(folder, "noise_with_r1", deck, header, copy)
    figures = {}
    for output in OUTPUTS:
        figures[f"vn_{output}_without_r1_nv"] = without[output]
        figures[f"vn_{output}_nv"] = judged[output]
    return figures


if __name__ == "__main__":
    sys.exit(command_main("wardref.noise", measure))

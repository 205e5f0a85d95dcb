"""Spot noise of both outputs at 1 kHz in the active range, with R1's thermal noise and without it.

The kit's res_xhigh_po body is behavioural and makes no noise in .noise, so the judged run works on a copy of the
netlist that adds each segment's thermal noise (wardref.netlist). Run as python3 -m wardref.noise DECK from the
project's root.
"""

import sys

from .measure import spot_noise
from .netlist import environment, run_deck, with_r1_noise
from .post import OUTPUTS
from .raw import RawError, read_raw


def run(folder, name, deck, header, netlist):
    """One run of the deck: {output: noise density at 1 kHz in nV/rtHz}."""
    raws = run_deck(folder, name, deck, header, netlist, {}, [f"noise_{output}.raw" for output in OUTPUTS])
    densities = {}
    for output in OUTPUTS:
        wave = read_raw(raws[f"noise_{output}.raw"], ["frequency", "onoise_spectrum"])
        densities[output] = spot_noise(wave["frequency"], wave["onoise_spectrum"], 1e3) * 1e9
    return densities


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m wardref.noise DECK", file=sys.stderr)
        return 2
    try:
        folder, header, netlist, _ = environment()
        copy = folder / "cells_r1noise.spice"
        copy.write_text(with_r1_noise(netlist.read_text()))
        without = run(folder, "noise_without_r1", argv[0], header, netlist)
        judged = run(folder, "noise_with_r1", argv[0], header, copy)
    except (KeyError, OSError, ValueError, RawError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for output in OUTPUTS:
        print(f"vn_{output}_without_r1_nv = {without[output]:.6g}")
        print(f"vn_{output}_nv = {judged[output]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

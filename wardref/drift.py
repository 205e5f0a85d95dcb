"""Box drift of both outputs from 0 to 70 C, as ngspice simulates R1 and with R1's temperature coefficient put back.

ngspice drops the coefficient of res_xhigh_po's behavioural body, so the simulated core current is less steep than
silicon's. The second run adds, across every res_xhigh_po of the netlist copy, a current that turns the kit's body
resistance R into R (1 + tc1 dT + tc2 dT^2), with the kit's own tc1 and tc2 and dT from the kit's 25 C. The judged
figure is the larger drift of the two runs. Run as python3 -m wardref.drift DECK from the project's root.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import box_drift_ppm
from .post import OUTPUTS
from .raw import RawError, read_raw

# res_xhigh_po body temperature coefficients and effective size, from the kit's model card
TC1 = "(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)"
TC2 = "2.7e-6"
RESISTOR = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\s+(.*)$")


def _size(text, name):
    found = re.search(rf"(?i)\b{name}\s*=\s*([\d.eE+-]+)", text)
    if not found:
        raise ValueError(f"no {name} on the resistor line: {text}")
    return float(found[1])


def with_r1_coefficient(netlist):
    """The netlist with a correcting current across every res_xhigh_po body."""
    lines, count = [], 0
    for line in netlist.split("\n"):
        lines.append(line)
        match = RESISTOR.match(line)
        if not match:
            continue
        name, plus, minus, sizes = match.groups()
        width, length = _size(sizes, "w"), _size(sizes, "l")
        body = (f"(sw_sky130_fd_pr__res_xhigh_po_rs*({length}-0.0592)"
                f"/({width}-0.056+2*sw_polycd-0.0672*max(0.69-{width},0)))")
        factor = f"(1+{TC1}*(temper-25)+{TC2}*(temper-25)*(temper-25))"
        lines.append(f"b{name}_tc {plus} {minus} i = {{1/{body}}}*v({plus},{minus})*(1/{factor}-1)")
        count += 1
    if not count:
        raise ValueError("the netlist holds no res_xhigh_po")
    return "\n".join(lines)


def deck_text(deck, header, netlist, active):
    """The deck with models, cells and its parameters, its own includes made absolute."""
    body = deck.read_text().split("\n")

    def absolute(line):
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        return f".include {(deck.parent / match[1]).resolve()}" if match else line

    return "\n".join([body[0], f".include {header}", f".include {netlist}", *map(absolute, body[1:-1]),
                      f".param active={active}", ".end", ""]).replace(".param active=0\n", "", 1)


def simulate(folder, name, text):
    """Run one deck in folder; its raw file drift.raw is renamed name.raw."""
    (folder / f"{name}.sp").write_text(text)
    (folder / "drift.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    path = folder / "drift.raw"
    if path.exists():
        path.rename(folder / f"{name}.raw")
    return read_raw(folder / f"{name}.raw", ["temp-sweep", *(f"v({one})" for one in OUTPUTS)])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m wardref.drift DECK", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        active = os.environ.get("SIGNOFF_ACTIVE", "0")
        deck = Path(argv[0])
        copy = folder / "cells_r1tc.spice"
        copy.write_text(with_r1_coefficient(netlist.read_text()))
        runs = {"plain": simulate(folder, "drift_plain", deck_text(deck, header, netlist, active)),
                "r1tc": simulate(folder, "drift_r1tc", deck_text(deck, header, copy, active))}
    except (KeyError, OSError, ValueError, RawError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for output in OUTPUTS:
        drifts = {run: box_drift_ppm(data["temp-sweep"], data[f"v({output})"]) for run, data in runs.items()}
        for run, drift in drifts.items():
            print(f"drift_{output}_{run}_ppm = {drift:.6g}")
        print(f"drift_{output}_ppm = {max(drifts.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Copies of the configured netlist (schematic or extracted) with what a bench adds inside the reference, and the
runs of a command bench's own decks.

R1 is found by either device name: the generic sky130_fd_pr__res_xhigh_po with its w, or the fixed-width
sky130_fd_pr__res_xhigh_po_0p35 that Magic extracts with only l. A segment whose two ends are one net is a shorted
dummy and is left alone.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .raw import RawError

# res_xhigh_po body, from the kit's model card
TC1 = "(-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)"
TC2 = "2.7e-6"
RESISTOR = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po(_0p35)?\s+(.*)$")
FIXED_WIDTH = 0.35
TOP = "wardref"


def logical_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _size(sizes, name, line):
    found = re.search(rf"(?i)(?:^|\s){name}\s*=\s*'?([\d.eE+-]+)", sizes)
    if not found:
        raise ValueError(f"no {name} on the resistor line: {line}")
    return float(found[1])


def resistors(text):
    """Every R1 segment that is not a shorted dummy: (line index, name, plus, minus, width, length)."""
    found = []
    for index, line in enumerate(logical_lines(text)):
        match = RESISTOR.match(line)
        if not match:
            continue
        name, plus, minus, fixed, sizes = match.groups()
        if plus.lower() == minus.lower():
            continue
        width = FIXED_WIDTH if fixed else _size(sizes, "w", line)
        found.append((index, name, plus, minus, width, _size(sizes, "l", line)))
    if not found:
        raise ValueError("the netlist holds no res_xhigh_po segment")
    return found


def body_resistance(width, length):
    """The kit's body resistance of one segment, as an ngspice expression (heads and voltage terms left out)."""
    return (f"(sw_sky130_fd_pr__res_xhigh_po_rs*({length}-0.0592)"
            f"/({width}-0.056+2*sw_polycd-0.0672*max(0.69-{width},0)))")


def _after_each_resistor(text, extra):
    lines = logical_lines(text)
    added = {index: extra(name, plus, minus, width, length)
             for index, name, plus, minus, width, length in resistors(text)}
    out = []
    for index, line in enumerate(lines):
        out.append(line)
        out.extend(added.get(index, []))
    return "\n".join(out)


def with_r1_coefficient(text):
    """The netlist with a correcting current across every segment that turns its body resistance R into
    R (1 + tc1 dT + tc2 dT^2), dT from the kit's 25 C, because ngspice drops the behavioural body's coefficient."""

    def correction(name, plus, minus, width, length):
        factor = f"(1+{TC1}*(temper-25)+{TC2}*(temper-25)*(temper-25))"
        return [f"b{name}_tc {plus} {minus} i = {{1/{body_resistance(width, length)}}}*v({plus},{minus})*(1/{factor}-1)"]

    return _after_each_resistor(text, correction)


def with_r1_noise(text):
    """The netlist with the thermal noise of every segment, which the behavioural body does not make.

    An auxiliary resistor of the body's value is shorted by a zero-volt source, so it carries no bias, and its
    noise current 4kT/R is copied across the segment by a current-controlled current source."""

    def noise(name, plus, minus, width, length):
        return [f"r{name}_noise {name}_noise 0 r={{{body_resistance(width, length)}}}",
                f"v{name}_noise {name}_noise 0 dc 0",
                f"f{name}_noise {plus} {minus} v{name}_noise 1"]

    return _after_each_resistor(text, noise)


def with_lines_in_top(text, extra):
    """The netlist with lines added at the end of the reference's own subcircuit."""
    lines = logical_lines(text)
    inside, out, placed = False, [], False
    for line in lines:
        if re.match(rf"(?i)^\.subckt\s+{TOP}\s", line):
            inside = True
        elif inside and re.match(r"(?i)^\.ends", line):
            out.extend(extra)
            inside, placed = False, True
        out.append(line)
    if not placed:
        raise ValueError(f"the netlist has no subcircuit {TOP}")
    return "\n".join(out)


def is_flat(text):
    """True for an extracted netlist, in which the leaves' nets are flat names such as xvg1_DN."""
    return not re.search(r"(?im)^\.subckt\s+wardref_vgen\s", text)


def flat_probes(deck, netlist):
    """The deck with hierarchical names below the reference (xdut.xvg1.dn) in their flat form (xdut.xvg1_dn)
    where the netlist is extracted. signoff does this only for deck benches."""
    if not is_flat(netlist):
        return deck
    return re.sub(r"(?i)\b(xdut)\.(x\w+)\.(\w+)", r"\1.\2_\3", deck)


def deck_text(deck, header, netlist, parameters):
    """The deck with models, cells and its parameters. A parameter given here replaces the deck's own default."""
    deck = Path(deck)
    lines = deck.read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"(?i)^\.param\s+(\w+)\s*=", line)
        if match and match[1].lower() in parameters:
            continue
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if match:
            included = (deck.parent / match[1]).read_text()

            # the deck's own copy of the reference gives way to the configured netlist, as signoff does for deck
            # benches; the bench's other includes are inlined, so that their probes take the netlist's names too
            if not re.search(rf"(?im)^\.subckt\s+{TOP}\s", included):
                body.extend(included.split("\n"))
            continue
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body,
                      *(f".param {name}={value}" for name, value in parameters.items()), ".end", ""])
    return flat_probes(text, Path(netlist).read_text())


def simulate(folder, name, text):
    """Run one deck in folder as name.sp and return ngspice's output; fail on an error or a nodeset on a node
    that the netlist does not have."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    print(done.stdout)
    if done.returncode != 0 or re.search(r"(?m)^Error", output):
        raise RuntimeError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    if re.search(r"(?i)nodeset.*(not found|non-?existent|no such node)|(not found|non-?existent).*nodeset", output):
        raise RuntimeError(f"a nodeset of {name}.sp names a node that the netlist does not have")
    return output


def environment():
    """(folder, header, netlist, active) of a command bench, from the variables that signoff sets."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            os.environ.get("SIGNOFF_ACTIVE", "0"))


def run_deck(folder, name, deck, header, netlist, parameters, written):
    """Run the deck as name.sp and keep each raw file that it writes (by its own name in written) as name_FILE.

    A raw file left by an earlier run is removed first, so a run that writes none leaves none to be read."""
    folder = Path(folder)
    for raw in written:
        (folder / raw).unlink(missing_ok=True)
    simulate(folder, name, deck_text(deck, header, netlist, parameters))
    kept = {}
    for raw in written:
        kept[raw] = folder / f"{name}_{raw}"
        if (folder / raw).exists():
            (folder / raw).rename(kept[raw])
    return kept


def command_main(module, measure, argv=None):
    """The body of a command bench: measure(deck, folder, header, netlist, active) returns {figure: value}, which
    is printed for signoff. Any failure to simulate or to read a run exits 1 with no figure."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m {module} DECK", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[0], *environment())
    except (KeyError, OSError, ValueError, RawError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

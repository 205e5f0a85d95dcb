"""Each mismatch sample's figures, gathered from the run folders of a mismatch run into one table.

signoff prints only each figure's spread; the datasheet's histograms and the range difference's spread need every
sample. Run as python3 -m wardref.samples RUNS OUT.csv, where RUNS holds the folders CORNER_active_A_sample_N.
"""

import csv
import re
import sys
from pathlib import Path

FIGURES = ["vref1", "vref2", "range_diff_vref1_mv", "range_diff_vref2_mv"]
FOLDER = re.compile(r"^(\w+?)_active_(\d)_sample_(\d+)$")


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)")


def printed(log):
    """{name: value} of every 'name = number' line that a run printed; a measure's line gives its first number."""
    found = {}
    for line in Path(log).read_text(errors="replace").split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def gather(runs):
    """(rows, missing): one row for each run, and the runs that lack a figure, as 'folder: figure'."""
    rows, missing = [], []
    for folder in sorted(Path(runs).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        log = folder / "run.log"
        values = printed(log) if log.is_file() else {}
        row = {"corner": match[1], "active": int(match[2]), "sample": int(match[3])}
        for figure in FIGURES:
            row[figure] = values.get(figure, "")
            if figure not in values:
                missing.append(f"{folder.name}: {figure}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{runs} holds no mismatch sample's folder")
    rows.sort(key=lambda row: (row["corner"], row["active"], row["sample"]))
    return rows, missing


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m wardref.samples RUNS OUT.csv", file=sys.stderr)
        return 2
    rows, missing = gather(argv[0])
    with open(argv[1], "w", newline="") as out:
        writer = csv.DictWriter(out, ["corner", "active", "sample", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)
    print(f"{len(rows)} runs written to {argv[1]}")
    for item in missing:
        print(f"missing: {item}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

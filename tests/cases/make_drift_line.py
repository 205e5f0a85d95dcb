"""Writes drift_line.raw, the box-drift test case: an ngspice ASCII raw file of a straight line.

VREF1 rises 1.4 mV from 0 to 70 C about a mean of 0.13 V, so its box drift is
1.4e-3 / (0.13 * 70) = 153.85 ppm/C. Run: python3 tests/cases/make_drift_line.py
"""

from pathlib import Path

POINTS = 8


def main():
    lines = [
        "Title: drift_line.raw, written by tests/cases/make_drift_line.py",
        "Date: Wed Dec 23 00:00:00  2026",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        "No. Variables: 2",
        f"No. Points: {POINTS}",
        "Variables:",
        "\t0\ttemp-sweep\ttemperature",
        "\t1\tv(vref1)\tvoltage",
        "Values:",
    ]
    for index in range(POINTS):
        temperature = 10.0 * index
        lines.append(f" {index}\t{temperature:.16e}")
        lines.append(f"\t{0.1293 + 1.4e-3 * temperature / 70:.16e}")
    (Path(__file__).parent / "drift_line.raw").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

"""Writes doc/datasheet_table.rst, the datasheet's table of electrical characteristics, from the recorded runs.

The extracted layout's figures come from the run folders of make record (build/signoff/wardref/spec), the
schematic's from those of make record-schematic (build/signoff/schematic/spec), and the mismatch figures from
runs/montecarlo_samples.csv (make montecarlo). Each figure is the minimum, the value at tt and the maximum over
the corners that ran. Run from the project's root as python3 doc/datasheet_table.py; a missing run folder or
figure exits 1 and names it.
"""

import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wardref.raw import RawError, read_raw  # noqa: E402
from wardref.samples import printed  # noqa: E402

SOURCES = {"extracted": Path("build/signoff/wardref/spec"), "schematic": Path("build/signoff/schematic/spec")}
MAKERS = {"extracted": "make record", "schematic": "make record-schematic"}
SAMPLES = Path("runs/montecarlo_samples.csv")
OUT = Path("doc/datasheet_table.rst")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_active_(?P<active>\d))?(?:_vdd_(?P<vdd>[\d.]+))?(?:_temp_\S+)?$")
TYPICAL = ("tt", "tt at 1.8 V")
LOGS = ("run.log", "post.log", "command.log")
RANGES = {"sleep": "0", "active": "1"}



def either(pattern):
    """The larger of a figure of VREF1 and of VREF2."""
    return lambda run: max(run[pattern.format("vref1")], run[pattern.format("vref2")])


# parameter, range, bench, figure (or a function of a run's figures), scale, unit, digits
ROWS = [
    ("VREF1", "sleep", "function", "vref1_sleep", 1e3, "mV", 2),
    ("VREF1", "active", "function", "vref1_active", 1e3, "mV", 2),
    ("VREF2", "sleep", "function", "vref2_sleep", 1e3, "mV", 2),
    ("VREF2", "active", "function", "vref2_active", 1e3, "mV", 2),
    ("Step of either output between the ranges", "both", "function", "range_step_mv", 1, "mV", 3),
    ("Supply current, 27 C, 1.8 V", "sleep", "idd", "idd_sleep_na", 1, "nA", 0),
    ("Supply current, 27 C, 1.8 V", "active", "idd", "idd_active_na", 1, "nA", 0),
    ("Start-up to 1 % of the final value", "sleep", "startup", "settle_ms", 1e3, "us", 0),
    ("Settling to 1 % after either MODE edge", "both", "function", "settle_mode_us", 1, "us", 0),
    ("Supply current with EN low", "both", "enable", "idd_off_na", 1e3, "pA", 0),
    ("Either output 100 us after EN falls", "both", "enable", "off_vref_mv", 1, "mV", 2),
    ("Enable time to 1 %, from EN's rise", "sleep", "enable", "startup_en_ms", 1e3, "us", 0),
    ("Enable time to 1 %, from EN's rise", "active", "enable", "startup_en_active_ms", 1e3, "us", 1),
    ("Recovery after a 2 us low pulse on EN", "active", "enable", "startup_en_pulse_ms", 1e3, "us", 1),
    ("VREF1 excursion after the edge to active", "both", "function", "excursion_up_vref1_mv", 1, "mV", 1),
    ("VREF1 excursion after the edge to sleep", "both", "function", "excursion_down_vref1_mv", 1, "mV", 1),
    ("VREF2 excursion after the edge to active", "both", "function", "excursion_up_vref2_mv", 1, "mV", 1),
    ("VREF2 excursion after the edge to sleep", "both", "function", "excursion_down_vref2_mv", 1, "mV", 1),
    ("Drift 0 to 70 C, as ngspice simulates R1", "sleep", "drift", either("drift_{}_plain_ppm"), 1, "ppm/C", 1),
    ("Drift 0 to 70 C, as ngspice simulates R1", "active", "drift", either("drift_{}_plain_ppm"), 1, "ppm/C", 1),
    ("Drift 0 to 70 C, with R1's coefficient", "sleep", "drift", either("drift_{}_r1tc_ppm"), 1, "ppm/C", 1),
    ("Drift 0 to 70 C, with R1's coefficient", "active", "drift", either("drift_{}_r1tc_ppm"), 1, "ppm/C", 1),
    ("Model's drift, as ngspice simulates R1", "sleep", "model", "model_drift_plain_ppm", 1, "ppm/C", 1),
    ("Model's drift, with R1's coefficient", "sleep", "model", "model_drift_r1tc_ppm", 1, "ppm/C", 1),
    ("Model against transistors, 0 to 70 C", "sleep", "model", "err_mv", 1, "mV", 3),
    ("Model against transistors, 0 to 70 C", "active", "model", "err_mv", 1, "mV", 3),
    ("Model against transistors, with R1's coefficient", "sleep", "model", "err_r1tc_mv", 1, "mV", 3),
    ("Model against transistors, with R1's coefficient", "active", "model", "err_r1tc_mv", 1, "mV", 3),
    ("PSRR at 100 Hz, VREF1", "sleep", "psrr", "psrr_vref1_db", 1, "dB", 1),
    ("PSRR at 100 Hz, VREF1", "active", "psrr", "psrr_vref1_db", 1, "dB", 1),
    ("PSRR at 100 Hz, VREF2", "sleep", "psrr", "psrr_vref2_db", 1, "dB", 1),
    ("PSRR at 100 Hz, VREF2", "active", "psrr", "psrr_vref2_db", 1, "dB", 1),
    ("Spot noise at 1 kHz, VREF1, .noise", "active", "noise", "vn_vref1_nv", 1, "nV/rtHz", 1),
    ("Spot noise at 1 kHz, VREF2, .noise", "active", "noise", "vn_vref2_nv", 1, "nV/rtHz", 1),
    ("R1's share of the spot noise, .noise", "active", "noise",
     lambda run: math.sqrt(max(run["vn_vref1_nv"] ** 2 - run["vn_vref1_without_r1_nv"] ** 2, 0.0)), 1, "nV/rtHz", 1),
    ("Spot noise at 1 kHz, model", "active", "model", "model_vn_nv", 1, "nV/rtHz", 1),
    ("R1's share of the spot noise, model", "active", "model", "model_vn_r1_nv", 1, "nV/rtHz", 1),
    ("Core loop gain, largest", "sleep", "loop", "gain_peak_db", 1, "dB", 1),
    ("Core loop gain, largest", "active", "loop", "gain_peak_db", 1, "dB", 1),
]


class Missing(Exception):
    pass


def figures(folder):
    """{name: value} of every figure that a run folder's logs print."""
    found = {}
    for log in LOGS:
        if (folder / log).is_file():
            found.update(printed(folder / log))
    return found


def runs(root, bench, wanted):
    """{corner and supply: figures} of the bench's runs in one range ('0', '1', or None for every folder)."""
    folder = root / bench
    if not folder.is_dir():
        raise Missing(f"{folder}: no such run folder")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if not match or "sample" in run.name:
            continue
        if wanted is not None and match["active"] not in (None, wanted):
            continue
        key = match["corner"] if match["vdd"] is None else f"{match['corner']} at {match['vdd']} V"
        found[key] = figures(run)
    if not found:
        raise Missing(f"{folder}: no corner's run")
    return found


def spread(root, bench, figure, scale, band):
    wanted = RANGES.get(band)
    values = {}
    for corner, printed in runs(root, bench, wanted).items():
        try:
            values[corner] = (figure(printed) if callable(figure) else printed[figure]) * scale
        except KeyError as error:
            raise Missing(f"{root / bench}/{corner}: no figure {error.args[0]}") from error
    typical = next((values[key] for key in TYPICAL if key in values), None)
    if typical is None:
        raise Missing(f"{root / bench}: no run at tt")
    return min(values.values()), typical, max(values.values()), len(values)


def supply_over_temperature(root):
    """(min, tt's range, max) of the supply current over 0 to 70 C in each range, from the drift bench's raws with
    R1's coefficient put back, as silicon would give it."""
    result = {}
    for band, active in RANGES.items():
        low, high, typical = [], [], None
        for run in sorted((root / "drift").glob(f"*_active_{active}*")):
            try:
                wave = read_raw(run / "drift_r1tc_drift.raw", ["idd_na"])["idd_na"]
            except RawError as error:
                raise Missing(str(error)) from error
            low.append(wave.min())
            high.append(wave.max())
            if run.name in (f"tt_active_{active}", f"tt_active_{active}_vdd_1.8"):
                typical = (wave.min(), wave.max())
        if not low or typical is None:
            raise Missing(f"{root / 'drift'}: no drift raw in the {band} range")
        result[band] = (min(low), typical, max(high))
    return result


def mismatch():
    """{band: (sigma/mean of VREF1 and VREF2 in %, and the mean and sigma of the range difference in mV)}."""
    if not SAMPLES.is_file():
        raise Missing(f"{SAMPLES}: no such file (make montecarlo)")
    rows = list(csv.DictReader(SAMPLES.open()))
    result, empty = {}, 0
    for band, active in RANGES.items():
        chosen = [row for row in rows if row["active"] == active]
        for output in ("vref1", "vref2"):
            values = np.array([float(row[output]) for row in chosen if row[output]])
            empty += len(chosen) - values.size
            result[(band, output)] = (values.std(ddof=1) / values.mean() * 100, values.size)
    for output in ("vref1", "vref2"):
        chosen = [row for row in rows if row["active"] == "0"]
        values = np.array([float(row[f"range_diff_{output}_mv"]) for row in chosen if row[f"range_diff_{output}_mv"]])
        empty += len(chosen) - values.size
        result[("difference", output)] = (values.mean(), values.std(ddof=1), np.abs(values).max(), values.size)
    return result, empty


def cell(values, digits):
    if values is None:
        return "not run", "", ""
    low, typical, high = values[:3]
    return tuple(f"{value:.{digits}f}" for value in (low, typical, high))


def table():
    lines = [".. This file is generated by doc/datasheet_table.py from the recorded runs; do not edit it.", "",
             ".. list-table::", "   :header-rows: 2", "   :widths: 30 7 7 7 7 7 7 7 9 9", "",
             "   * - Parameter", "     - Range", "     - Extracted", "     -", "     -", "     - Schematic", "     -",
             "     -", "     - Unit", "     - Bench",
             "   * -", "     -", "     - min", "     - typ", "     - max", "     - min", "     - typ", "     - max",
             "     -", "     -"]
    failures = []
    for parameter, band, bench, figure, scale, unit, digits in ROWS:
        columns = []
        for where, root in SOURCES.items():
            try:
                columns += cell(spread(root, bench, figure, scale, band), digits)
            except Missing as error:
                failures.append(f"{error} ({MAKERS[where]})")
                columns += ("", "", "")
        lines += [f"   * - {parameter}", f"     - {band}", *(f"     - {value}" for value in columns),
                  f"     - {unit}", f"     - {bench}"]

    for where, root in SOURCES.items():
        try:
            supply = supply_over_temperature(root)
        except Missing as error:
            failures.append(f"{error} ({MAKERS[where]})")
            continue
        if where == "extracted":
            extracted = supply
        else:
            schematic = supply
    if not failures:
        for band in RANGES:
            columns = []
            for supply in (extracted, schematic):
                low, typical, high = supply[band]
                columns += [f"{low:.0f}", f"{typical[0]:.0f} to {typical[1]:.0f}", f"{high:.0f}"]
            lines += ["   * - Supply current, 0 to 70 C, 1.5 to 1.95 V, with R1's coefficient", f"     - {band}", *(f"     - {value}" for value in columns),
                      "     - nA", "     - drift"]

    try:
        spreads, empty = mismatch()
    except Missing as error:
        failures.append(str(error))
        spreads, empty = {}, 0
    if empty:
        failures.append(f"{SAMPLES}: {empty} samples gave no value")
    if spreads:
        lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 40 12 12 12 12", "",
                  "   * - Mismatch at tt, extracted layout", "     - Samples", "     - Mean", "     - Sigma",
                  "     - Largest"]
        for band in RANGES:
            for output in ("vref1", "vref2"):
                value, count = spreads[(band, output)]
                lines += [f"   * - {output.upper()} sigma over mean, {band} range (%)", f"     - {count}", "     -",
                          f"     - {value:.2f}", "     -"]
        for output in ("vref1", "vref2"):
            mean, sigma, largest, count = spreads[("difference", output)]
            lines += [f"   * - {output.upper()} in the active range less the sleep range (mV)", f"     - {count}",
                      f"     - {mean:.2f}", f"     - {sigma:.2f}", f"     - {largest:.2f}"]
    return "\n".join(lines) + "\n", failures


def main():
    text, failures = table()
    if failures:
        for failure in failures:
            print(f"missing: {failure}", file=sys.stderr)
        return 1
    OUT.write_text(text)
    print(f"{OUT} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())

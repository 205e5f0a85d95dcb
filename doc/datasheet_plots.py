"""Draws the datasheet's plots, doc/datasheet_*.png, from the recorded runs of make record and make montecarlo.

Run from the project's root as python3 doc/datasheet_plots.py [PLOT ...], or make datasheet; --root and --samples
point it at other copies of the runs and --out at another folder. Each plot's inputs must all be readable, or the
plot is not drawn and the script exits 1, naming what is missing and the make target that writes it.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FuncFormatter

# run as a script, the package is not on the path, so the project's root is put there
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wardref.raw import RawError, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_low_rc")
CORNER_VDD = {"tt": "1.8", "ss_cold": "1.5", "ff_hot": "1.95", "ss_cold_low_rc": "1.5"}
OTHERS = CORNERS[1:]
RANGES = {0: "sleep", 1: "active"}
RANGE_NAMES = {0: "sleep range (MODE low)", 1: "active range (MODE high)"}
COLOURS = dict(zip(CORNERS, ("C0", "C1", "C2", "C3")))
OUTPUT_COLOURS = {"vref1": "C0", "vref2": "C3"}
RUN = "signoff run signoff/wardref.toml, extracted layout"
MONTECARLO = "make montecarlo (signoff sim signoff/wardref.toml mismatch --samples {samples}), extracted layout"
SAMPLE_COLUMNS = ("corner", "active", "sample", "vref1", "vref2", "range_diff_vref1_mv", "range_diff_vref2_mv")
MODEL_COLUMNS = ("temperature", "vref1", "vref2", "model", "vref1_r1tc", "vref2_r1tc", "model_r1tc")
FOLLOW_LIMIT = 0.1e-3
MODEL_LIMIT_MV = 1.0
WIDE = dict(lw=1.4)
THIN = dict(lw=0.6, alpha=0.45)

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "axes.grid": True,
                     "grid.linewidth": 0.4, "grid.alpha": 0.5})


class NotDrawn(Exception):
    """A plot whose inputs are missing, unreadable or fail a check; each argument names one and says why."""


class Inputs:
    """A plot's inputs, read on past a failure so that the plot names everything it lacks at once."""

    def __init__(self):
        self.read, self.failures = [], []

    def take(self, step, *arguments):
        try:
            return step(*arguments)
        except NotDrawn as error:
            self.failures.extend(error.args)
            return None

    def check(self):
        if self.failures:
            raise NotDrawn(*self.failures)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def raw(path, traces, target="make record"):
    try:
        return read_raw(path, traces)
    except RawError as error:
        raise NotDrawn(f"{shown(path)}: {str(error).split(': ', 1)[-1]}; {target} writes it") from error


def table(path, columns, target):
    """The rows of a CSV file as dicts of strings, after checking that it has every wanted column."""
    path = Path(path)
    if not path.is_file():
        raise NotDrawn(f"{shown(path)}: no such file; {target} writes it")
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        lacking = [column for column in columns if column not in (reader.fieldnames or [])]
        if lacking:
            raise NotDrawn(f"{shown(path)}: no column {', '.join(lacking)} (an earlier format?); {target} writes it")
        rows = list(reader)
    if not rows:
        raise NotDrawn(f"{shown(path)}: no rows; {target} writes it")
    return rows


def number(text, path, line, column, target):
    try:
        value = float(text)
    except ValueError:
        raise NotDrawn(f"{shown(path)}, line {line}: {column} '{text}' is not a number; {target} writes it") from None
    if not math.isfinite(value):
        raise NotDrawn(f"{shown(path)}, line {line}: {column} is {text}; {target} writes it")
    return value


def figure_with(columns=1, title=""):
    figure, axes = plt.subplots(1, columns, figsize=(6.4, 4.0), dpi=100, squeeze=False)
    if title:
        figure.suptitle(title, fontsize=9)
    return figure, list(axes[0])


def finish(figure, source, top=0.95):
    figure.text(0.01, 0.012, source, fontsize=6, color="dimgray", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.035, 1, top))


def corner_legend(axis, extra=(), **options):
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    axis.legend(handles=handles + list(extra), **options)


def run_folder(root, bench, name):
    """A corner's run at the corner's own supply, where the rows ran over the supply range."""
    corner = name.split("_active_")[0]
    at_supply = root / bench / f"{name}_vdd_{CORNER_VDD[corner]}"
    return at_supply if at_supply.is_dir() else root / bench / name


# output and supply current against temperature

def drift_runs(root):
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        for active in RANGES:
            folder = run_folder(root, "drift", f"{corner}_active_{active}")
            inputs.read.append(folder)
            for kind in ("plain", "r1tc"):
                runs[corner, active, kind] = inputs.take(raw, folder / f"drift_{kind}_drift.raw",
                                                         ["temperature", "vref1", "vref2", "idd_na"])
    inputs.check()
    return runs, inputs.read


def vref_temperature(root, samples):
    runs, read = drift_runs(root)

    apart = 0.0
    for (corner, active, kind), data in runs.items():
        gap = float(np.max(np.abs(data["vref2"] - data["vref1"])))
        if gap >= FOLLOW_LIMIT:
            raise NotDrawn(f"{shown(root / 'drift')}: VREF2 is {gap * 1e3:.3f} mV from VREF1 at {corner}, "
                           f"{RANGES[active]} range, {kind} run, so VREF1 alone does not show both outputs")
        apart = max(apart, gap)

    figure, axes = figure_with(2, "VREF1 against temperature, both ranges, every corner")
    for axis, kind, name in zip(axes, ("plain", "r1tc"), ("plain: R1 as ngspice simulates it",
                                                          "r1tc: R1's temperature coefficient put back")):
        for corner in CORNERS:
            sleep, active = runs[corner, 0, kind], runs[corner, 1, kind]
            axis.plot(sleep["temperature"], sleep["vref1"] * 1e3, color=COLOURS[corner], **WIDE)
            axis.plot(active["temperature"], active["vref1"] * 1e3, "o", color=COLOURS[corner], ms=3.5, mfc="none",
                      mew=0.8)
        axis.set_title(name)
        axis.set_xlabel("temperature (°C)")
        axis.set_ylabel("VREF1 (mV)")
    ranges = [Line2D([], [], color="black", label="sleep range"),
              Line2D([], [], color="black", ls="none", marker="o", ms=3.5, mfc="none", label="active range")]
    for axis in axes:
        low, high = axis.get_ylim()
        axis.set_ylim(low, high + 0.3 * (high - low))
    corner_legend(axes[0], ranges, loc="upper left", ncol=2)
    figure.text(0.5, 0.905, f"VREF2 follows VREF1 within {apart * 1e6:.2g} µV at every point and is not drawn",
                ha="center", fontsize=7)
    finish(figure, f"{RUN}, {shown(root / 'drift')}", top=0.935)
    return figure, read, []


def idd_temperature(root, samples):
    runs, read = drift_runs(root)

    figure, axes = figure_with(2, "Supply current against temperature, with R1's coefficient")
    for axis, active in zip(axes, RANGES):
        for corner in CORNERS:
            data = runs[corner, active, "r1tc"]
            axis.plot(data["temperature"], data["idd_na"], color=COLOURS[corner], **WIDE)
        axis.set_title(RANGE_NAMES[active])
        axis.set_xlabel("temperature (°C)")
        axis.set_ylabel("supply current (nA)")
        axis.set_ylim(bottom=0)
    corner_legend(axes[0], loc="lower right")
    finish(figure, f"{RUN}, {shown(root / 'drift')}, run with R1's coefficient")
    return figure, read, []


# supply rejection

def psrr(root, samples):
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        for active in RANGES:
            folder = run_folder(root, "psrr", f"{corner}_active_{active}")
            inputs.read.append(folder)
            runs[corner, active] = inputs.take(raw, folder / "psrr.raw",
                                               ["frequency", "v(vdd_src)", "v(vref1)", "v(vref2)"])
    inputs.check()

    figure, axes = figure_with(1, "PSRR against frequency")
    axis = axes[0]
    styles = {0: "-", 1: "--"}
    for corner in OTHERS + ("tt",):
        for active in RANGES:
            data = runs[corner, active]
            frequency = data["frequency"].real
            for output in ("vref1", "vref2"):
                rejection = 20 * np.log10(np.abs(data["v(vdd_src)"]) / np.abs(data[f"v({output})"]))
                label = f"{output.upper()}, tt, {RANGES[active]} range" if corner == "tt" else None
                axis.semilogx(frequency, rejection, styles[active], color=OUTPUT_COLOURS[output], label=label,
                              **(WIDE if corner == "tt" else THIN))
    legend_with_others(axis, "lower left")
    axis.set_ylabel("PSRR (dB)")
    finish(figure, f"{RUN}, {shown(root / 'psrr')}")
    return figure, inputs.read, []


def legend_with_others(axis, location):
    """The tt curves' legend, with one thin grey line for the other corners, under a frequency axis."""
    handles, labels = axis.get_legend_handles_labels()
    handles.append(Line2D([], [], color="gray", **THIN))
    labels.append(", ".join(OTHERS))
    axis.legend(handles, labels, loc=location)
    axis.set_xlabel("frequency (Hz)")


# output noise

def noise(root, samples):
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        folder = run_folder(root, "noise", corner)
        inputs.read.append(folder)
        for name in ("with_r1_noise_vref1", "with_r1_noise_vref2", "without_r1_noise_vref1"):
            runs[corner, name] = inputs.take(raw, folder / f"noise_{name}.raw", ["frequency", "onoise_spectrum"])
    inputs.check()

    figure, axes = figure_with(1, "Output noise density, active range")
    axis = axes[0]
    curves = {"with_r1_noise_vref1": ("VREF1 with R1's noise", "vref1", "-"),
              "with_r1_noise_vref2": ("VREF2 with R1's noise", "vref2", "-"),
              "without_r1_noise_vref1": ("VREF1 without R1's noise", "vref1", "--")}
    for corner in OTHERS + ("tt",):
        for name, (label, output, style) in curves.items():
            data = runs[corner, name]
            axis.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, style, color=OUTPUT_COLOURS[output],
                        label=f"{label}, tt" if corner == "tt" else None, **(WIDE if corner == "tt" else THIN))
    legend_with_others(axis, "upper right")
    axis.set_ylabel("noise density (nV/√Hz)")
    axis.grid(True, which="both")
    plain = FuncFormatter(lambda value, position: f"{value:g}")
    axis.xaxis.set_major_formatter(plain)
    axis.yaxis.set_major_formatter(plain)
    axis.yaxis.set_minor_formatter(plain)
    finish(figure, f"{RUN}, {shown(root / 'noise')}")
    return figure, inputs.read, []


# start-up and the MODE edges

def startup(root, samples):
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        folder = run_folder(root, "startup", corner)
        inputs.read.append(folder)
        runs[corner] = inputs.take(raw, folder / "startup.raw", ["time", "v(vref1)", "v(vref2)"])
    inputs.check()

    figure, axes = figure_with(2, "Start-up from the 10 µs supply ramp, sleep range")
    finals = [data[f"v({output})"][-1] * 1e3 for data in runs.values() for output in ("vref1", "vref2")]
    for axis in axes:
        for corner in CORNERS:
            data = runs[corner]
            axis.plot(data["time"] * 1e3, data["v(vref1)"] * 1e3, color=COLOURS[corner], **WIDE)
            axis.plot(data["time"] * 1e3, data["v(vref2)"] * 1e3, "--", color=COLOURS[corner], **WIDE)
        axis.set_xlabel("time from the start of the supply ramp (ms)")
        axis.set_ylabel("output (mV)")
    axes[0].set_xlim(0, 0.2)
    axes[0].set_title("the first 0.2 ms")
    axes[1].set_xlim(0, max(data["time"][-1] for data in runs.values()) * 1e3)
    axes[1].set_ylim(min(finals) - 6, max(finals) + 6)
    axes[1].set_title("the whole run, about the final values")
    outputs = [Line2D([], [], color="black", label="VREF1"), Line2D([], [], color="black", ls="--", label="VREF2")]
    corner_legend(axes[0], outputs, loc="upper right")
    finish(figure, f"{RUN}, {shown(root / 'startup')}")
    return figure, inputs.read, []


def enable(root, samples):
    traces = ["time", "v(vref1)", "v(vref2)", "v(en)", "v(rise_sleep)"]
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        folder = run_folder(root, "enable", corner)
        inputs.read.append(folder)
        runs[corner] = inputs.take(raw, folder / "enable.raw", traces)
    inputs.check()

    figure, axes = figure_with(2, "Power-down and enable: EN low 4 to 5 ms (sleep) and 8 to 9 ms (active)")
    typical = runs["tt"]
    axis = axes[0]
    axis.plot(typical["time"] * 1e3, typical["v(vref1)"] * 1e3, color=OUTPUT_COLOURS["vref1"], label="VREF1", **WIDE)
    axis.plot(typical["time"] * 1e3, typical["v(vref2)"] * 1e3, "--", color=OUTPUT_COLOURS["vref2"], label="VREF2",
              **WIDE)
    axis.plot(typical["time"] * 1e3, typical["v(en)"] / max(typical["v(en)"]) * 150, color="gray", label="EN (scaled)",
              **THIN)
    axis.set_ylim(-5, 200)
    axis.set_xlabel("time from the start of the supply ramp (ms)")
    axis.set_ylabel("output (mV)")
    axis.set_title("tt, 1.8 V, the whole run (MODE high from 7 ms)")
    axis.legend(loc="upper left")

    axis = axes[1]
    for corner in CORNERS:
        data = runs[corner]
        rise = float(data["v(rise_sleep)"][-1])
        axis.plot((data["time"] - rise) * 1e3, data["v(vref1)"] * 1e3, color=COLOURS[corner], **WIDE)
        axis.plot((data["time"] - rise) * 1e3, data["v(vref2)"] * 1e3, "--", color=COLOURS[corner], **WIDE)
    axis.set_xlim(-0.02, 0.3)
    axis.set_ylim(-5, 200)
    axis.set_xlabel("time from EN's second rise, sleep range (ms)")
    axis.set_title("enable after 1 ms low, each corner")
    outputs = [Line2D([], [], color="black", label="VREF1"), Line2D([], [], color="black", ls="--", label="VREF2")]
    corner_legend(axis, outputs, loc="upper right")
    finish(figure, f"{RUN}, {shown(root / 'enable')}")
    return figure, inputs.read, []


EDGE_BEFORE, EDGE_AFTER = 0.02e-3, 0.1e-3


def function_run(path):
    """The function bench's waves and its two edge times, checked to cover each edge's window."""
    data = raw(path, ["time", "v(vref1)", "v(vref2)", "v(edge_up)", "v(edge_down)"])
    edges = []
    for trace in ("v(edge_up)", "v(edge_down)"):
        if np.ptp(data[trace]) > 1e-12:
            raise NotDrawn(f"{shown(path)}: {trace} is not constant, so it gives no edge time; make record writes it")
        edge = float(data[trace][0])
        if edge - EDGE_BEFORE < data["time"][0] or edge + EDGE_AFTER > data["time"][-1]:
            raise NotDrawn(f"{shown(path)}: the run does not cover {EDGE_BEFORE * 1e6:g} us before to {EDGE_AFTER * 1e6:g} us after the edge at "
                           f"{edge * 1e3:g} ms; make record writes it")
        edges.append(edge)
    return data, edges


def mode_edges(root, samples):
    runs, inputs = {}, Inputs()
    for corner in CORNERS:
        folder = run_folder(root, "function", corner)
        inputs.read.append(folder)
        runs[corner] = inputs.take(function_run, folder / "function.raw")
    inputs.check()

    figure, axes = figure_with(2, "The outputs after each MODE edge")
    names = ("to the active range, MODE rising", "back to sleep, MODE falling")
    for index, (axis, name) in enumerate(zip(axes, names)):
        for corner in OTHERS + ("tt",):
            data, edges = runs[corner]
            edge = edges[index]
            window = (data["time"] >= edge - EDGE_BEFORE) & (data["time"] <= edge + EDGE_AFTER)
            since = (data["time"][window] - edge) * 1e6
            for output in ("vref1", "vref2"):
                axis.plot(since, data[f"v({output})"][window] * 1e3, color=OUTPUT_COLOURS[output],
                          label=f"{output.upper()}, tt" if corner == "tt" else None,
                          **(WIDE if corner == "tt" else THIN))
        tt_edge = runs["tt"][1][index]
        axis.set_title(f"{name}, at {tt_edge * 1e3:g} ms")
        axis.set_xlabel("time after the edge (µs)")
        axis.set_ylabel("output (mV)")
        axis.set_xlim(-EDGE_BEFORE * 1e6, EDGE_AFTER * 1e6)
    handles, labels = axes[0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="gray", **THIN))
    labels.append(", ".join(OTHERS))
    axes[0].legend(handles, labels, loc="upper right")
    finish(figure, f"{RUN}, {shown(root / 'function')}")
    return figure, inputs.read, []


# mismatch

def mismatch(root, samples):
    target = "make montecarlo"
    rows = table(samples, SAMPLE_COLUMNS, target)
    corners = sorted({row["corner"] for row in rows})
    if len(corners) != 1:
        raise NotDrawn(f"{shown(samples)}: samples from {', '.join(corners)} where one corner is wanted; "
                       f"{target} writes it")
    numbers = {active: {} for active in RANGES}
    for line, row in enumerate(rows, start=2):
        active = row["active"].strip()
        if active not in ("0", "1"):
            raise NotDrawn(f"{shown(samples)}, line {line}: active is '{active}'; {target} writes it")
        if row["sample"] in numbers[int(active)]:
            raise NotDrawn(f"{shown(samples)}, line {line}: sample {row['sample']} of the {RANGES[int(active)]} range "
                           f"again; {target} writes it")
        numbers[int(active)][row["sample"]] = {
            column: None if row[column].strip() == "" else number(row[column], samples, line, column, target)
            for column in SAMPLE_COLUMNS[3:]}
    if not numbers[0] or numbers[0].keys() != numbers[1].keys():
        raise NotDrawn(f"{shown(samples)}: the two ranges do not hold the same samples; {target} writes it")
    count = len(numbers[0])

    panels = [[], []]
    for output in ("vref1", "vref2"):
        name = output.upper()
        for active in RANGES:
            values = [sample[output] for sample in numbers[active].values()]
            panels[0].append(([None if value is None else value * 1e3 for value in values], f"{name}, {RANGES[active]}",
                              f"{name} in the {RANGES[active]} range", OUTPUT_COLOURS[output], ("-", "--")[active]))
        values = [sample[f"range_diff_{output}_mv"] for sample in numbers[0].values()]
        panels[1].append((values, name, f"{name}'s range difference", OUTPUT_COLOURS[output], "-"))

    figure, axes = figure_with(2, f"Mismatch at {corners[0]}, {count} samples a range")
    gaps = []
    for axis, curves in zip(axes, panels):
        kept = [np.array([value for value in values if value is not None]) for values, *_ in curves]
        for values, (every, label, what, colour, style) in zip(kept, curves):
            if values.size < 2:
                raise NotDrawn(f"{shown(samples)}: fewer than two samples gave {what}; {target} writes it")
        bins = np.histogram_bin_edges(np.concatenate(kept), bins=40)
        for values, (every, label, what, colour, style) in zip(kept, curves):
            lost = len(every) - values.size
            text = f"{label}: mean {values.mean():.2f}, σ {values.std(ddof=1):.2f} mV"
            if lost:
                gaps.append(f"{lost} of {len(every)} samples gave no {what}")
                text += f"\n    {lost} of {len(every)} gave no value"
            axis.hist(values, bins=bins, histtype="step", color=colour, ls=style, lw=1.2, label=text)

    axes[0].set_title("each output in each range")
    axes[0].set_xlabel("output (mV)")
    axes[1].set_title("range difference, active less sleep")
    axes[1].set_xlabel("range difference (mV)")
    for axis in axes:
        axis.set_ylabel("samples")
        low, high = axis.get_ylim()
        axis.set_ylim(low, high * 1.45)
        axis.legend(loc="upper left")
    note = "; ".join(gaps) if gaps else "every sample gave every value"
    figure.text(0.5, 0.905, note, ha="center", fontsize=7)
    finish(figure, f"{MONTECARLO.format(samples=count)}, {shown(samples)}", top=0.935)
    return figure, [samples], gaps


# the model against the transistors

def model_curves(path):
    target = "make record (the model bench)"
    rows = table(path, MODEL_COLUMNS, target)
    if len(rows) < 2:
        raise NotDrawn(f"{shown(path)}: one temperature only; {target} writes it")
    return {column: np.array([number(row[column], path, line, column, target) for line, row in enumerate(rows, 2)])
            for column in MODEL_COLUMNS}


def model(root, samples):
    curves, inputs = {}, Inputs()
    for corner in CORNERS:
        folder = run_folder(root, "model", f"{corner}_active_0")
        inputs.read.append(folder)
        curves[corner] = inputs.take(model_curves, folder / "model_curves.csv")
    inputs.check()

    figure, axes = figure_with(2, "The model less the transistors, sleep range")
    for axis, suffix, name in zip(axes, ("", "_r1tc"), ("plain: R1 as ngspice simulates it",
                                                        "r1tc: R1's coefficient in both")):
        axis.axhspan(-MODEL_LIMIT_MV, MODEL_LIMIT_MV, color="gray", alpha=0.15, lw=0)
        for corner in CORNERS:
            data = curves[corner]
            for output, style in (("vref1", "-"), ("vref2", ":")):
                error = (data[f"model{suffix}"] - data[f"{output}{suffix}"]) * 1e3
                axis.plot(data["temperature"], error, style, color=COLOURS[corner], **WIDE)
        axis.set_title(name)
        axis.set_xlabel("temperature (°C)")
        axis.set_ylabel("model error (mV)")
        low, high = axis.get_ylim()
        axis.set_ylim(min(low, -1.5 * MODEL_LIMIT_MV), max(high, 1.5 * MODEL_LIMIT_MV))
    outputs = [Line2D([], [], color="black", label="model less VREF1"),
               Line2D([], [], color="black", ls=":", label="model less VREF2"),
               Patch(color="gray", alpha=0.15, label=f"±{MODEL_LIMIT_MV:g} mV limit")]
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS] + outputs
    figure.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, 0.93), ncol=4)
    finish(figure, f"{RUN}, {shown(root / 'model')}", top=0.9)
    return figure, inputs.read, []


PLOTS = {"vref_temperature": vref_temperature, "idd_temperature": idd_temperature, "psrr": psrr, "noise": noise,
         "startup": startup, "enable": enable, "mode_edges": mode_edges, "mismatch": mismatch, "model": model}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from the recorded runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"the plots to draw, of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--root", type=Path, default=Path("build/signoff/wardref/spec"),
                        help="the signoff run's folder of benches")
    parser.add_argument("--samples", type=Path, default=Path("runs/montecarlo_samples.csv"),
                        help="the mismatch samples of make montecarlo")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="the folder the plots go to")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    failed = []
    for name in args.plots or PLOTS:
        png = args.out / f"datasheet_{name}.png"
        try:
            figure, read, notes = PLOTS[name](args.root, args.samples)
        except NotDrawn as error:
            failed += [f"{shown(png)}: {message}" for message in error.args]
            continue
        figure.savefig(png, dpi=100)
        plt.close(figure)
        print(shown(png))
        for path in read:
            print(f"    read {shown(path)}")
        for note in notes:
            print(f"    {note}")

    for message in failed:
        print(f"not drawn: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

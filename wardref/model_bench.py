"""The model bench: fits the model to block runs at the model's own sizes, and compares it with the whole circuit.

The block decks are written here as kit device lines and include only $SIGNOFF_HEADER, so nothing fitted comes
from the netlist under comparison. $SIGNOFF_NETLIST serves only the whole-circuit temperature sweep (the drift
deck), as ngspice simulates R1 and with R1's coefficient put back. Run as python3 -m wardref.model_bench DECK from
the project's root, where DECK is the drift deck.
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .drift import sweeps as whole_circuit
from .measure import box_drift_ppm
from .netlist import body_resistance, command_main, simulate
from .post import OUTPUTS
from .raw import RawError, read_raw

TEMPS = list(range(0, 75, 5))
FIT_CURRENT = (4e-9, 60e-9)
SINK_VDS = (0.09, 0.17, 0.01)
SINK_CURRENT = (5e-9, 50e-9, 5e-9)
FOLLOWER_VSB = (0.06, 0.20, 0.02)


def mosfet(name, drain, gate, source, body, kind, size, count=1):
    """A kit device line with the junctions that xschem gives a one-finger device."""
    width, length = size
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width} l={length} m={count} "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g}")


def deck(title, header, lines, control):
    return "\n".join([title, f".include {header}", *lines, ".control", *control, ".endc", ".end", ""])


def each_temperature(analysis, name, vectors):
    """Control lines that run the analysis once at each temperature and write the vectors, {name: expression},
    to name_T.raw."""
    lines = []
    for temp in TEMPS:
        lines += [f"option temp={temp}", analysis, *(f"let {vector} = {value}" for vector, value in vectors.items()),
                  f"write {name}_{temp}.raw {' '.join(vectors)}", "destroy all"]
    return lines


def run_block(folder, name, text, raws):
    """Run one block deck; the raw files that it is to write are removed first, so none is left from before."""
    for raw in raws:
        (Path(folder) / raw).unlink(missing_ok=True)
    simulate(folder, name, text)


def written(name):
    return [f"{name}_{temp}.raw" for temp in TEMPS]


def read_block(path, names):
    """{name: trace} of a block's raw file. ngspice files a vector made by let as v(name) or i(name)."""
    data = {re.sub(r"^[vi]\((\w+)\)$", r"\1", trace): wave for trace, wave in read_raw(path).items()}
    missing = [name for name in names if name not in data]
    if missing:
        raise RawError(f"{path}: no vector {', '.join(missing)}")
    return data


def read_runs(folder, name, names):
    """{temperature: data} of one block, each temperature's raw file checked."""
    return {temp: read_block(Path(folder) / f"{name}_{temp}.raw", names) for temp in TEMPS}


def stacked(runs, names, window=None):
    """{name: one array over every temperature, and temp}, keeping the points whose window current lies in
    FIT_CURRENT where a window trace is named."""
    columns = {name: [] for name in (*names, "temp")}
    for temp, data in runs.items():
        keep = np.ones(data[names[0]].size, bool)
        if window:
            keep = (data[window] >= FIT_CURRENT[0]) & (data[window] <= FIT_CURRENT[1])
        for name in names:
            columns[name].append(data[name][keep])
        columns["temp"].append(np.full(int(keep.sum()), float(temp)))
    return {name: np.concatenate(values) for name, values in columns.items()}


def diode_block(folder, header, sizes):
    vectors = {"id": "-i(vd)", "vgs": "v(d)"}
    text = deck("model block: D alone over current and temperature", header,
                [mosfet("d", "d", "d", "0", "0", "nfet_01v8", sizes.diode), "vd d 0 0.4"],
                each_temperature("dc vd 0.25 0.6 0.002", "diode", vectors))
    run_block(folder, "block_diode", text, written("diode"))
    data = stacked(read_runs(folder, "diode", list(vectors)), ["id", "vgs"], window="id")
    return model.fit_diode(data["id"], data["vgs"], data["temp"], model.Sizes.ratio(sizes.diode))


def follower_block(folder, header, sizes):
    vectors = {"id": "-i(vdrain)", "vgs": "v(g,s)", "vsb": "v(s)"}
    low, high, step = FOLLOWER_VSB
    text = deck("model block: F over current, temperature and source voltage", header,
                [mosfet("f", "drain", "g", "s", "0", "nfet_01v8_lvt", sizes.follower),
                 "vdrain drain 0 {vdd}", "vgs g s 0.3", "vsb s 0 0.12"],
                each_temperature(f"dc vgs 0.15 0.5 0.002 vsb {low} {high + step / 2} {step}", "follower", vectors))
    run_block(folder, "block_follower", text, written("follower"))
    data = stacked(read_runs(folder, "follower", list(vectors)), ["id", "vgs", "vsb"], window="id")
    return model.fit_follower(data["id"], data["vgs"], data["temp"], data["vsb"], model.Sizes.ratio(sizes.follower))


def sink_block(folder, header, sizes):
    """M11 as a diode on a current source, and one sink unit from its gate with its drain held at VREF."""
    vectors = {"iin": "i(vmeter)", "isink": "-i(vsink)", "vds": "v(s)"}
    low, high, step = SINK_VDS
    first, last, increment = SINK_CURRENT
    text = deck("model block: M11 with one sink unit at VREF", header,
                [mosfet("m11", "ng", "ng", "0", "0", "nfet_01v8", sizes.m11),
                 mosfet("sink", "s", "ng", "0", "0", "nfet_01v8", sizes.sink),
                 "iin 0 feed 15n", "vmeter feed ng 0", "vsink s 0 0.125"],
                each_temperature(f"dc vsink {low} {high + step / 2} {step} iin {first} {last + increment / 2} "
                                 f"{increment}", "sink", vectors))
    run_block(folder, "block_sink", text, written("sink"))
    data = stacked(read_runs(folder, "sink", list(vectors)), ["iin", "isink", "vds"])
    return model.fit_sink(data["iin"], data["isink"] / data["iin"], data["temp"], data["vds"])


def core_block(folder, header, sizes, diode, active):
    """M11, M12 and R1 of the range, with M12's current copied 1:1 into M11 by a controlled source.

    The zero-current state solves this loop too, so the live state is given as a nodeset. Beside the core, one
    segment and a resistor of the kit's body formula give R1's body share, and a resistor of the sheet value
    gives the corner's sheet resistance for R1's coefficient."""
    count = sizes.range_factor if active else 1
    segments = 1 if active else sizes.r1_segments
    nodes = ["rs", *(f"r{index}" for index in range(1, segments)), "0"]
    resistors = [f"xr1_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_xhigh_po_0p35 "
                 f"l={sizes.r1_length}" for index in range(segments)]
    vectors = {"current": "-i(vtop)", "vrs": "v(rs)", "segment": "0.007/(-i(vseg))",
                       "body": "1/(-i(vbody))", "sheet": "1/(-i(vsheet))"}
    lines = [mosfet("m11", "ng", "ng", "0", "0", "nfet_01v8", sizes.m11, count),
             mosfet("m12", "pg", "ng", "rs", "0", "nfet_01v8", sizes.m12, count),
             *resistors,
             "vtop top 0 {vdd-0.92}", "vpg top pg 0", "fmirror 0 ng vpg 1",
             ".nodeset v(ng)=0.46 v(rs)=0.07",
             f"xseg seg 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={sizes.r1_length}", "vseg seg 0 0.007",
             f"rbody body 0 r={{{body_resistance(0.35, sizes.r1_length)}}}", "vbody body 0 1",
             "rsheet sheet 0 r={sw_sky130_fd_pr__res_xhigh_po_rs}", "vsheet sheet 0 1"]
    run_block(folder, "block_core", deck("model block: the core with a 1:1 mirror", header, lines,
                                         each_temperature("op", "core", vectors)), written("core"))
    runs = read_runs(folder, "core", list(vectors))
    temps = np.array(TEMPS, float)
    current = np.array([runs[t]["current"][0] for t in TEMPS]) / count
    r1 = np.array([runs[t]["vrs"][0] for t in TEMPS]) / (current * count) * sizes.r1_segments / segments
    if not (np.all(current > 1e-9) and all(runs[temp]["vrs"][0] > 0.02 for temp in TEMPS)):
        raise RuntimeError("the core block did not settle on its live state")
    beta12, residual = model.fit_core(temps, current, r1, diode, sizes)
    nominal = runs[int(model.R1_NOMINAL_TEMP)]
    body_share = nominal["body"][0] / nominal["segment"][0]
    sheet = nominal["sheet"][0]
    tc1, tc2 = model.r1_coefficients(sheet)
    core = model.Core(beta12=beta12, r1=float(np.mean(r1)), r1_body_share=float(body_share), tc1=tc1, tc2=tc2)
    return core, residual


def noise_block(folder, header, sizes, fitted, temp):
    """Drain-current noise at 1 kHz of one unit of each kind at the model's own currents, in the active range.

    Each device's gate sits on a quiet source set by a dc search, and its drain current is read as a voltage
    through a noiseless current-controlled voltage source."""
    unit = fitted.core_current(temp, active=True) / sizes.range_factor
    vref = fitted.vref(temp, active=True)
    follower = fitted.sink.ratio(temp, vref, unit) * unit
    devices = {"svt": ("nfet_01v8", sizes.diode, unit, "0", "0.3 0.7"),
               "lvt": ("nfet_01v8_lvt", sizes.follower, follower, f"{vref:.6f}", "0.2 0.6"),
               "pfet": ("pfet_01v8", sizes.mirror, unit, "{vdd}", "-1.1 -0.4")}
    lines, control = [], [f"option temp={temp}"]
    for kind, (device, size, current, source, sweep) in devices.items():
        body = "vdd" if kind == "pfet" else "0"
        drain = "0" if kind == "pfet" else "vdd"
        lines += [mosfet(kind, f"d_{kind}", f"g_{kind}", f"s_{kind}", body, device, size),
                  f"vs_{kind} s_{kind} 0 {source}", f"vg_{kind} g_{kind} s_{kind} dc 0 ac 1",
                  f"vd_{kind} {drain} d_{kind} 0", f"h_{kind} out_{kind} 0 vd_{kind} 1"]
        low, high = sweep.split()
        control += [f"dc vg_{kind} {low} {high} 0.0005",
                    f"let magnitude = abs(i(vd_{kind}))",
                    f"let gate = v(g_{kind}) - v(s_{kind})",
                    f"meas dc bias_{kind} find gate when magnitude={current:.6e}",
                    f"alter vg_{kind} dc = $&bias_{kind}",
                    f"noise v(out_{kind}) vg_{kind} dec 10 100 10k",
                    "setplot noise1",
                    f"write noise_{kind}.raw onoise_spectrum", "destroy all"]
    lines += ["vdd vdd 0 {vdd}"]
    run_block(folder, "block_noise", deck("model block: drain noise of one unit of each kind", header, lines, control),
              [f"noise_{kind}.raw" for kind in devices])
    density = {}
    for kind in devices:
        wave = read_raw(Path(folder) / f"noise_{kind}.raw", ["frequency", "onoise_spectrum"])
        frequency = np.real(wave["frequency"])
        density[kind] = float(np.interp(np.log(model.NOISE_FREQUENCY), np.log(frequency),
                                        np.abs(wave["onoise_spectrum"]))) ** 2
    return model.Noise(**density, svt_current=unit, lvt_current=follower, pfet_current=unit)


def fit(folder, header, active):
    """(model, fit residuals) at the corner that the header sets."""
    sizes = model.Sizes()
    diode, diode_residual = diode_block(folder, header, sizes)
    follower, follower_residual = follower_block(folder, header, sizes)
    sink, sink_residual = sink_block(folder, header, sizes)
    core, core_residual = core_block(folder, header, sizes, diode, active == "1")
    fitted = model.Model(diode=diode, follower=follower, sink=sink, core=core, sizes=sizes)
    residuals = {"fit_diode_mv": diode_residual * 1e3, "fit_follower_mv": follower_residual * 1e3,
                 "fit_sink": sink_residual, "fit_beta12": core_residual}
    return fitted, residuals


def measure(deck_path, folder, header, netlist, active):
    fitted, figures = fit(folder, header, active)
    in_active = active == "1"

    circuit = whole_circuit(folder, "circuit", deck_path, header, netlist, active)
    temps = {name: data["temperature"] for name, data in circuit.items()}
    predicted = {"plain": fitted.curve(temps["plain"], in_active, r1tc=False),
                 "r1tc": fitted.curve(temps["r1tc"], in_active, r1tc=True)}
    errors = {name: max(np.abs(predicted[name] - circuit[name][output]).max() for output in OUTPUTS) * 1e3
              for name in circuit}

    with open(folder / "model_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["temperature", "vref1", "vref2", "model", "vref1_r1tc", "vref2_r1tc", "model_r1tc"])
        for index, temp in enumerate(temps["plain"]):
            writer.writerow([temp, *(circuit["plain"][output][index] for output in OUTPUTS), predicted["plain"][index],
                             *(circuit["r1tc"][output][index] for output in OUTPUTS), predicted["r1tc"][index]])

    figures = {"err_mv": errors["plain"], "err_r1tc_mv": errors["r1tc"], **figures}
    # the model's box drift against the transistors', each output, with and without R1's coefficient
    shapes = []
    for name, suffix in (("plain", ""), ("r1tc", "_r1tc")):
        modelled = box_drift_ppm(temps[name], predicted[name])
        figures[f"model_drift_{name}_ppm"] = modelled
        for output in OUTPUTS:
            shape = abs(modelled - box_drift_ppm(temps[name], circuit[name][output]))
            figures[f"shape_{output}{suffix}_ppm"] = shape
            shapes.append(shape)
    figures["shape_ppm"] = max(shapes)
    figures["constant_beta_shift_mv"] = max(fitted.vref_constant_beta(temp, in_active) - fitted.vref(temp, in_active)
                                            for temp in temps["plain"]) * 1e3
    figures.update(parameters(fitted))

    # spot noise, active range at the corner's temperature
    temp = float(read_temperature(header))
    fitted.noise = noise_block(folder, header, fitted.sizes, fitted, temp)
    noise = fitted.spot_noise(temp, active=True)
    figures["model_vn_nv"] = noise["total"] * 1e9
    figures["model_vn_r1_nv"] = noise["r1"] * 1e9
    figures["model_vn_without_r1_nv"] = noise["without_r1"] * 1e9
    return figures


def read_temperature(header):
    for line in Path(header).read_text().split("\n"):
        if line.lower().startswith(".temp"):
            return float(line.split()[1])
    raise ValueError(f"{header} sets no temperature")


def parameters(fitted):
    """The fitted parameters at 27 C, in the units a designer reads them in."""
    t = model.REFERENCE_TEMP
    return {"vth_d_mv": float(fitted.diode.threshold(t)) * 1e3,
            "vth_d_tc_uv_per_c": fitted.diode.vth[1] * 1e6,
            "n_d": float(fitted.diode.slope_factor(t)),
            "jspec_d_na": float(model.specific_density(t, fitted.diode.specific)) * 1e9,
            "vth_f_mv": float(fitted.follower.threshold(t, 0.0)) * 1e3,
            "beta_f": fitted.follower.beta(t, 0.125),
            "n_f": float(fitted.follower.slope_factor(t, 0.125)),
            "jspec_f_na": float(model.specific_density(t, fitted.follower.specific)) * 1e9,
            "sink_ratio": float(fitted.sink.ratio(t, 0.125, 15e-9)),
            "beta12": float(fitted.core.body_effect(t)),
            "r1_mohm": fitted.core.r1 / 1e6,
            "r1_tc1_ppm": fitted.core.tc1 * 1e6}


if __name__ == "__main__":
    sys.exit(command_main("wardref.model_bench", measure))

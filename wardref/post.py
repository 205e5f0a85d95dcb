"""Figures from a bench's raw files, printed as 'name = value' for signoff. Run as python3 -m wardref.post BENCH."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import psrr_at_db, settling_time, spot_noise
from .off_budget import report as off_budget
from .raw import RawError, read_raw

OUTPUTS = ("vref1", "vref2")
LIVE = (0.1, 0.2)


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawError("SIGNOFF_DIR is not set")
    return Path(folder)


def _say(name, value):
    print(f"{name} = {value:.6g}")


def function(folder):
    """Settling of each output after each MODE edge, to 1 % of the level just before the next edge."""
    wave = read_raw(folder / "function.raw", ["time", "v(edge_up)", "v(edge_down)", *(f"v({name})" for name in OUTPUTS)])
    up, down = float(wave["v(edge_up)"][-1]), float(wave["v(edge_down)"][-1])
    time, slowest = wave["time"], 0.0
    for edge, start, stop in (("up", up, down), ("down", down, time[-1] + 1)):
        window = time < stop
        for name in OUTPUTS:
            seconds = settling_time(time[window], wave[f"v({name})"][window], start)
            _say(f"settle_{edge}_{name}_us", seconds * 1e6)
            slowest = max(slowest, seconds)
    _say("settle_mode_us", slowest * 1e6)

    # each range's level just before the edge that ends it, and the return to sleep at the end of the run
    step = 0.0
    for name in OUTPUTS:
        sleep, active, back = np.interp([up - 10e-6, down - 10e-6, time[-1]], time, wave[f"v({name})"])
        step = max(step, abs(active - sleep), abs(back - sleep))
    _say("range_step_mv", step * 1e3)

    # the largest departure from the level held before each edge, as the comparator and the ADC see it
    worst = dict.fromkeys(OUTPUTS, 0.0)
    for edge, start, stop in (("up", up, down), ("down", down, time[-1] + 1)):
        for name in OUTPUTS:
            value = excursion(time, wave[f"v({name})"], start, stop)
            _say(f"excursion_{edge}_{name}_mv", value * 1e3)
            worst[name] = max(worst[name], value)
    for name in OUTPUTS:
        _say(f"excursion_{name}_mv", worst[name] * 1e3)


def excursion(time, voltage, start, stop, before=10e-6):
    """Largest absolute departure, between start and stop, from the level held just before start."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    window = (time >= start) & (time < stop)
    if window.sum() < 2 or time[0] > start - before:
        raise ValueError("no record around the edge")
    level = float(np.interp(start - before, time, voltage))
    return float(np.max(np.abs(voltage[window] - level)))


def startup(folder):
    """Time from the start of the supply ramp until both outputs stay within 1 % of their final values."""
    wave = read_raw(folder / "startup.raw", ["time", *(f"v({name})" for name in OUTPUTS)])

    # a core stuck at zero current also sits still, so judge no settling unless it ends live
    finals = [float(wave[f"v({name})"][-1]) for name in OUTPUTS]
    if not all(LIVE[0] < final < LIVE[1] for final in finals):
        print("outputs dead at the end of the run, no settling figure")
        return

    times = [settling_time(wave["time"], wave[f"v({name})"], 0.0) for name in OUTPUTS]
    _say("settle_ms", max(times) * 1e3)


def psrr(folder):
    wave = read_raw(folder / "psrr.raw", ["frequency", "v(vdd_src)", *(f"v({name})" for name in OUTPUTS)])
    for name in OUTPUTS:
        _say(f"psrr_{name}_db", psrr_at_db(wave["frequency"], wave[f"v({name})"], wave["v(vdd_src)"], 100.0))


def noise(folder):
    for name in OUTPUTS:
        wave = read_raw(folder / f"noise_{name}.raw", ["frequency", "onoise_spectrum"])
        _say(f"vn_{name}_nv", spot_noise(wave["frequency"], wave["onoise_spectrum"], 1e3) * 1e9)


def peak_to_peak(time, voltage, start, stop, period):
    """Mean of the peak to peak within each whole period between start and stop, so that a slow settling tail is
    not taken for the kick."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    count = int(round((stop - start) / period))
    spans = []
    for index in range(count):
        inside = (time >= start + index * period) & (time <= start + (index + 1) * period)
        if inside.sum() < 10:
            raise ValueError("too few points in a period of the window")
        spans.append(voltage[inside].max() - voltage[inside].min())
    if not spans:
        raise ValueError("no whole period in the window")
    return float(np.mean(spans))


def kickback(folder, start=1.5e-3, stop=1.6e-3, period=10e-6):
    """VREF2's peak to peak over VREF1's in dB, over the last ten periods of the comparator's clock."""
    wave = read_raw(folder / "kickback.raw", ["time", *(f"v({name})" for name in OUTPUTS)])
    window = (wave["time"] >= start) & (wave["time"] <= stop)
    levels = [float(np.mean(wave[f"v({name})"][window])) for name in OUTPUTS]
    if not all(LIVE[0] < level < LIVE[1] for level in levels):
        print("outputs dead under the kick, no isolation figure")
        return
    kick = {name: peak_to_peak(wave["time"], wave[f"v({name})"], start, stop, period) for name in OUTPUTS}
    if min(kick.values()) <= 0:
        raise ValueError("an output did not move under the kick")
    _say("kick_vref1_mv", kick["vref1"] * 1e3)
    _say("kick_vref2_uv", kick["vref2"] * 1e6)
    _say("kickback_db", 20 * np.log10(kick["vref2"] / kick["vref1"]))


def enable(folder, hold=100e-6):
    """Both outputs 100 us after each EN fall, the ramp with EN low, and the time from each EN rise to 1 %."""
    edges = ("rise_first", "fall_sleep", "fall_active", "rise_sleep", "rise_active", "rise_pulse", "end_sleep",
             "end_active")
    wave = read_raw(folder / "enable.raw", ["time", *(f"v({name})" for name in (*OUTPUTS, *edges))])
    time = wave["time"]
    at = {name: float(wave[f"v({name})"][-1]) for name in edges}

    # a defined output in power-down: each output 100 us after either EN fall, and its highest on the supply ramp
    # with EN low, before EN first rises
    ramp = time < at["rise_first"]
    off = 0.0
    for name in OUTPUTS:
        voltage = wave[f"v({name})"]
        held = np.interp([at["fall_sleep"] + hold, at["fall_active"] + hold], time, voltage)
        off = max(off, *np.abs(held), float(np.max(np.abs(voltage[ramp]))))
    _say("off_vref_mv", off * 1e3)

    # each enable, timed from EN's rise to both outputs within 1 % of their level at the end of that wait; a
    # core left at zero current sits still, so an end outside the live range gives no figure
    for figure, start, stop in (("startup_en_ms", at["rise_sleep"], at["end_sleep"]),
                                ("startup_en_active_ms", at["rise_active"], at["end_active"]),
                                ("startup_en_pulse_ms", at["rise_pulse"], time[-1])):
        stop -= 10e-6
        window = time <= stop
        finals = [float(np.interp(stop, time, wave[f"v({name})"])) for name in OUTPUTS]
        if not all(LIVE[0] < final < LIVE[1] for final in finals):
            print(f"outputs dead at the end of the wait, no {figure} figure")
            continue
        seconds = max(settling_time(time[window], wave[f"v({name})"][window], start, final=final)
                      for name, final in zip(OUTPUTS, finals))
        _say(figure, seconds * 1e3)


BENCHES = {"function": function, "startup": startup, "psrr": psrr, "noise": noise, "kickback": kickback,
           "enable": enable, "off_budget": off_budget}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m wardref.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](_folder())
    except (RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

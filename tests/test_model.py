import numpy as np
import pytest

from wardref import model
from wardref import model_bench
from wardref.netlist import command_main
from wardref.raw import RawError
from test_measure import binary_raw

TEMPS = np.repeat(np.arange(0.0, 75.0, 5.0), 30)
CURRENTS = np.tile(np.geomspace(5e-9, 50e-9, 30), 15)


def test_diode_fit_recovers_its_slope_and_threshold():
    truth = model.DiodeCurve(vth=(0.42, -1.1e-3, 2e-7), slope=(1.6, -4e-4), specific=(1.6e-6, 3.0))
    vgs = truth.vgs(CURRENTS, TEMPS, 0.5)
    fitted, residual = model.fit_diode(CURRENTS, vgs, TEMPS, 0.5)
    assert residual < 1e-9
    assert fitted.slope[0] == pytest.approx(1.6, rel=1e-6)
    assert fitted.vth[0] == pytest.approx(0.42, rel=1e-6)
    assert fitted.vth[1] == pytest.approx(-1.1e-3, rel=1e-4)
    assert fitted.specific[0] == pytest.approx(1.6e-6, rel=1e-4)
    assert fitted.specific[1] == pytest.approx(3.0, abs=1e-3)


def test_diode_fit_tells_a_doubled_slope_and_a_swapped_coefficient():
    truth = model.DiodeCurve(vth=(0.42, -1.1e-3, 0.0), slope=(1.6, -4e-4), specific=(1.6e-6, 3.0))
    wrong = model.DiodeCurve(vth=(0.42, 1.1e-3, 0.0), slope=(3.2, -4e-4), specific=(1.6e-6, 3.0))
    fitted, _ = model.fit_diode(CURRENTS, wrong.vgs(CURRENTS, TEMPS, 0.5), TEMPS, 0.5)
    assert fitted.slope[0] != pytest.approx(truth.slope[0], rel=0.1)
    assert fitted.vth[1] > 0


def test_follower_fit_recovers_its_body_effect():
    vsb = np.resize(np.linspace(0.06, 0.2, 8), CURRENTS.size)
    truth = model.FollowerCurve(vth=(0.32, -1e-3, 1e-7), body=(0.21, -0.05, 1e-4), slope=(1.35, -6e-4),
                                slope_body=-0.1, specific=(1.9e-7, 3.5))
    vgs = truth.vgs(CURRENTS, TEMPS, vsb, 1.625)
    fitted, residual = model.fit_follower(CURRENTS, vgs, TEMPS, vsb, 1.625)
    assert residual < 1e-9
    assert fitted.beta(27, 0.125) == pytest.approx(truth.beta(27, 0.125), rel=1e-6)
    assert fitted.beta(27, 0.125) == pytest.approx(0.21 - 2 * 0.05 * 0.125, rel=1e-6)
    assert fitted.specific[0] == pytest.approx(1.9e-7, rel=1e-4)


def test_moderate_inversion_term_against_the_hand_value():
    # 50 nA on W/L = 0.5 is 100 nA a square; at 27 C, VGS = 0.4 + 1.5 VT (ln 10 + sqrt(0.1)) = 0.501603 V and
    # gm = I / (1.5 VT (1 + sqrt(0.1) / 2)) = 1.11280 uS; at 60 C, Jspec = 1 uA (333.15 / 300.15)^2 = 1.23198 uA and
    # VGS = 0.4 + 1.5 x 28.7086 mV x (ln 10 + sqrt(0.1 / 1.23198)) = 0.511425 V
    curve = model.DiodeCurve(vth=(0.4, 0.0, 0.0), slope=(1.5, 0.0), specific=(1e-6, 2.0))
    assert curve.vgs(50e-9, 27.0, 0.5) == pytest.approx(0.501603, abs=1e-6)
    assert curve.vgs(50e-9, 60.0, 0.5) == pytest.approx(0.511425, abs=1e-6)
    assert curve.gm(50e-9, 27.0, 0.5) == pytest.approx(1.11280e-6, rel=1e-5)


def hand_model():
    diode = model.DiodeCurve(vth=(0.42, 0.0, 0.0), slope=(1.5, 0.0), specific=(np.inf, 0.0))
    follower = model.FollowerCurve(vth=(0.32, 0.0, 0.0), body=(0.2, 0.0, 0.0), slope=(1.3, 0.0), slope_body=0.0,
                                   specific=(np.inf, 0.0))
    sink = model.SinkRatio(coefficients=(1.0, 0.0, 0.0, 0.0))
    core = model.Core(beta12=(0.2, 0.0), r1=4.6e6, r1_body_share=1.0, tc1=-2.47e-3, tc2=2.7e-6)
    return model.Model(diode=diode, follower=follower, sink=sink, core=core)


def test_self_consistent_output_against_the_hand_value():
    # at 27 C, VT = 25.8652 mV; I = 1.5 VT ln 7 / (1.2 x 4.6 Mohm) = 13.6767 nA; JD = I / 0.5, JF = I / 1.625;
    # VREF (1 + 0.2) = 0.42 - 0.32 + VT (1.5 ln(JD/10n) - 1.3 ln(JF/10n)) = 0.144838 V, so VREF = 120.698 mV
    fitted = hand_model()
    assert fitted.core_current(27.0) == pytest.approx(13.6767e-9, rel=1e-5)
    assert fitted.vref(27.0) == pytest.approx(0.120698, abs=2e-6)
    assert fitted.vref(27.0, active=True) == pytest.approx(fitted.vref(27.0), abs=1e-9)


def test_core_current_with_moderate_inversion_against_the_hand_value():
    # with Jspec = 1 uA a square, I = 1.5 VT (ln 7 + sqrt(2I / Jspec) - sqrt(I / 3.5 Jspec)) / (1.2 x 4.6 Mohm),
    # which iterates to 14.4193 nA, the two roots then 0.169819 and 0.064186
    fitted = hand_model()
    fitted.diode.specific = (1e-6, 0.0)
    assert fitted.core_current(27.0) == pytest.approx(14.4193e-9, rel=1e-5)
    assert fitted.core_current(np.array([27.0, 27.0])) == pytest.approx([14.4193e-9] * 2, rel=1e-5)


def test_r1_coefficient_is_taken_from_25_c_with_its_sign():
    core = hand_model().core
    assert core.resistance(25.0, r1tc=True) == pytest.approx(4.6e6)
    assert core.resistance(70.0, r1tc=True) == pytest.approx(4.6e6 * (1 - 2.47e-3 * 45 + 2.7e-6 * 45**2))
    assert core.resistance(70.0) == pytest.approx(4.6e6)


def test_noise_grows_with_the_flicker_term():
    fitted = hand_model()
    quiet = model.Noise(svt=1e-27, lvt=1e-27, pfet=1e-27, svt_current=15e-9, lvt_current=15e-9, pfet_current=15e-9)
    loud = model.Noise(svt=1e-25, lvt=1e-25, pfet=1e-25, svt_current=15e-9, lvt_current=15e-9, pfet_current=15e-9)
    fitted.noise = quiet
    low = fitted.spot_noise(27.0)
    fitted.noise = loud
    high = fitted.spot_noise(27.0)
    assert high["total"] > 3 * low["total"]
    assert high["r1"] == pytest.approx(low["r1"])
    assert high["total"] ** 2 == pytest.approx(high["without_r1"] ** 2 + high["r1"] ** 2)


def test_a_missing_block_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda folder, name, text: "")
    with pytest.raises(RawError):
        model_bench.diode_block(tmp_path, tmp_path / "header.spice", model.Sizes())


def test_a_garbled_block_run_fails(tmp_path, monkeypatch):
    def garbled(folder, name, text):
        for temp in model_bench.TEMPS:
            (folder / f"diode_{temp}.raw").write_bytes(b"Title: x\nNo. Points: 40\nBinary:\n\x00\x01")

    monkeypatch.setattr(model_bench, "simulate", garbled)
    with pytest.raises(RawError):
        model_bench.diode_block(tmp_path, tmp_path / "header.spice", model.Sizes())


def test_a_block_run_without_its_vector_fails(tmp_path, monkeypatch):
    def partial(folder, name, text):
        for temp in model_bench.TEMPS:
            binary_raw(folder / f"diode_{temp}.raw", ["v(v-sweep)", "i(id)"], [(0.3, 1e-8), (0.4, 2e-8)])

    monkeypatch.setattr(model_bench, "simulate", partial)
    with pytest.raises(RawError, match="vgs"):
        model_bench.diode_block(tmp_path, tmp_path / "header.spice", model.Sizes())


def test_the_bench_exits_1_on_a_failed_block(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(model_bench, "simulate", lambda folder, name, text: "")
    assert command_main("wardref.model_bench", model_bench.measure, ["benches/drift.sp"]) == 1
    assert "err_mv" not in capsys.readouterr().out


def test_block_decks_include_only_the_header(tmp_path, monkeypatch):
    decks = {}

    def capture(folder, name, text):
        decks[name] = text
        raise RuntimeError("stop after writing")

    monkeypatch.setattr(model_bench, "simulate", capture)
    header = tmp_path / "header.spice"
    sizes = model.Sizes()
    for block in (model_bench.diode_block, model_bench.follower_block, model_bench.sink_block):
        with pytest.raises(RuntimeError):
            block(tmp_path, header, sizes)
    with pytest.raises(RuntimeError):
        model_bench.core_block(tmp_path, header, sizes, None, active=False)
    assert sorted(decks) == ["block_core", "block_diode", "block_follower", "block_sink"]
    for text in decks.values():
        includes = [line for line in text.split("\n") if line.lower().startswith((".include", ".lib"))]
        assert includes == [f".include {header}"]
        assert "wardref" not in text.lower()
    assert "sky130_fd_pr__nfet_01v8_lvt w=3.25 l=2" in decks["block_follower"]

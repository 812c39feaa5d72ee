import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.common import MeasureError, tone
from model import bench, decks, fit, records
from model.decks import DeckError

CASES = Path(__file__).resolve().parent / "cases"


def two_tone_record(a1, a3, first, second, stop=150e-9, step=0.05e-9):
    time = np.arange(0, stop + step / 2, step)
    x = first * np.cos(2 * math.pi * 40e6 * time + 0.3) + second * np.cos(2 * math.pi * 50e6 * time - 0.8)
    y = a1 * (x + a3 * x**3)
    return time, x, y


def phasors(time, values):
    return tone(time, values, [40e6, 50e6, 30e6], 50e-9, 150e-9)


def test_shunt_rc():
    frequency = 2.44e9
    admittance = 1 / 41.0 + 2j * math.pi * frequency * 640e-15
    r, c = fit.shunt_rc(frequency, 0.45, 0.45 * admittance)
    assert r == pytest.approx(41.0, rel=1e-9)
    assert c == pytest.approx(640e-15, rel=1e-9)


def test_shunt_rc_refuses_negative_conductance():
    with pytest.raises(fit.FitError, match="positive conductance"):
        fit.shunt_rc(1e9, 1.0, -0.01 + 0.001j)


def test_pole():
    frequency = np.linspace(0.4e9, 2.5e9, 50)
    response = 0.025 / (1 + 1j * frequency / 8e9)
    gain, corner = fit.pole(frequency, response)
    assert gain == pytest.approx(0.025, rel=1e-4)
    assert corner == pytest.approx(8e9, rel=1e-3)


def test_pole_needs_points():
    with pytest.raises(fit.FitError, match="three or more"):
        fit.pole(np.array([1e9, 2e9]), np.array([1.0, 0.9]))


def test_node_pole():
    frequency = 2.44e9
    admittance = 12e-3 + 2j * math.pi * frequency * 300e-15
    assert fit.node_pole(frequency, admittance * 0.01, 0.01) == pytest.approx(12e-3 / (2 * math.pi * 300e-15), rel=1e-9)


def test_node_pole_refuses_inductive_node():
    with pytest.raises(fit.FitError, match="capacitance"):
        fit.node_pole(1e9, 12e-3 - 3e-3j, 1.0)


def test_second_order():
    frequency = np.logspace(6, math.log10(160e6), 40)
    s = 1j * frequency / 250e6
    response = 300 / (1 + s / 0.75 + s * s)
    gain, natural, q = fit.second_order(frequency, response, 40e6)
    assert gain == pytest.approx(300, rel=1e-3)
    assert natural == pytest.approx(250e6, rel=1e-3)
    assert q == pytest.approx(0.75, rel=1e-3)


def test_second_order_anchor_outside_band():
    frequency = np.logspace(6, 8, 20)
    with pytest.raises(fit.FitError, match="outside"):
        fit.second_order(frequency, 300 / (1 + 1j * frequency / 2e8), 1e9)


def test_switching_voltage():
    drive = np.linspace(-0.55, 0.55, 400)
    assert fit.switching_voltage(drive, np.tanh(drive / 0.13)) == pytest.approx(0.13, rel=1e-6)
    assert fit.switching_voltage(drive, np.tanh(drive / 0.26)) == pytest.approx(0.26, rel=1e-6)


def test_switching_voltage_one_sided():
    drive = np.linspace(0.1, 0.5, 40)
    with pytest.raises(fit.FitError, match="both signs"):
        fit.switching_voltage(drive, np.tanh(drive / 0.1))


def test_switching_voltage_split_too_large():
    drive = np.linspace(-0.5, 0.5, 40)
    with pytest.raises(fit.FitError, match="whole current"):
        fit.switching_voltage(drive, 2 * np.tanh(drive / 0.1))


@pytest.mark.parametrize("a3", [-2.0, 2.0])
@pytest.mark.parametrize("amplitudes", [(0.03, 0.02), (0.02, 0.03)])
def test_cubic(a3, amplitudes):
    time, x, y = two_tone_record(0.025, a3, *amplitudes)
    assert fit.cubic(phasors(time, x), phasors(time, y)) == pytest.approx(a3, rel=2e-3)


def test_cubic_missing_tone():
    time, x, y = two_tone_record(0.025, -2.0, 0.03, 0.0)
    with pytest.raises(fit.FitError, match="missing"):
        fit.cubic(phasors(time, x), phasors(time, y))


@pytest.mark.parametrize("amplitudes", [(0.03, 0.02), (0.02, 0.03)])
def test_remaining_cubic(amplitudes):
    time, x, y = two_tone_record(0.025, -2.0, *amplitudes)
    inputs, outputs = phasors(time, x), phasors(time, y)
    assert fit.remaining_cubic(inputs, outputs, 0) == pytest.approx(-2.0, rel=2e-3)

    # a known product of half the size leaves half the cubic, whatever the measured phase
    turned = [outputs[0], outputs[1], outputs[2] * 1j]
    assert fit.remaining_cubic(inputs, turned, outputs[2] / 2) == pytest.approx(-1.0, rel=5e-3)


def test_remaining_cubic_expands_where_known_product_is_larger():
    time, x, y = two_tone_record(0.025, -2.0, 0.03, 0.02)
    inputs, outputs = phasors(time, x), phasors(time, y)
    assert fit.remaining_cubic(inputs, outputs, 2 * outputs[2]) == pytest.approx(2.0, rel=1e-2)


def test_remaining_cubic_missing_tone():
    time, x, y = two_tone_record(0.025, -2.0, 0.03, 0.0)
    with pytest.raises(fit.FitError, match="missing"):
        fit.remaining_cubic(phasors(time, x), phasors(time, y), 0)


def test_saturation():
    assert fit.saturation(-1 / (3 * 0.5**2)) == pytest.approx(0.5)
    with pytest.raises(fit.FitError, match="does not compress"):
        fit.saturation(0.3)


def test_tanh_product():
    time = np.arange(0, 150.1e-9, 0.05e-9)
    low, high = 0.04 * np.exp(0.3j), 0.03 * np.exp(-0.8j)
    y = np.real(low * np.exp(2j * math.pi * 40e6 * time) + high * np.exp(2j * math.pi * 50e6 * time))
    product = tone(time, 0.5 * np.tanh(y / 0.5), 30e6, 50e-9, 150e-9)
    assert fit.tanh_product(low, high, 0.5) == pytest.approx(product, rel=1e-2)


def test_error_db():
    assert fit.error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert fit.error_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(fit.FitError):
        fit.error_db(0.0, 1.0)


def test_probed_top_inserts_ammeters():
    text = decks.probed_top()
    assert "vam_qp out_p out_p__vam_qp 0" in text
    assert "xtia x_p__vam_tp x_n__vam_tn if_p if_n" in text
    assert " vss" not in text


def test_probed_top_missing_instance():
    text = decks.TOP.read_text().replace("xtia ", "xamp ")
    with pytest.raises(DeckError, match="vam_tn"):
        decks.probed_top(text)


def test_probed_top_cut_short():
    text = decks.TOP.read_text().split(".ends")[0]
    with pytest.raises(DeckError, match="no complete subcircuit"):
        decks.probed_top(text)


def test_rig_moves_lo_and_replaces_dut():
    text = decks.rig("ndut rf lo_p lo_n if_p if_n 0 rapmix_fit", 1.2e9)
    assert "rapmix_top" not in text
    assert text.count("1.2e+09") == 2 and "2.4g" not in text


def test_rig_without_dut():
    with pytest.raises(DeckError, match="xdut"):
        decks.rig("x", text="rload if_p if_n 1k\n")


def test_rig_load():
    assert decks.rig_load() == (1000.0, 1e-12)
    with pytest.raises(DeckError, match="cload"):
        decks.rig_load("rload if_p if_n 1k\n")


@pytest.mark.parametrize("text, value", [("100n", 100e-9), ("1k", 1e3), ("2.4g", 2.4e9), ("1meg", 1e6), ("50", 50.0)])
def test_spice_number(text, value):
    assert decks.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(DeckError):
        decks.spice_number("1..2k")


def test_printed():
    output = "Circuit: x\nrest_vcm = 1.339769e+00\n"
    assert bench.printed(output, ["rest_vcm"]) == {"rest_vcm": pytest.approx(1.339769)}
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.printed("Circuit: x\n", ["rest_vcm"])
    with pytest.raises(bench.BenchError, match="printed rest_vcm ="):
        bench.printed("rest_vcm = nan(ind)\n", ["rest_vcm"])


def test_mixer_record_truncated():
    with pytest.raises(MeasureError, match="not covered"):
        bench.mixer_tones(CASES / "model_truncated" / "mixer.txt")


def test_switching_record_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        bench.switching(CASES / "model_garbled" / "switching.txt")


def test_extract_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.extract(tmp_path, {"rest_vcm": 1.3})


def test_model_card_lists_every_parameter():
    parameters = {key: 1.0 for key in bench.MODEL_KEYS}
    card = bench.model_card(parameters)
    assert all(f" {key}=1" in card for key in bench.MODEL_KEYS)
    with pytest.raises(KeyError):
        bench.model_card({"rin": 50.0})


def test_one_db_point():
    powers = list(range(-40, 1, 2))
    rows = [(p, p + 12 - max(0, p + 20) / 4) for p in powers]
    assert records.one_db_point(rows) == pytest.approx(-16.0, abs=1e-9)
    with pytest.raises(fit.FitError, match="1 dB"):
        records.one_db_point([(p, p + 12) for p in powers])


def test_emf_of_available_power():
    assert records.emf(-30) == pytest.approx(0.02, rel=1e-9)


def test_records_refuse_garbled_parameters(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"rin": 41.0}))
    assert records.main(["--parameters", str(path), "--out", str(tmp_path)]) != 0
    assert "no value for" in capsys.readouterr().err
    path.write_text('{"rin": 41.0,')
    assert records.main(["--parameters", str(path), "--out", str(tmp_path)]) != 0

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


def write(path, names, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", delimiter="  ", header="  ".join(names), comments=" ")
    return path


def stage_record(path, gm, a3, first=0.015, second=0.012):
    time, x, y = two_tone_record(gm, a3, first, second)
    # the stage's current falls as the rf pin rises, split evenly over the two drains
    return write(path, ["time", "v(rf)", "i(vam_mp)", "i(vam_mn)"], time, x, 3.5e-3 - y / 2, 3.5e-3 + y / 2)


def mixer_record(path, cubic, pins=(0.015, 0.012), gain=4.4, stop=80e-9, step=5e-12):
    """A mixer whose if output holds the two-tone products of a memoryless cubic referred to its pin."""
    time = np.arange(0, stop + step / 2, step)
    low, high = pins
    rf = low * np.cos(2 * math.pi * 2.44e9 * time) + high * np.cos(2 * math.pi * 2.46e9 * time + 0.5)
    tones = [
        (gain * low, 40e6, 0.2),
        (gain * high, 60e6, -0.3),
        (0.75 * cubic * gain * low**2 * high, 20e6, 1.1),
        (0.75 * cubic * gain * low * high**2, 80e6, 0.7),
    ]
    output = sum(amplitude * np.cos(2 * math.pi * frequency * time + phase) for amplitude, frequency, phase in tones)
    return write(path, ["time", "v(rf)", "v(if_p)", "v(if_n)"], time, rf, 1.3 + output / 2, 1.3 - output / 2)


def chain_phasors(a3, pins, gain=4.0, swing=0.3):
    """Fundamentals and third-order products of a cubic stage ahead of a tanh amplifier, at baseband."""
    time = np.arange(0, 150e-9 + 0.025e-9, 0.05e-9)
    x = pins[0] * np.cos(2 * math.pi * 40e6 * time + 0.3) + pins[1] * np.cos(2 * math.pi * 50e6 * time - 0.8)
    y = swing * np.tanh(gain * (x + a3 * x**3) / swing)
    return tone(time, y, [40e6, 50e6, 30e6, 60e6], 50e-9, 150e-9)


def level_record(path, high, low, drift=0.0, stop=40e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    ripple = 0.08 * np.cos(2 * math.pi * 4.8e9 * time) + 0.02 * np.cos(2 * math.pi * 9.6e9 * time + 0.4)
    ramp = drift * time / stop
    return write(path, ["time", "v(out_p)", "v(out_n)"], time, high + ripple + ramp, low + ripple + ramp)


def test_shunt_rc():
    frequency = 2.44e9
    admittance = 1 / 41.0 + 2j * math.pi * frequency * 640e-15
    r, c = fit.shunt_rc(frequency, 0.45, 0.45 * admittance)
    assert r == pytest.approx(41.0, rel=1e-9)
    assert c == pytest.approx(640e-15, rel=1e-9)


def test_shunt_rc_refuses_negative_conductance():
    with pytest.raises(fit.FitError, match="positive conductance"):
        fit.shunt_rc(1e9, 1.0, -0.01 + 0.001j)


def test_mean():
    time = np.linspace(0, 40e-9, 16001)
    values = 1.06 + 0.1 * np.cos(2 * math.pi * 4.8e9 * time)
    assert fit.mean(time, values, 20e-9, 30e-9) == pytest.approx(1.06, abs=1e-6)
    assert fit.mean(time, 2 * values, 20e-9, 30e-9) == pytest.approx(2.12, abs=1e-6)
    with pytest.raises(fit.FitError, match="not covered"):
        fit.mean(time, values, 30e-9, 45e-9)
    with pytest.raises(fit.FitError, match="empty"):
        fit.mean(time, values, 30e-9, 30e-9)


def test_channel_current():
    frequency = np.array([0.4e9, 2.44e9])
    voltage = np.array([0.02 + 0.01j, 0.015 - 0.02j])
    admittance = 13e-3 + 2j * math.pi * frequency * 280e-15
    assert fit.channel_current(admittance * voltage, voltage) == pytest.approx(13e-3 * voltage, rel=1e-9)
    with pytest.raises(fit.FitError, match="conductance falls"):
        fit.channel_current(-np.conj(admittance) * voltage, voltage)


def test_pole():
    frequency = np.linspace(0.4e9, 2.5e9, 50)
    response = 0.025 / (1 + 1j * frequency / 8e9)
    gain, corner = fit.pole(frequency, response)
    assert gain == pytest.approx(0.025, rel=1e-4)
    assert corner == pytest.approx(8e9, rel=1e-3)


def test_pole_needs_points():
    with pytest.raises(fit.FitError, match="three or more"):
        fit.pole(np.array([1e9, 2e9]), np.array([1.0, 0.9]))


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


def test_saturation():
    assert fit.saturation(-1 / (3 * 0.5**2)) == pytest.approx(0.5)
    with pytest.raises(fit.FitError, match="does not compress"):
        fit.saturation(0.3)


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


@pytest.mark.parametrize("high, low", [(1.06, 1.045), (1.045, 1.06)])
def test_common_source_levels(tmp_path, high, low):
    levels = bench.common_source_levels(level_record(tmp_path / "level.txt", high, low))
    assert levels == pytest.approx([high, low], abs=1e-5)


def test_common_source_still_moving(tmp_path):
    with pytest.raises(fit.FitError, match="out_p moves by 3.75 mV"):
        bench.common_source_levels(level_record(tmp_path / "level.txt", 1.06, 1.045, drift=0.015))


def test_common_source_level_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        bench.common_source_levels(CASES / "model_level_garbled" / "level.txt")


@pytest.mark.parametrize("a3", [-4.0, 3.0])
@pytest.mark.parametrize("amplitudes", [(0.015, 0.012), (0.012, 0.015)])
def test_stage_transconductance(tmp_path, a3, amplitudes):
    gm, own = bench.stage_transconductance(stage_record(tmp_path / "stage.txt", 0.028, a3, *amplitudes), 1e12)
    assert gm == pytest.approx(0.028, rel=1e-4)
    assert own == pytest.approx(a3, rel=2e-3)


def test_stage_gm_through_pole(tmp_path):
    path = stage_record(tmp_path / "stage.txt", 0.028, 0.0)
    assert bench.stage_transconductance(path, 40e6)[0] == pytest.approx(0.028 * math.sqrt(2), rel=1e-4)


def test_stage_record_truncated():
    with pytest.raises(MeasureError, match="not covered"):
        bench.stage_transconductance(CASES / "model_stage_truncated" / "stage_two_tone.txt", 1e12)


@pytest.mark.parametrize("pins, worse", [((0.02, 0.01), 1), ((0.01, 0.02), 0)])
def test_intercepts(pins, worse):
    outputs = [1.0, 0.5, 0.01, 0.001] if worse else [0.5, 1.0, 0.001, 0.01]
    sides = fit.intercepts(pins, outputs)
    assert sides[worse] == pytest.approx(-3.0103, abs=1e-4)
    assert sides[1 - worse] == pytest.approx(-3.9794, abs=1e-4)


@pytest.mark.parametrize("a3, expected", [(-2.0, 8.2391), (-4.0, 5.2288), (4.0, 5.2288)])
def test_intercepts_of_a_cubic(a3, expected):
    pins = (0.01, 0.01)
    sides = fit.intercepts(pins, chain_phasors(a3, pins, gain=1.0, swing=1e6))
    assert sides == pytest.approx([expected, expected], abs=0.01)


def test_intercepts_missing_product():
    with pytest.raises(fit.FitError, match="third-order product is missing"):
        fit.intercepts((0.01, 0.01), [1.0, 1.0, 0.0, 0.001])
    with pytest.raises(fit.FitError, match="pin is missing"):
        fit.intercepts((0.01, 0.0), [1.0, 1.0, 0.001, 0.001])


@pytest.mark.parametrize("a3", [-26.5, -8.0, 3.0])
@pytest.mark.parametrize("pins", [(0.016, 0.013), (0.013, 0.016)])
def test_matched_cubic(a3, pins):
    target = fit.intercepts(pins, chain_phasors(a3, pins)).min()
    base, probe = chain_phasors(0.0, pins), chain_phasors(-20.0, pins)
    assert fit.matched_cubic(pins, base, probe, -20.0, target) == pytest.approx(a3, abs=0.02 * abs(a3))


def test_matched_cubic_unreachable():
    # the amplifier's own cubic, gain^2 / (3 swing^2) = 5.33 /V2 at the pin, is cancelled and no more
    pins = (0.016, 0.013)
    base, probe = chain_phasors(0.0, pins, swing=1.0), chain_phasors(-20.0, pins, swing=1.0)
    assert fit.matched_cubic(pins, base, probe, -20.0, 60.0) == pytest.approx(5.33, abs=0.1)


def test_matched_cubic_probe_moves_nothing():
    pins = (0.016, 0.013)
    base = chain_phasors(0.0, pins)
    with pytest.raises(fit.FitError, match="does not move"):
        fit.matched_cubic(pins, base, base, -20.0, 0.0)


class Model:
    """Two-tone records of a model whose amplifier adds a cubic of its own, referred to the pin, to a3."""

    def __init__(self, folder, amplifier, bend=0.0):
        self.folder, self.amplifier, self.bend, self.cubics = folder, amplifier, bend, []

    def __call__(self, a3):
        self.cubics.append(a3)
        cubic = self.amplifier + a3 + self.bend * a3**2
        return mixer_record(self.folder / f"model_{len(self.cubics)}.txt", cubic, pins=(0.016, 0.0128), gain=4.6)


@pytest.mark.parametrize(
    "amplifier, transistor, fitted, used",
    [(-8.0, -26.5, -18.5, -18.5), (-8.0, -5.0, 3.0, 3.0), (-20.0, -5.0, 15.0, bench.CUBIC_EXPANSION_LIMIT)],
)
def test_mixer_cubic(tmp_path, amplifier, transistor, fitted, used):
    model = Model(tmp_path, amplifier)
    result = bench.mixer_cubic(mixer_record(tmp_path / "mixer.txt", transistor), model)
    assert result["fitted"] == pytest.approx(fitted, abs=1e-3)
    assert result["used"] == pytest.approx(used, abs=1e-3)
    assert model.cubics == [0.0, bench.PROBE_CUBIC, pytest.approx(used, abs=1e-3)]
    assert result["transistor"] == pytest.approx(10 * math.log10(0.012 / (0.075 * abs(transistor) * 0.015)), abs=0.01)
    if used == fitted:
        assert result["model"] == pytest.approx(result["transistor"], abs=0.01)
    else:
        assert result["model"] < result["transistor"] - 3


def test_mixer_cubic_model_off_its_line(tmp_path):
    with pytest.raises(fit.FitError, match="gives an intercept"):
        bench.mixer_cubic(mixer_record(tmp_path / "mixer.txt", -26.5), Model(tmp_path, -8.0, bend=0.02))


def test_mixer_record_truncated(tmp_path):
    with pytest.raises(MeasureError, match="not covered"):
        bench.mixer_cubic(CASES / "model_truncated" / "mixer.txt", Model(tmp_path, -8.0))


def test_mixer_record_garbled(tmp_path):
    with pytest.raises(MeasureError, match="line 401 has 2 fields"):
        bench.mixer_cubic(CASES / "model_mixer_garbled" / "mixer.txt", Model(tmp_path, -8.0))


def test_mixer_record_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.mixer_cubic(tmp_path / "mixer.txt", Model(tmp_path, -8.0))


def test_notes_name_the_mixer_run_and_the_bound():
    fitted = bench.notes({"fitted": -26.5, "used": -26.5})
    assert any("a3 comes from the whole mixer's two-tone run under the lo" in line for line in fitted)
    assert not any("a3 is held" in line for line in fitted)
    held = bench.notes({"fitted": 15.0, "used": bench.CUBIC_EXPANSION_LIMIT})
    assert "note: a3 is held at +9 /V2, the fit gives +15 /V2" in held
    assert all(line.startswith("note: ") for line in held)


def park_record(path, switch, stage=1.3e-3, capacitance=300e-15):
    """Park state a with a current of 0.5 put into each side of the quad common source."""
    frequency = np.linspace(0.4e9, 2.5e9, 211)
    node = switch + stage + 2j * math.pi * frequency * capacitance
    columns = [frequency]
    for sign in (1, -1):
        voltage = sign * 0.5 / node
        into = (switch + 2j * math.pi * frequency * 0.4 * capacitance) * voltage
        columns += [into.real, into.imag]
    for sign in (1, -1):
        voltage = sign * 0.5 / node
        columns += [voltage.real, voltage.imag]
    names = ["frequency"] + [name for name in ("i(vam_qp)", "i(vam_qn)", "v(out_p__vam_qp)", "v(out_n__vam_qn)") for _ in range(2)]
    return write(path, names, *columns)


def test_switch_share(tmp_path):
    share, corner = bench.switch_share(park_record(tmp_path / "park_cs.txt", 13e-3))
    assert share == pytest.approx(13 / 14.3, rel=1e-3)
    assert corner == pytest.approx(14.3e-3 / (2 * math.pi * 300e-15), rel=1e-3)


def test_switch_share_of_a_dead_park_state(tmp_path):
    with pytest.raises(fit.FitError, match="park state a left them off"):
        bench.switch_share(park_record(tmp_path / "park_cs.txt", 0.07e-3))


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

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure import cg, iip3
from measure.common import MeasureError, load
from model import bench, decks, fit
from model.bench import BenchError
from model.decks import DeckError

IF_FREQUENCY = 40e6
SETTLE = 50e-9
SOURCE_RESISTANCE = 50.0
CG_LIMIT_DB = 7.0
IIP3_LIMIT_DBM = -8.0

SWEEP_GHZ = (0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.5)
SINGLE_DBM = tuple(range(-40, 1, 2))
TWO_TONE_DBM = tuple(range(-40, -7, 2))
SPACINGS_MHZ = (1, 2, 5, 10, 20, 50)

PLOTS = {
    "frequency": "doc/model_cg_freq.png",
    "power": "doc/model_power.png",
    "spacing": "doc/model_iip3_spacing.png",
}


def emf(power_dbm):
    return math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (power_dbm / 10))


def output_dbm(amplitude, load_resistance):
    return 10 * math.log10(amplitude**2 / (2 * load_resistance) / 1e-3)


def deck(parameters, osdi, name, lo_frequency, tones, stop):
    sources = []
    for i, (frequency, power) in enumerate(tones):
        top = "rf_src" if i == 0 else f"rf_{i}"
        bottom = f"rf_{i + 1}" if i + 1 < len(tones) else "0"
        sources.append(f"vrf{i} {top} {bottom} dc 0 sin(0 {emf(power):.9g} {frequency:.9g})")
    return f"""rapmix behavioural model, {name}
{decks.rig("ndut rf lo_p lo_n if_p if_n 0 rapmix_fit", lo_frequency)}
{bench.model_card(parameters)}
.param lo_emf={bench.LO_EMF} vdd=1.8 park=0
{chr(10).join(sources)}
{bench.CONTROL_PINS}
.control
pre_osdi {osdi}
{bench.SETTINGS}
save v(rf) v(if_p) v(if_n)
tran 5p {stop:.9g} 0 5p
wrdata {name}.txt v(rf) v(if_p) v(if_n)
.endc
.end
"""


def run(folder, parameters, osdi, name, lo_frequency, tones, stop):
    bench.simulate(folder, name, deck(parameters, osdi, name, lo_frequency, tones, stop))
    return folder / f"{name}.txt"


def gain_over_frequency(folder, parameters, osdi):
    rows = []
    for ghz in SWEEP_GHZ:
        rf = ghz * 1e9
        path = run(folder, parameters, osdi, f"freq_{ghz:g}", rf - IF_FREQUENCY, [(rf, -30)], SETTLE + 50e-9)
        rows.append((ghz, 20 * math.log10(cg.gain(path, rf, IF_FREQUENCY, SETTLE, SETTLE + 50e-9))))
    return rows


def compression(folder, parameters, osdi, load_resistance):
    rows = []
    for power in SINGLE_DBM:
        path = run(folder, parameters, osdi, f"single_{power}", bench.LO_FREQUENCY, [(bench.RF_FREQUENCY, power)], 100e-9)
        table = load(path, "time")
        output = table.phasor(table.real("v(if_p)") - table.real("v(if_n)"), IF_FREQUENCY, SETTLE, 100e-9)
        rows.append((power, output_dbm(abs(output), load_resistance)))
    return rows


def one_db_point(rows):
    """Available input power where the gain is 1 dB below its small-signal value."""
    powers = np.array([p for p, _ in rows], dtype=float)
    gains = np.array([o - p for p, o in rows], dtype=float)
    drop = gains[0] - gains
    beyond = np.flatnonzero(drop >= 1)
    if len(beyond) == 0 or beyond[0] == 0:
        raise fit.FitError("the power sweep does not reach 1 dB of compression")
    k = beyond[0]
    return float(np.interp(1, drop[k - 1 : k + 1], powers[k - 1 : k + 1]))


def two_tone(folder, parameters, osdi, name, power, spacing, load_resistance):
    low = bench.RF_FREQUENCY
    high = low + spacing
    window = max(100e-9, 1 / spacing)
    run(folder, parameters, osdi, "iip3", bench.LO_FREQUENCY, [(low, power), (high, power)], SETTLE + window)
    path = folder / "iip3.txt"
    result = iip3.measure(folder, low, high, bench.LO_FREQUENCY, SETTLE, SETTLE + window)

    table = load(path, "time")
    output = table.real("v(if_p)") - table.real("v(if_n)")
    fundamental, product = np.abs(table.phasor(output, [IF_FREQUENCY, abs(2 * low - high - bench.LO_FREQUENCY)], SETTLE, SETTLE + window))
    (folder / f"{name}.txt").write_bytes(path.read_bytes())
    return result["iip3_dbm"], output_dbm(fundamental, load_resistance), output_dbm(product, load_resistance)


def power_sweep(folder, parameters, osdi, load_resistance):
    rows = []
    for power in TWO_TONE_DBM:
        rows.append((power, *two_tone(folder, parameters, osdi, f"two_tone_{power}", power, 10e6, load_resistance)))
    return rows


def spacing_sweep(folder, parameters, osdi, load_resistance):
    rows = []
    for mhz in SPACINGS_MHZ:
        value, _, _ = two_tone(folder, parameters, osdi, f"spacing_{mhz}", -30, mhz * 1e6, load_resistance)
        rows.append((mhz, value))
    return rows


def verdict(passed):
    return "met" if passed else "missed"


def table(corner, frequency, tones, spacing, one_db):
    band_low = min(g for _, g in frequency)
    at_tone = {p: v for p, v, _, _ in tones}[-30]
    worst_spacing = min(v for _, v in spacing)
    lines = [
        f"Records of the behavioural model, parameters fitted at {corner}.",
        "",
        "| Record | Value | Limit | Result |",
        "|---|---|---|---|",
        f"| Lowest conversion gain, 0.4 to 2.5 GHz (dB) | {band_low:.2f} | ≥ {CG_LIMIT_DB:g} | {verdict(band_low >= CG_LIMIT_DB)} |",
        f"| IIP3, −30 dBm tones 10 MHz apart (dBm) | {at_tone:.2f} | ≥ {IIP3_LIMIT_DBM:g} | {verdict(at_tone >= IIP3_LIMIT_DBM)} |",
        f"| Lowest IIP3, spacing 1 to 50 MHz (dBm) | {worst_spacing:.2f} | ≥ {IIP3_LIMIT_DBM:g} | {verdict(worst_spacing >= IIP3_LIMIT_DBM)} |",
        f"| Input 1 dB compression point, available power (dBm) | {one_db:.2f} | none | recorded |",
        "",
        "| RF (GHz) | Conversion gain (dB) |",
        "|---|---|",
        *[f"| {ghz:g} | {g:.2f} |" for ghz, g in frequency],
        "",
        "| Tone spacing (MHz) | IIP3 (dBm) |",
        "|---|---|",
        *[f"| {mhz:g} | {v:.2f} |" for mhz, v in spacing],
    ]
    return "\n".join(lines) + "\n"


def plots(root, corner, frequency, single, tones, spacing, one_db):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    style = {"figsize": (6, 3.6), "dpi": 90}
    source = f"Verilog-A model, parameters fitted at {corner}"

    def save(figure, axes, title, plot, legend=8, which="major"):
        axes.set_title(f"{title} ({source})", fontsize=9)
        axes.legend(fontsize=legend)
        axes.grid(alpha=0.3, which=which)
        figure.tight_layout()
        figure.savefig(root / PLOTS[plot])
        pyplot.close(figure)

    figure, axes = pyplot.subplots(**style)
    axes.plot([g for g, _ in frequency], [v for _, v in frequency], "o-")
    axes.axhline(CG_LIMIT_DB, color="grey", linestyle="--", label="specification limit")
    axes.set_xlabel("RF frequency (GHz), IF 40 MHz")
    axes.set_ylabel("Conversion gain (dB)")
    save(figure, axes, "Conversion gain over RF frequency", "frequency")

    figure, axes = pyplot.subplots(**style)
    axes.plot([p for p, _ in single], [o for _, o in single], "-", label="output, one tone")
    axes.plot([p for p, _, _, _ in tones], [f for _, _, f, _ in tones], "o", markersize=3, label="output, each of two tones")
    axes.plot([p for p, _, _, _ in tones], [m for _, _, _, m in tones], "s-", markersize=3, label="IM3 product")
    axes.axvline(one_db, color="grey", linestyle=":", label=f"input 1 dB point {one_db:.1f} dBm")
    axes.set_xlabel("Available input power per tone (dBm)")
    axes.set_ylabel("IF power into 1 kΩ (dBm)")
    save(figure, axes, "Output and IM3 power", "power", legend=7)

    figure, axes = pyplot.subplots(**style)
    axes.semilogx([m for m, _ in spacing], [v for _, v in spacing], "o-")
    axes.axhline(IIP3_LIMIT_DBM, color="grey", linestyle="--", label="specification limit")
    axes.set_xlabel("Tone spacing (MHz), low tone 2.44 GHz")
    axes.set_ylabel("IIP3 (dBm)")
    save(figure, axes, "IIP3 over tone spacing", "spacing", which="both")

def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m model.records", description="Long records of the behavioural model.")
    arguments.add_argument("--parameters", required=True, help=f"{bench.PARAMETERS_FILE} from a model bench run")
    arguments.add_argument("--out", required=True, help="folder for the decks and the table")
    args = arguments.parse_args(argv)

    try:
        path = Path(args.parameters)
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        try:
            stored = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}: {error}") from None
        missing = [key for key in bench.MODEL_KEYS if not isinstance(stored.get(key), (int, float))]
        if missing:
            raise BenchError(f"{path}: no value for {', '.join(missing)}")
        if not bench.OSDI.is_file():
            raise BenchError(f"{bench.OSDI} is missing")

        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        load_resistance, _ = decks.rig_load()
        corner = stored.get("corner", "an unnamed corner")

        frequency = gain_over_frequency(folder, stored, bench.OSDI)
        single = compression(folder, stored, bench.OSDI, load_resistance)
        one_db = one_db_point(single)
        tones = power_sweep(folder, stored, bench.OSDI, load_resistance)
        spacing = spacing_sweep(folder, stored, bench.OSDI, load_resistance)
    except (BenchError, DeckError, MeasureError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1

    text = table(corner, frequency, tones, spacing, one_db)
    (folder / "records.md").write_text(text)
    plots(decks.ROOT, corner, frequency, single, tones, spacing, one_db)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

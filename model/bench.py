import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import cg
from measure.common import MeasureError, load
from model import decks, fit
from model.decks import DeckError

ROOT = decks.ROOT
SOURCE = ROOT / "model" / "rapmix.va"
OSDI = ROOT / "build" / "model" / "rapmix.osdi"

RF_FREQUENCY = 2.44e9
LO_FREQUENCY = 2.40e9
IF_FREQUENCY = 40e6
RF_EMF = 0.02
LO_EMF = 0.632

# largest step of the transistor runs that give the common-source level and the conversion gain;
# the two-tone runs and every run of the verilog-a model keep 5 ps, because 10 ps moved the
# transistors' intercept by 0.02 dB and the model's conversion gain by 0.03 dB at ss_hot
LO_STEP = "10p"
FINE_STEP = "5p"

# block runs at baseband, so the steps stay long
BASEBAND_LOW = 40e6
BASEBAND_HIGH = 50e6
BASEBAND_PRODUCT = 30e6
PARK_EMF = 0.02

# the quad's transfer under a slow lo, in quasi-static steps
SLOW_LO = 50e6
SLOW_RF = 5e6

# quad common-source level under the lo, averaged over whole lo cycles in two halves
LEVEL_START = 20e-9
LEVEL_MIDDLE = 30e-9
LEVEL_STOP = 40e-9
LEVEL_DRIFT = 2e-3

# input stage alone, two tones 5 dB above the cg tone
STAGE_EMF = 0.0356
STAGE_START = 50e-9
STAGE_STOP = 150e-9

# two tones under the running lo, 20 MHz apart so that a 50 ns window holds every product,
# and 5 dB above the cg tone so that the third-order product stands clear of the settling tail
HIGH_TONE = 2.46e9
TWO_TONE_EMF = 0.0356
TWO_TONE_START = 30e-9
TWO_TONE_STOP = 80e-9

# the model's products are taken as linear in a3 through zero and this probe, and the fitted
# model's intercept must then land within the match of the transistors'
PROBE_CUBIC = -20.0
INTERCEPT_MATCH_DB = 0.2

# an expansive cubic is held to 9 /V2 at most, which lifts the stage's gain by 0.25 dB at the 65 mV
# rf pin swing of the mixer's 1 dB compression point, because the model keeps expansion as a bare
# polynomial that never turns over
CUBIC_EXPANSION_LIMIT = 9.0

# an on switch in park state a takes nearly all of a current put into its source, so a share below
# half means that the park state failed rather than a model parameter
PARK_SHARE_LEAST = 0.5

PARAMETERS_FILE = "model_parameters.json"
MODEL_TONES = ("tones_base", "tones_probe", "tones")

# gmin stepping that fails over to source stepping is normal here, so only the last resort counts
PROBLEMS = (
    r"^\s*error\b.*$",
    r"^.*source stepping failed.*$",
    r"^.*timestep too small.*$",
    r"^.*singular matrix.*$",
    r"^.*aborted.*$",
    r"^.*no such vector.*$",
)


class BenchError(Exception):
    pass


CONTROL_PINS = """\
vtest test_src 0 {park*vdd}
vten ten_src 0 {park*vdd}
vrst rst_src 0 0
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0
"""

SUPPLY = """\
vsup vsup 0 {vdd}
rsup vsup vdd 0.1
"""

SETTINGS = """\
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
"""


def probed_circuit(header, netlist, lo_frequency, low_frequency, high_frequency):
    rig = decks.rig(decks.probed_top(), lo_frequency)
    return f""".include {header}
.include {netlist}
.include {decks.BIAS}
{rig}

{SUPPLY}
.param lo_emf=0 park=0 emf_low=0 emf_high=0
vrf1 rf_src rf_mid dc 0 ac 0 sin(0 {{emf_low}} {low_frequency:g})
vrf2 rf_mid 0 dc 0 sin(0 {{emf_high}} {high_frequency:g})
{CONTROL_PINS}"""


def blocks_deck(header, netlist):
    circuit = probed_circuit(header, netlist, LO_FREQUENCY, BASEBAND_LOW, BASEBAND_HIGH)
    return f"""rapmix model fit, block runs at lo rest and in park state a
{circuit}
* ac-only probes
itp 0 x_p__vam_tp dc 0 ac 0
itn 0 x_n__vam_tn dc 0 ac 0
iop 0 if_p dc 0 ac 0
ion 0 if_n dc 0 ac 0
icp 0 out_p dc 0 ac 0
icn 0 out_n dc 0 ac 0

.control
{SETTINGS}
* lo rest
op
let rest_vcm = (v(if_p) + v(if_n)) / 2
print rest_vcm
alter vrf1 acmag=1
ac lin 211 0.4g 2.5g
wrdata rest_rf.txt v(rf) i(vam_rf) i(vam_qp) i(vam_qn)
alter vrf1 acmag=0
alter vlop acmag=1
alter vlon acmag=-1
ac lin 21 2.3g 2.5g
wrdata rest_lo.txt v(lo_p) v(lo_n) v(gate_p) v(gate_n) i(vam_lop) i(vam_lon)
alter vlop acmag=0
alter vlon acmag=0
alter itp acmag=0.5
alter itn acmag=-0.5
ac dec 20 1meg 1g
wrdata rest_tia.txt v(if_p) v(if_n) i(vam_tp) i(vam_tn)
alter itp acmag=0
alter itn acmag=0
alter iop acmag=0.5
alter ion acmag=-0.5
ac lin 11 20meg 60meg
wrdata rest_output.txt v(if_p) v(if_n)
alter iop acmag=0
alter ion acmag=0

* park state a, current into the quad common source
alterparam park=1
reset
alter icp acmag=0.5
alter icn acmag=-0.5
ac lin 211 0.4g 2.5g
wrdata park_cs.txt i(vam_qp) i(vam_qn) v(out_p__vam_qp) v(out_n__vam_qn)
alter icp acmag=0
alter icn acmag=0

* if amplifier, two tones
alterparam emf_low={PARK_EMF}
alterparam emf_high={PARK_EMF}
reset
tran 0.1n 150n 0 0.1n
wrdata park_two_tone.txt v(rf) i(vam_tp) i(vam_tn) v(if_p) v(if_n)
.endc
.end
"""


def switching_deck(header, netlist):
    circuit = probed_circuit(header, netlist, SLOW_LO, SLOW_RF, SLOW_RF)
    return f"""rapmix model fit, quad transfer under a slow lo
{circuit}
.control
{SETTINGS}
alterparam lo_emf={LO_EMF}
alterparam emf_low={RF_EMF}
reset
save v(gate_p) v(gate_n) i(vam_qp) i(vam_qn) i(vam_tp) i(vam_tn)
tran 0.1n 170n 0 0.1n
wrdata switching.txt v(gate_p) v(gate_n) i(vam_qp) i(vam_qn) i(vam_tp) i(vam_tn)
.endc
.end
"""


def level_deck(header, netlist):
    circuit = probed_circuit(header, netlist, LO_FREQUENCY, RF_FREQUENCY, RF_FREQUENCY)
    return f"""rapmix model fit, quad common-source level under the lo
{circuit}
.control
{SETTINGS}
alterparam lo_emf={LO_EMF}
reset
save v(out_p) v(out_n)
tran {LO_STEP} {LEVEL_STOP:g} 0 {LO_STEP}
wrdata level.txt v(out_p) v(out_n)
.endc
.end
"""


def stage_deck(header, netlist, levels):
    circuit = probed_circuit(header, netlist, LO_FREQUENCY, BASEBAND_LOW, BASEBAND_HIGH)
    return f"""rapmix model fit, input stage with its drains held at the quad common-source level
{circuit}
* bench sources that hold the quad common source, so the ammeters at the input stage's drains
* read its current alone
vhold_p out_p 0 {levels[0]:.6f}
vhold_n out_n 0 {levels[1]:.6f}

.control
{SETTINGS}
alter vrf1 acmag=1
ac lin 211 0.4g 2.5g
wrdata stage_rf.txt v(rf) i(vam_mp) i(vam_mn)
alter vrf1 acmag=0

* two tones
alterparam emf_low={STAGE_EMF}
alterparam emf_high={STAGE_EMF}
reset
save v(rf) i(vam_mp) i(vam_mn)
tran 0.1n {STAGE_STOP:g} 0 0.1n
wrdata stage_two_tone.txt v(rf) i(vam_mp) i(vam_mn)
.endc
.end
"""


def mixer_deck(header, netlist):
    circuit = probed_circuit(header, netlist, LO_FREQUENCY, RF_FREQUENCY, HIGH_TONE)
    return f"""rapmix model fit, third-order products of the whole mixer under the lo
{circuit}
.control
{SETTINGS}
alterparam lo_emf={LO_EMF}
alterparam emf_low={TWO_TONE_EMF}
alterparam emf_high={TWO_TONE_EMF}
reset
save v(rf) v(if_p) v(if_n)
tran {FINE_STEP} {TWO_TONE_STOP:g} 0 {FINE_STEP}
wrdata mixer.txt v(rf) v(if_p) v(if_n)
.endc
.end
"""


def conversion_sources():
    return f"""{SUPPLY}
.param lo_emf={LO_EMF} rf_freq={RF_FREQUENCY:g} park=0
vrf rf_src 0 dc 0 sin(0 {RF_EMF:g} {{rf_freq}})
{CONTROL_PINS}"""


def two_tone_sources():
    return f"""{SUPPLY}
.param lo_emf={LO_EMF} park=0
vrf1 rf_src rf_mid dc 0 sin(0 {TWO_TONE_EMF:g} {RF_FREQUENCY:g})
vrf2 rf_mid 0 dc 0 sin(0 {TWO_TONE_EMF:g} {HIGH_TONE:g})
{CONTROL_PINS}"""


def conversion_control(name, step, first="", stop=100e-9):
    return f""".control
{first}{SETTINGS}
save v(rf) v(if_p) v(if_n)
tran {step} {stop:g} 0 {step}
wrdata {name}.txt v(rf) v(if_p) v(if_n)
.endc
.end
"""


def reference_deck(header, netlist):
    return f"""rapmix conversion gain on the transistors, as the cg bench
.include {header}
.include {netlist}
.include {decks.BIAS}
.include {decks.TOP}
.include {decks.RIG}
{conversion_sources()}
{conversion_control("reference", LO_STEP)}"""


def model_card(parameters, name="rapmix_fit"):
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in MODEL_KEYS)
    return f".model {name} rapmix {values}"


def model_deck(parameters, osdi, vdd):
    first = f"pre_osdi {osdi}\n"
    return f"""rapmix conversion gain of the behavioural model, as the cg bench
{decks.rig("ndut rf lo_p lo_n if_p if_n 0 rapmix_fit")}
{model_card(parameters)}
.param vdd={vdd}
{conversion_sources()}
{conversion_control("model", FINE_STEP, first)}"""


def model_tones_deck(parameters, osdi, vdd, name):
    first = f"pre_osdi {osdi}\n"
    return f"""rapmix third-order products of the behavioural model, as the mixer run of the fit
{decks.rig("ndut rf lo_p lo_n if_p if_n 0 rapmix_fit")}
{model_card(parameters)}
.param vdd={vdd}
{two_tone_sources()}
{conversion_control(name, FINE_STEP, first, TWO_TONE_STOP)}"""


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} {values[name]} does not exist")
    return values


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {log}")
    for pattern in PROBLEMS:
        match = re.search(pattern, output, re.M | re.I)
        if match:
            raise BenchError(f"{deck.name}: {match.group(0).strip()}")
    return output


def printed(output, names):
    values = {}
    for name in names:
        matches = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
        if len(matches) != 1:
            raise BenchError(f"ngspice printed {name} {len(matches)} times")
        try:
            values[name] = float(matches[0])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {matches[0]}") from None
    return values


MODEL_KEYS = ("rin", "cin", "rlo", "clo", "klo", "vsw", "gm", "a3", "fin", "kcs", "fcs", "rt", "fif", "qif", "vsat", "rout", "vcm")

# printed name and scale of each model parameter
FIGURES = {
    "rin": ("rin_ohm", 1),
    "cin": ("cin_ff", 1e15),
    "rlo": ("rlo_ohm", 1),
    "clo": ("clo_ff", 1e15),
    "vsw": ("vsw_mv", 1e3),
    "gm": ("gm_ms", 1e3),
    "a3": ("a3_per_v2", 1),
    "fin": ("fin_ghz", 1e-9),
    "kcs": ("kcs", 1),
    "fcs": ("fcs_ghz", 1e-9),
    "rt": ("rt_ohm", 1),
    "fif": ("fif_mhz", 1e-6),
    "qif": ("qif", 1),
    "vsat": ("vsat_mv", 1e3),
    "rout": ("rout_ohm", 1),
    "vcm": ("vcm_v", 1),
}


def differential(table, positive, negative, kind="complex"):
    read = table.complex if kind == "complex" else table.real
    return read(positive) - read(negative)


def common_source_levels(path):
    """Mean quad common source of each side under the lo, refused while it still moves."""
    record = load(path, "time")
    levels = []
    for side in "pn":
        values = record.real(f"v(out_{side})")
        first = fit.mean(record.axis, values, LEVEL_START, LEVEL_MIDDLE)
        second = fit.mean(record.axis, values, LEVEL_MIDDLE, LEVEL_STOP)
        if abs(second - first) > LEVEL_DRIFT:
            raise fit.FitError(f"{path}: out_{side} moves by {1e3 * (second - first):.3g} mV between the halves of its window")
        levels.append((first + second) / 2)
    return levels


def stage_tones(path):
    """Rf pin and input stage current phasors at the two tones and the lower third-order product."""
    record = load(path, "time")
    tones = [BASEBAND_LOW, BASEBAND_HIGH, BASEBAND_PRODUCT]
    pin = record.phasor(record.real("v(rf)"), tones, STAGE_START, STAGE_STOP)
    if min(abs(pin[:2])) == 0:
        raise fit.FitError(f"{path}: a tone is missing at v(rf)")
    current = record.phasor(differential(record, "i(vam_mp)", "i(vam_mn)", "real"), tones, STAGE_START, STAGE_STOP)
    return pin, current


def stage_transconductance(path, fin):
    """Small-signal gm at low frequency and the stage's own cubic."""
    pin, current = stage_tones(path)
    own = fit.cubic(pin, current)
    # the low tone's gain less what the cubic adds to it, scaled back through the stage's pole
    drive = 0.75 * own * (abs(pin[0]) ** 2 + 2 * abs(pin[1]) ** 2)
    gm = abs(current[0] / pin[0]) / (1 + drive) * math.sqrt(1 + (BASEBAND_LOW / fin) ** 2)
    return gm, own


def mixer_tones(path):
    """Rf pin phasors at the two tones, and the if phasors of both fundamentals and both third-order products."""
    record = load(path, "time")
    pin = record.phasor(record.real("v(rf)"), [RF_FREQUENCY, HIGH_TONE], TWO_TONE_START, TWO_TONE_STOP)
    if min(abs(pin)) == 0:
        raise fit.FitError(f"{path}: an rf tone is missing at v(rf)")
    tones = [RF_FREQUENCY, HIGH_TONE, 2 * RF_FREQUENCY - HIGH_TONE, 2 * HIGH_TONE - RF_FREQUENCY]
    output = differential(record, "v(if_p)", "v(if_n)", "real")
    return pin, record.phasor(output, [abs(f - LO_FREQUENCY) for f in tones], TWO_TONE_START, TWO_TONE_STOP)


def mixer_cubic(target_path, products):
    """a3 that gives the model the transistors' intercept, the cubic held to its bound, and both intercepts.

    products(a3) runs the model with that cubic and every other parameter held, and returns the
    path of its two-tone record."""
    pin, output = mixer_tones(target_path)
    target = float(fit.intercepts(pin, output).min())
    model_pin, base = mixer_tones(products(0.0))
    _, probe = mixer_tones(products(PROBE_CUBIC))
    fitted = fit.matched_cubic(model_pin, base, probe, PROBE_CUBIC, target)
    used = min(fitted, CUBIC_EXPANSION_LIMIT)
    model = float(fit.intercepts(*mixer_tones(products(used))).min())
    if used == fitted and abs(model - target) > INTERCEPT_MATCH_DB:
        raise fit.FitError(
            f"the model with a3 = {used:.4g} /V2 gives an intercept of {model:.4g} dBm against the transistors' {target:.4g} dBm"
        )
    return {"fitted": fitted, "used": used, "transistor": target, "model": model}


def switch_share(path):
    """Share of a current into the quad common source that reaches the switches in park state a, and its pole."""
    park = load(path, "frequency")
    sides = [fit.channel_current(park.complex(f"i(vam_q{side})"), park.complex(f"v(out_{side}__vam_q{side})")) for side in "pn"]
    share, corner = fit.pole(park.axis, sides[0] - sides[1])
    if share < PARK_SHARE_LEAST:
        raise fit.FitError(f"{path}: the switches take {share:.3g} of the current into the quad common source, so park state a left them off")
    return share, corner


def switching(path):
    """Switching voltage of the quad from its split of the input current under a slow lo."""
    record = load(path, "time")
    settled = record.axis > 1 / SLOW_LO
    if settled.sum() < 10:
        raise fit.FitError(f"{path}: record ends before the lo has run one cycle")
    into = differential(record, "i(vam_qp)", "i(vam_qn)", "real")[settled]
    out = differential(record, "i(vam_tp)", "i(vam_tn)", "real")[settled]
    gates = differential(record, "v(gate_p)", "v(gate_n)", "real")[settled]
    strong = np.abs(into) > 0.5 * np.abs(into).max()
    return fit.switching_voltage(gates[strong], out[strong] / into[strong])


def extract(folder, values):
    load_r, load_c = decks.rig_load()
    parameters = {"vcm": values["rest_vcm"]}

    # input match and input stage at lo rest
    rest = load(folder / "rest_rf.txt", "frequency")
    k = fit.nearest(rest.axis, RF_FREQUENCY)
    rf = rest.complex("v(rf)")
    parameters["rin"], parameters["cin"] = fit.shunt_rc(RF_FREQUENCY, rf[k], rest.complex("i(vam_rf)")[k])

    # input stage with its drains held at the quad common-source level under the lo
    held = load(folder / "stage_rf.txt", "frequency")
    stage = differential(held, "i(vam_mp)", "i(vam_mn)") / held.complex("v(rf)")
    _, parameters["fin"] = fit.pole(held.axis, stage)
    parameters["gm"], values["a3_stage"] = stage_transconductance(folder / "stage_two_tone.txt", parameters["fin"])

    parameters["kcs"], parameters["fcs"] = switch_share(folder / "park_cs.txt")

    # lo port and the lo at the gates
    lo = load(folder / "rest_lo.txt", "frequency")
    k = fit.nearest(lo.axis, LO_FREQUENCY)
    pins = differential(lo, "v(lo_p)", "v(lo_n)")[k]
    gates = differential(lo, "v(gate_p)", "v(gate_n)")[k]
    parameters["rlo"], parameters["clo"] = fit.shunt_rc(LO_FREQUENCY, pins, differential(lo, "i(vam_lop)", "i(vam_lon)")[k] / 2)
    parameters["klo"] = abs(gates / pins)

    # switching voltage from the quad's split of the input current
    parameters["vsw"] = switching(folder / "switching.txt")

    # if amplifier, output impedance first so that the load can be taken off its transimpedance
    output = load(folder / "rest_output.txt", "frequency")
    k = fit.nearest(output.axis, IF_FREQUENCY)
    port = differential(output, "v(if_p)", "v(if_n)")[k] / 0.5
    load_admittance = 1 / load_r + 2j * math.pi * IF_FREQUENCY * load_c
    source = 1 / (1 / port - load_admittance)
    if not source.real > 0:
        raise fit.FitError(f"if amplifier output impedance {source:.4g} ohm has no positive resistance")
    parameters["rout"] = source.real

    tia = load(folder / "rest_tia.txt", "frequency")
    # the probe's current also feeds the quad side, so the amplifier takes what its ammeter reads
    taken = 1 + differential(tia, "i(vam_tp)", "i(vam_tn)")
    loaded = differential(tia, "v(if_p)", "v(if_n)") / taken
    impedance = 1 / (1 / load_r + 2j * math.pi * tia.axis * load_c)
    open_circuit = loaded * (impedance + parameters["rout"]) / impedance
    band = tia.axis <= 4 * IF_FREQUENCY
    parameters["rt"], parameters["fif"], parameters["qif"] = fit.second_order(tia.axis[band], open_circuit[band], IF_FREQUENCY)

    # output swing, from the amplifier's own third-order product
    tones = [BASEBAND_LOW, BASEBAND_HIGH, BASEBAND_PRODUCT]
    stop = 150e-9
    two = load(folder / "park_two_tone.txt", "time")
    current = two.phasor(differential(two, "i(vam_tp)", "i(vam_tn)", "real"), tones, 50e-9, stop)
    voltage = two.phasor(differential(two, "v(if_p)", "v(if_n)", "real"), tones, 50e-9, stop)
    transfer = [np.interp(f, tia.axis, loaded.real) + 1j * np.interp(f, tia.axis, loaded.imag) for f in tones]
    linear = [transfer[i] * current[i] for i in range(3)]
    own = [voltage[0], voltage[1], voltage[2] - linear[2]]
    parameters["vsat"] = fit.saturation(fit.cubic(linear, own))

    for key in MODEL_KEYS:
        if key != "a3" and (key not in parameters or not math.isfinite(parameters[key])):
            raise fit.FitError(f"parameter {key} was not fitted")
    return parameters


def complete(parameters):
    for key in MODEL_KEYS:
        if key not in parameters or not math.isfinite(parameters[key]):
            raise fit.FitError(f"parameter {key} was not fitted")
    return parameters


def notes(cubic):
    lines = [
        "note: rin, cin, rlo, clo, klo and vcm come from the whole mixer with the lo at rest",
        "note: gm and fin come from the input stage with its drains held at the quad common-source level under the lo, "
        "gm less the share of the stage's own cubic a3_stage",
        "note: kcs and fcs come from the quad in park state a, vsw from its current split under a slow lo",
        "note: rt, fif, qif and rout come from the if amplifier with the lo at rest, vsat from its two-tone run in park state a",
        "note: a3 comes from the whole mixer's two-tone run under the lo, fitted to its intercept with every other parameter held",
        f"note: the iip3 figures take the power at the rf pin, for two tones of {10 * math.log10(TWO_TONE_EMF**2 / 8 / 50 / 1e-3):.1f} dBm "
        f"available {(HIGH_TONE - RF_FREQUENCY) / 1e6:g} MHz apart",
    ]
    if cubic["used"] != cubic["fitted"]:
        lines.append(f"note: a3 is held at {cubic['used']:+g} /V2, the fit gives {cubic['fitted']:+.4g} /V2")
    return lines


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        if not OSDI.is_file():
            raise BenchError(f"{OSDI.relative_to(ROOT)} is missing; build it with make {OSDI.relative_to(ROOT)}")
        if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}")

        output = simulate(folder, "blocks", blocks_deck(header, netlist))
        values = printed(output, ["rest_vcm"])
        simulate(folder, "switching", switching_deck(header, netlist))
        simulate(folder, "level", level_deck(header, netlist))
        levels = common_source_levels(folder / "level.txt")
        values["level_p"], values["level_n"] = levels
        simulate(folder, "stage", stage_deck(header, netlist, levels))
        simulate(folder, "mixer", mixer_deck(header, netlist))
        parameters = extract(folder, values)
        runs = []

        def products(a3):
            name = MODEL_TONES[len(runs)]
            simulate(folder, name, model_tones_deck({**parameters, "a3": a3}, OSDI, env["SIGNOFF_VDD"], name))
            runs.append(name)
            return folder / f"{name}.txt"

        cubic = mixer_cubic(folder / "mixer.txt", products)
        parameters["a3"] = cubic["used"]
        complete(parameters)
        (folder / PARAMETERS_FILE).write_text(json.dumps({"corner": env["SIGNOFF_CORNER"], **parameters}, indent=2) + "\n")

        simulate(folder, "model", model_deck(parameters, OSDI, env["SIGNOFF_VDD"]))
        simulate(folder, "reference", reference_deck(header, netlist))
        model = cg.gain(folder / "model.txt")
        reference = cg.gain(folder / "reference.txt")

        figures = {
            "cg_err_db": fit.error_db(model, reference),
            "cg_model_db": 20 * math.log10(model),
            "cg_transistor_db": 20 * math.log10(reference),
            "cs_level_p_v": values["level_p"],
            "cs_level_n_v": values["level_n"],
            "a3_stage_per_v2": values["a3_stage"],
            "a3_fitted_per_v2": cubic["fitted"],
            "iip3_model_dbm": cubic["model"],
            "iip3_transistor_dbm": cubic["transistor"],
            "lo_gate_db": 20 * math.log10(parameters["klo"]),
        }
        for key, (name, scale) in FIGURES.items():
            figures[name] = parameters[key] * scale
        for name, value in figures.items():
            if not math.isfinite(value):
                raise fit.FitError(f"{name} came out as {value}")
    except (BenchError, DeckError, MeasureError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for note in notes(cubic):
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())

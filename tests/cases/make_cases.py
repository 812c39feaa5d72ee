import math
import sys
import numpy as np
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path[:0] = [str(CASES.parent), str(CASES.parents[1])]
from test_common import sequencer_controls  # noqa: E402

rng = np.random.default_rng(7)


def lines(names, columns):
    out = ["".join(f" {n:<15s}" for n in names)]
    for row in np.column_stack(columns):
        out.append("".join(f"{v: .8e} " for v in row))
    return out


def save(folder, name, text_lines):
    path = CASES / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text("\n".join(text_lines) + "\n")


def uneven(stop, step):
    time = [0.0]
    while time[-1] + step < stop:
        time.append(time[-1] + step * rng.uniform(0.5, 1.0))
    time.append(stop)
    return np.array(time)


def mixer(time, tones):
    rf = sum(0.01 * np.cos(2 * math.pi * f * time) for f in tones)
    half = sum(0.015 * np.cos(2 * math.pi * (f - 2.4e9) * time + 0.4) for f in tones)
    return ["time", "v(rf)", "v(if_p)", "v(if_n)"], [time, rf, 0.9 + half, 0.9 - half]


# cg, stopped at 80 ns
names, columns = mixer(uneven(80e-9, 0.5e-9), [2.44e9])
save("cg_truncated", "cg.txt", lines(names, columns))

# cg, a negative v(rf) run into the time field
names, columns = mixer(uneven(100e-9, 0.5e-9), [2.44e9])
text = lines(names, columns)
row = next(i for i in range(100, len(text)) if text[i].split()[1].startswith("-"))
fields = text[row].split()
text[row] = f" {fields[0]}{fields[1]}  {fields[2]}  {fields[3]} "
save("cg_garbled", "cg.txt", text)

# iip3, stopped at 120 ns
names, columns = mixer(uneven(120e-9, 0.5e-9), [2.44e9, 2.45e9])
save("iip3_truncated", "iip3.txt", lines(names, columns))

# iip3, a failed point written as nan
names, columns = mixer(uneven(150e-9, 0.5e-9), [2.44e9, 2.45e9])
text = lines(names, columns)
fields = text[200].split()
text[200] = f" {fields[0]} {fields[1]} -nan            -nan            "
save("iip3_garbled", "iip3.txt", text)

# s11, ac dec 20 0.4e9 2.5e9 stops at 2.249 GHz
frequency = 0.4e9 * 10 ** (np.arange(16) / 20)
port = 0.5 * (1 + 0.2 * np.exp(-1j * frequency / 1e9))
save("s11_narrow", "s11.txt", lines(["frequency", "v(port)", "v(port)"], [frequency, port.real, port.imag]))

# s11, last row cut after the real part
frequency = np.geomspace(0.3e9, 3e9, 21)
port = 0.5 * (1 + 0.2 * np.exp(-1j * frequency / 1e9))
text = lines(["frequency", "v(port)", "v(port)"], [frequency, port.real, port.imag])
text[-1] = text[-1][:32]
save("s11_garbled", "s11.txt", text)

# testmode, stopped at 35 us
time = uneven(35e-6, 100e-9)
rf = 0.01 * np.sin(2 * math.pi * 1e6 * time)
sense = 0.9 + 0.02 * np.sin(2 * math.pi * 1e6 * time) * np.where((time // 6.4e-6) % 2 == 0, 1, -1)
tester = ["time", "v(rf)", "v(sense)", "v(test_en)", "v(park_sel)", "v(mux1)", "v(mux0)"]
save("testmode_truncated", "tm.txt", lines(tester, [time, rf, sense, *sequencer_controls(time)]))

# testmode, two runs appended
time = uneven(40e-6, 200e-9)
rf = 0.01 * np.sin(2 * math.pi * 1e6 * time)
sense = 0.9 + 0.02 * np.sin(2 * math.pi * 1e6 * time)
text = lines(tester, [time, rf, sense, *sequencer_controls(time)])
save("testmode_garbled", "tm.txt", text + text[1:])

# noise, swept only to 30 MHz
frequency = np.geomspace(1e6, 30e6, 31)
inoise = 2.3e-9 * np.sqrt(1 + 1e7 / frequency)
save("nf_narrow", "noise.txt", lines(["frequency", "onoise_spectrum", "inoise_spectrum"], [frequency, 3 * inoise, inoise]))

# noise, infinite input density where the gain vanished
frequency = np.geomspace(1e6, 1e9, 61)
inoise = 2.3e-9 * np.sqrt(1 + 1e7 / frequency)
text = lines(["frequency", "onoise_spectrum", "inoise_spectrum"], [frequency, 3 * inoise, inoise])
fields = text[33].split()
text[33] = f" {fields[0]}  {fields[1]}  inf            "
save("nf_garbled", "noise.txt", text)

# loop, swept only to 100 kHz, |T| still above 1
frequency = np.geomspace(1e2, 1e5, 31)
loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
save("loop_short", "loop.txt", lines(["frequency", "v(t)", "v(t)"], [frequency, loop.real, loop.imag]))

# loop, written as magnitude only under a complex header
frequency = np.geomspace(1e2, 1e9, 71)
loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
text = lines(["frequency", "v(t)"], [frequency, np.abs(loop)])
text[0] = lines(["frequency", "v(t)", "v(t)"], [frequency[:1], [0], [0]])[0]
save("loop_garbled", "loop.txt", text)

# settle, cut while still ringing
time = uneven(3e-6, 20e-9)
ring = 0.1 * np.exp(-time / 1e-6) * np.cos(2 * math.pi * 2e6 * time)
save("settle_truncated", "start.txt", lines(["time", "v(if_p)", "v(if_n)"], [time, 0.9 + ring, 0.9 + ring]))

# settle, a letter o in an exponent
time = uneven(20e-6, 100e-9)
ring = 0.1 * np.exp(-time / 1e-6) * np.cos(2 * math.pi * 2e6 * time)
text = lines(["time", "v(if_p)", "v(if_n)"], [time, 0.9 + ring, 0.9 + ring])
text[120] = text[120].replace("e-01", "e-O1", 1)
save("settle_garbled", "start.txt", text)

# two tones under the lo, stopped short of 80 ns
time = np.arange(0, 80e-9, 0.1e-9)
rf = 0.015 * (np.cos(2 * math.pi * 2.44e9 * time) + np.cos(2 * math.pi * 2.46e9 * time))
output = 0.066 * (np.cos(2 * math.pi * 40e6 * time) + np.cos(2 * math.pi * 60e6 * time))
output += 4.5e-4 * (np.cos(2 * math.pi * 20e6 * time) + np.cos(2 * math.pi * 80e6 * time))
names = ["time", "v(rf)", "v(if_p)", "v(if_n)"]
save("model_truncated", "mixer.txt", lines(names, [time, rf, 1.3 + output / 2, 1.3 - output / 2]))

# two tones under the lo, a row cut after its second field
time = np.arange(0, 80.05e-9, 0.1e-9)
rf = 0.015 * (np.cos(2 * math.pi * 2.44e9 * time) + np.cos(2 * math.pi * 2.46e9 * time))
output = 0.066 * (np.cos(2 * math.pi * 40e6 * time) + np.cos(2 * math.pi * 60e6 * time))
output += 4.5e-4 * (np.cos(2 * math.pi * 20e6 * time) + np.cos(2 * math.pi * 80e6 * time))
text = lines(names, [time, rf, 1.3 + output / 2, 1.3 - output / 2])
text[400] = " " + " ".join(text[400].split()[:2])
save("model_mixer_garbled", "mixer.txt", text)

# slow lo split, a gate voltage run into the next field
time = np.arange(0, 250e-9, 0.5e-9)
gates = 0.56 * np.cos(2 * math.pi * 50e6 * time)
into = 0.4e-3 * np.cos(2 * math.pi * 5e6 * time)
out = into * np.tanh(gates / 0.13)
names = ["time", "v(gate_p)", "v(gate_n)", "i(vam_qp)", "i(vam_qn)", "i(vam_tp)", "i(vam_tn)"]
text = lines(names, [time, 1.56 + gates / 2, 1.56 - gates / 2, into / 2, -into / 2, out / 2, -out / 2])
fields = text[200].split()
fields[3] = fields[3][:5] + "." + fields[3][5:]
text[200] = " " + " ".join(fields)
save("model_garbled", "switching.txt", text)

# start-up of a bias that never started, every vector at leakage level
time = uneven(20e-6, 100e-9)
flat = np.ones_like(time)
save("settle_dead", "start.txt", lines(["time", "i_core", "vcm_if", "vcm_ref"], [time, 0.2e-6 * flat, 4e-6 * flat, 1e-6 * flat]))


# common source under the lo, a letter o in an exponent
time = np.arange(0, 40e-9, 5e-12)
ripple = 0.08 * np.cos(2 * math.pi * 4.8e9 * time)
text = lines(["time", "v(out_p)", "v(out_n)"], [time, 1.06 + ripple, 1.045 + ripple])
text[5000] = text[5000].replace("e+00", "e+0O", 1)
save("model_level_garbled", "level.txt", text)

# input stage two tones, stopped at 120 ns
time = np.arange(0, 120e-9, 0.1e-9)
rf = 0.015 * np.cos(2 * math.pi * 40e6 * time) + 0.012 * np.cos(2 * math.pi * 50e6 * time)
save("model_stage_truncated", "stage_two_tone.txt", lines(["time", "v(rf)", "i(vam_mp)", "i(vam_mn)"], [time, rf, 3.5e-3 - 0.014 * rf, 3.5e-3 + 0.014 * rf]))


def netlist(folder, cell, ports, devices, capacitors, others=(), end=True):
    text = [f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}"]
    text += [f"X{i} {device}" for i, device in enumerate(devices)]
    text += [f"Cw{i} {a} {b} {value}" for i, (a, b, value) in enumerate(capacitors)]
    save(folder, f"{cell}.spice", text + list(others) + ([f".ends {cell}"] if end else []))


# rapmix_micro cut to m1's 40 fingers and two of m2 and m3, with the capacitors that signoff extract
# gave for its layout, and for a copy of its layout script without the mcon between the deep
# n-well's ring and the vdd strap
micro_ports = ["rf", "vb_cg", "out_p", "out_n", "vdd", "vss"]
micro = ["out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25"] * 40
micro += ["rf rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15"] * 2
micro += ["out_n rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15"] * 2
tied = [
    ("out_n", "out_p", "1.452e-17"), ("out_n", "rf", "5.57914e-15"), ("out_n", "vdd", "6.83e-18"),
    ("out_n", "vss", "2.8141e-14"), ("out_p", "rf", "3.94797e-14"), ("out_p", "vb_cg", "6.79852e-15"),
    ("out_p", "vdd", "5.1771e-16"), ("out_p", "vss", "3.9553e-16"), ("rf", "vb_cg", "1.41356e-14"),
    ("rf", "vdd", "2.66134e-14"), ("rf", "vss", "4.18041e-14"), ("vb_cg", "vdd", "1.30739e-15"),
    ("vb_cg", "vss", "6.8146e-16"), ("vdd", "vss", "3.83956e-14"),
]
netlist("wells_tied", "rapmix_micro", micro_ports, micro, tied)

floating = "well_n13_1_n5_dw"
untied = [
    ("out_n", "out_p", "1.452e-17"), ("out_n", "rf", "5.57914e-15"), ("out_n", "vss", "2.8141e-14"),
    ("out_n", floating, "6.83e-18"), ("out_p", "rf", "3.948e-14"), ("out_p", "vb_cg", "6.81495e-15"),
    ("out_p", "vdd", "5.7e-18"), ("out_p", "vss", "3.9553e-16"), ("out_p", floating, "3.8685e-16"),
    ("rf", "vb_cg", "1.41356e-14"), ("rf", "vdd", "3.158e-17"), ("rf", "vss", "4.18137e-14"),
    ("rf", floating, "2.63752e-14"), ("vb_cg", "vdd", "5.97e-17"), ("vb_cg", "vss", "1.0168e-15"),
    ("vb_cg", floating, "9.0818e-16"), ("vdd", "vss", "3.1045e-16"), ("vdd", floating, "2.4574e-16"),
    ("vss", floating, "3.73975e-14"),
]
netlist("wells_untied", "rapmix_micro", micro_ports, micro, untied, [f"Rfloat0 {floating} 0 1e15"])

netlist("wells_truncated", "rapmix_micro", micro_ports, micro, tied[:6], end=False)
garbled = list(tied)
garbled[9] = ("rf", "vdd", "2.66134e-1.4")
netlist("wells_garbled", "rapmix_micro", micro_ports, micro, garbled)

# rapmix_quad cut to two fingers of each switch, capacitors as extracted
quad_ports = ["out_p", "out_n", "lo_p", "lo_n", "vlo_cm", "gate_p", "gate_n", "x_p", "x_n", "vdd", "vss"]
finger = "sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15"
switches = [("x_p", "gate_p", "out_p"), ("x_n", "gate_n", "out_p"), ("x_n", "gate_p", "out_n"), ("x_p", "gate_n", "out_n")]
quad = [f"{drain} {gate} {source} {source} {finger}" for drain, gate, source in switches] * 2
quad += ["gate_p lo_p sky130_fd_pr__cap_mim_m3_1 l=28 w=28", "gate_n lo_n sky130_fd_pr__cap_mim_m3_1 l=28 w=28"]
quad_capacitors = [
    ("gate_n", "out_n", "3.88165e-15"), ("gate_p", "out_p", "4.01665e-15"), ("out_n", "vdd", "1.76254e-14"),
    ("out_n", "x_n", "1.64498e-14"), ("out_p", "vdd", "1.76254e-14"), ("out_p", "x_p", "1.64498e-14"),
    ("vdd", "vss", "5.43781e-14"),
]
netlist("wells_two", "rapmix_quad", quad_ports, quad, quad_capacitors)

# testmode sample deck, stepped controls from 0.2 us, stopped at 20 us in b_p
time = uneven(20e-6, 100e-9)
step = np.searchsorted(np.array([0.0, 0.2, 6.6, 13.0, 19.4]) * 1e-6, time, "right") - 1
codes = np.array([(0, 0, 0, 0), (1, 0, 0, 1), (1, 0, 1, 0), (1, 1, 0, 1), (1, 1, 1, 0)])[step]
rf = 0.01 * np.sin(2 * math.pi * 1e6 * time)
sense = 0.9 + 0.02 * np.sin(2 * math.pi * 1e6 * time) * np.where(codes[:, 1] == 0, 1, -1)
save("testmode_samples_truncated", "tm.txt", lines(tester, [time, rf, sense, *(1.8 * codes.T)]))

from pathlib import Path

import pytest

from doc import wiring
from doc.wiring import WiringError

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "wiring_small" / "block.spice"
PLATES = 69.0186e-15


def table(path=SMALL):
    _, ports, devices, capacitors = wiring.read_netlist(path)
    return wiring.wiring(ports, devices, capacitors)


def changed(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "block.spice"
    path.write_text(text.replace(old, new))
    return path


def test_small_block():
    rows, block = table()
    assert list(rows) == ["in", "out", "lo", "top", "bias", "src"]
    expected = {
        "in": (6.5, 3.0, 0.0, 3.5, None, None),
        "out": (4.0, 0.0, 0.0, 4.0, None, None),
        "lo": (20.9814, 20.0, 16.3463, 0.9814, None, 69.0186),
        "top": (6.4814, 5.0, 2.90974, 1.4814, None, 69.0186),
        "bias": (0.25, 0.25, 0.0, 0.0, None, None),
        "src": (4.0, 4.0, 0.0, 0.0, 30.0, None),
    }
    for net, values in expected.items():
        row = rows[net]
        got = [row[key] for key in ("wiring", "supply", "plate_substrate", "signal", "well", "plates")]
        for value, want in zip(got, values):
            if want is None:
                assert value is None, net
            else:
                assert value == pytest.approx(want * 1e-15, rel=1e-6, abs=1e-21), net
    assert block["wiring"] == pytest.approx(37.2314e-15, rel=1e-6)
    assert block["wells"] == pytest.approx(30e-15, rel=1e-6)
    assert block["plates"] == pytest.approx(PLATES, rel=1e-6)
    assert block["supplies"] == pytest.approx(50e-15, rel=1e-6)


def test_markdown_row():
    cell, ports, devices, capacitors = wiring.read_netlist(SMALL)
    text = wiring.markdown(cell, *wiring.wiring(ports, devices, capacitors))
    assert text.splitlines()[0] == "block"
    assert "| top | 6.5 | 5.0 | 2.9 | 1.5 |  | 69.0 |" in text.splitlines()
    assert "| src | 4.0 | 4.0 |  | 0.0 | 30.0 |  |" in text.splitlines()


def test_second_mim_doubles_plates(tmp_path):
    path = changed(tmp_path, "X3 ", "X5 top lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28\nX3 ")
    with pytest.raises(WiringError, match="lo to top holds 70.00 fF, less than its MIM plates"):
        table(path)
    path = changed(tmp_path, "Cw4 top lo 7e-14", "Cw4 top lo 1.4e-13")
    path.write_text(path.read_text().replace("X3 ", "X5 top lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28\nX3 "))
    path.write_text(path.read_text().replace("Cw5 lo vss 2e-14", "Cw5 lo vss 4e-14"))
    path.write_text(path.read_text().replace("Cw6 top vss 5e-15", "Cw6 top vss 1e-14"))
    rows, block = table(path)
    assert rows["lo"]["plates"] == pytest.approx(2 * PLATES, rel=1e-6)
    assert rows["lo"]["signal"] == pytest.approx(140e-15 - 2 * PLATES, rel=1e-6)


@pytest.mark.parametrize(
    "folder, message",
    [
        ("wiring_garbled", "'4.0.0e-15' is not a capacitance"),
        ("wiring_truncated", "cut short, no .ends"),
        ("wiring_odd_mim", "w=20.0 l=20.0: no plate terms"),
    ],
)
def test_bad_netlists_fail(folder, message):
    with pytest.raises(WiringError, match=message):
        table(CASES / folder / "block.spice")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Cw4 top lo 7e-14", "Cw4 top lo 3e-14", "lo to top holds 30.00 fF, less than its MIM plates"),
        ("Cw5 lo vss 2e-14", "Cw5 lo vss 1e-14", "lo to vss holds less than its MIM plate"),
        ("Cw2 src vdd 3e-14\n", "", "isolated well src has no capacitance to vdd"),
        ("X4 out bias vdd vdd", "X4 out bias vdd out", "n-well on out"),
        ("Cw9 out top 5e-16", "R9 out top 100", "line not read"),
        ("Cw9 out top 5e-16", "Cw9 out top -5e-16", "negative capacitance"),
        ("Cw9 out top 5e-16", "Cw9 out out 5e-16", "capacitor line not read"),
        ("Cw9 out top 5e-16", "Cw9 out top 5e-16 m=2", "capacitor line not read"),
        (".subckt block in out lo top vdd vss", ".subckt block in out lo top vdd", "no port vss"),
        ("ps=5.33\n+ w=5", "ps=5.33\n+ w=five", "w=five is not a number"),
        ("Cw10 bias vdd 2.5e-16\n.ends block\n", "Cw10 bias v", "capacitor line not read"),
        (".ends block\n", ".ends block\nCw11 in vss 1f\n", "text after .ends"),
    ],
)
def test_changed_netlists_fail(tmp_path, old, new, message):
    with pytest.raises(WiringError, match=message):
        table(changed(tmp_path, old, new))


def test_missing_netlist_prints_nothing(tmp_path, capsys):
    assert wiring.main([str(SMALL), str(tmp_path / "block.spice")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_block_printed(capsys):
    assert wiring.main([str(SMALL)]) == 0
    assert "Between MIM plates: 69.0 fF" in capsys.readouterr().out

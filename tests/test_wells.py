import tomllib
from pathlib import Path

import pytest

from doc.wiring import WiringError as NetlistError
from doc.wiring import read_netlist as read_block
from doc.wiring import statements

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CONFIGURATION = ROOT / "signoff" / "rapmix.toml"
EXTRACTED = ROOT / "build" / "extracted"

SUPPLY = "vdd"
SUBSTRATE = "vss"

# magic extracts p-well over deep n-well as an area term of about 120 aF/um2 and no perimeter,
# and the well covers at least the diffusion and gates of its devices
WELL_FARAD_PER_UM2 = 120e-18


def drawn_blocks(path=CONFIGURATION):
    with path.open("rb") as stream:
        configuration = tomllib.load(stream)
    return {cell["name"]: ROOT / cell["layout"] for cell in configuration.get("cell", []) if cell.get("layout")}


def read_netlist(path, cell):
    """Ports, transistors (nodes and sizes) and capacitors of one flat subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file; make extract writes it")
    name, ports, devices, capacitors = read_block(path, resistors=True)
    if name != cell:
        raise NetlistError(f"{path}: expected one .subckt {cell} with its ports")
    return ports, devices, capacitors


def isolated_wells(transistors):
    """Diffusion and gate area (um2) of the nfets in each p-well that is not the substrate."""
    wells = {}
    for nodes, model, values in transistors:
        if "nfet" not in model:
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{model} with {len(nodes)} terminals")
        try:
            area = values["w"] * values["l"] + values["as"] + values["ad"]
        except KeyError as error:
            raise NetlistError(f"{model} on {' '.join(nodes)} has no {error.args[0]}") from None
        if nodes[3] != SUBSTRATE:
            wells[nodes[3]] = wells.get(nodes[3], 0.0) + area
    return wells


def well_faults(ports, transistors, capacitors):
    """Every isolated well whose capacitance does not land on the supply."""
    for name in (SUPPLY, SUBSTRATE):
        if name not in ports:
            raise NetlistError(f"no port {name}")
    connected = set(ports) | {node for nodes, _, _ in transistors for node in nodes}

    faults = []
    for well, area in sorted(isolated_wells(transistors).items()):
        to_supply = 0.0
        for first, second, value in capacitors:
            if well not in (first, second):
                continue
            other = second if first == well else first
            if other == SUPPLY:
                to_supply += value
            elif other not in connected:
                faults.append(f"well {well} has {value * 1e15:.3g} fF to {other}, a net with no device or port")
        needed = WELL_FARAD_PER_UM2 * area
        if to_supply < needed:
            faults.append(f"well {well} has {to_supply * 1e15:.3g} fF to {SUPPLY}, less than {needed * 1e15:.3g} fF under its {area:.4g} um2 of devices")
    return faults


def floating_nets(ports, transistors, capacitors):
    """Nets that carry capacitance but reach no device and no port, as an untied deep n-well does."""
    connected = set(ports) | {node for nodes, _, _ in transistors for node in nodes}
    return {net for first, second, _ in capacitors for net in (first, second)} - connected


def schematic_wells(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    transistors = []
    for _, line in statements(path):
        words = line.split()
        if words[0].lower().startswith("x") and any("nfet" in word for word in words):
            sizes = [i for i, word in enumerate(words) if "=" in word]
            transistors.append((words[1 : sizes[0] - 1], words[sizes[0] - 1], {"w": 0.0, "l": 0.0, "as": 0.0, "ad": 0.0}))
    return set(isolated_wells(transistors))


@pytest.mark.parametrize("cell", sorted(drawn_blocks()))
def test_drawn_wells_on_supply(cell):
    layout = drawn_blocks()[cell]
    path = EXTRACTED / f"{cell}.spice"
    if not layout.is_file():
        pytest.fail(f"{layout} is missing; run make layout")
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract")
    if path.stat().st_mtime < layout.stat().st_mtime:
        pytest.fail(f"{path} is older than {layout}; run make extract")

    ports, transistors, capacitors = read_netlist(path, cell)
    assert set(isolated_wells(transistors)) == schematic_wells(cell)
    assert well_faults(ports, transistors, capacitors) == []
    assert floating_nets(ports, transistors, capacitors) == set()


def test_drawn_blocks_listed():
    assert {"rapmix_micro", "rapmix_quad"} <= set(drawn_blocks())


def case(name, cell):
    return read_netlist(CASES / name / f"{cell}.spice", cell)


def test_tied_well():
    ports, transistors, capacitors = case("wells_tied", "rapmix_micro")
    assert isolated_wells(transistors) == {"rf": pytest.approx(40 * 2.7)}
    assert well_faults(ports, transistors, capacitors) == []
    assert floating_nets(ports, transistors, capacitors) == set()


def test_untied_deep_nwell():
    netlist = case("wells_untied", "rapmix_micro")
    assert floating_nets(*netlist) == {"well_n13_1_n5_dw"}
    faults = well_faults(*netlist)
    assert len(faults) == 2
    assert "26.4 fF to well_n13_1_n5_dw" in faults[0]
    assert "0.0316 fF to vdd" in faults[1]


@pytest.mark.parametrize("share, passes", [(1.1, True), (0.9, False)])
def test_capacitance_against_well_area(share, passes):
    ports, transistors, capacitors = case("wells_tied", "rapmix_micro")
    needed = WELL_FARAD_PER_UM2 * 40 * 2.7
    capacitors = [(a, b, share * needed if {a, b} == {"rf", "vdd"} else c) for a, b, c in capacitors]
    assert (well_faults(ports, transistors, capacitors) == []) == passes


def test_well_tied_to_substrate():
    ports, transistors, capacitors = case("wells_tied", "rapmix_micro")
    capacitors = [(a, "vss" if {a, b} == {"rf", "vdd"} else b, c) for a, b, c in capacitors]
    faults = well_faults(ports, transistors, capacitors)
    assert len(faults) == 1 and "fF to vdd" in faults[0]


@pytest.mark.parametrize("loose", ["out_p", "out_n"])
def test_each_well_judged(loose):
    ports, transistors, capacitors = case("wells_two", "rapmix_quad")
    assert set(isolated_wells(transistors)) == {"out_p", "out_n"}
    capacitors = [(a, "island" if a == loose and b == "vdd" else b, c) for a, b, c in capacitors]
    faults = well_faults(ports, transistors, capacitors)
    assert len(faults) == 2 and all(fault.startswith(f"well {loose} ") for fault in faults)


def test_netlist_cut_short():
    with pytest.raises(NetlistError, match="no .ends"):
        case("wells_truncated", "rapmix_micro")


def test_netlist_garbled():
    with pytest.raises(NetlistError, match="2.66134e-1.4. is not a capacitance"):
        case("wells_garbled", "rapmix_micro")


def test_netlist_of_another_cell():
    with pytest.raises(NetlistError, match="expected one .subckt rapmix_quad"):
        read_netlist(CASES / "wells_tied" / "rapmix_micro.spice", "rapmix_quad")


def test_netlist_missing(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_netlist(tmp_path / "rapmix_micro.spice", "rapmix_micro")


def test_supply_port_missing():
    ports, transistors, capacitors = case("wells_tied", "rapmix_micro")
    with pytest.raises(NetlistError, match="no port vdd"):
        well_faults([port for port in ports if port != "vdd"], transistors, capacitors)

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SUPPLY = "vdd"
SUBSTRATE = "vss"

# Magic's terms for a cap_mim_m3_1 of the kit's generator drawn alone and extracted with the blocks' settings,
# by (w, l) in um: top plate to bottom plate, top plate to substrate, bottom plate to substrate, in farad.
# The first is metal4 over metal3 inside the plate, which the device model already holds, so it is not wiring.
MIM_TERMS = {
    (28.0, 28.0): (69.0186e-15, 2.90974e-15, 16.3463e-15),
    (30.0, 30.0): (78.9944e-15, 3.12051e-15, 18.2382e-15),
}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def farad(text, where):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text, re.IGNORECASE)
    if not found:
        raise WiringError(f"{where}: '{text}' is not a capacitance")
    value = float(found[1]) * SCALE.get(found[2].lower(), 1.0)
    if value < 0:
        raise WiringError(f"{where}: negative capacitance {text}")
    return value


def statements(path):
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WiringError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def read_netlist(path, resistors=False):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no such file: {path}")
    cell, ports, ended = None, None, False
    devices, capacitors = [], []
    for number, line in statements(path):
        where = f"{path}:{number}"
        words = line.split()
        key = words[0].lower()
        if ended:
            raise WiringError(f"{where}: text after .ends")
        if key == ".subckt":
            if cell is not None or len(words) < 3:
                raise WiringError(f"{where}: expected one .subckt with its ports")
            cell, ports = words[1], words[2:]
        elif cell is None:
            raise WiringError(f"{where}: {words[0]} ahead of .subckt")
        elif key == ".ends":
            ended = True
        elif key.startswith("x"):
            sizes = [i for i, word in enumerate(words) if "=" in word]
            first = sizes[0] if sizes else len(words)
            if first < 4 or sizes != list(range(first, len(words))):
                raise WiringError(f"{where}: device line not read")
            values = {}
            for word in words[first:]:
                name, _, value = word.partition("=")
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise WiringError(f"{where}: {word} is not a number") from None
            devices.append((words[1 : first - 1], words[first - 1], values))
        elif key.startswith("c"):
            if len(words) != 4 or words[1] == words[2]:
                raise WiringError(f"{where}: capacitor line not read")
            capacitors.append((words[1], words[2], farad(words[3], where)))
        elif key.startswith("r") and resistors:
            # magic ties a floating net to ground through a huge resistor, which the well test must see
            if len(words) != 4:
                raise WiringError(f"{where}: resistor line not read")
            farad(words[3], where)
        else:
            raise WiringError(f"{where}: line not read")
    if cell is None:
        raise WiringError(f"{path}: no .subckt")
    if not ended:
        raise WiringError(f"{path}: cut short, no .ends")
    for name in (SUPPLY, SUBSTRATE):
        if name not in ports:
            raise WiringError(f"{path}: no port {name}")
    return cell, ports, devices, capacitors


def pair(first, second):
    return tuple(sorted((first, second)))


def wiring(ports, devices, capacitors):
    supplies = {SUPPLY, SUBSTRATE}
    terms = {}
    for first, second, value in capacitors:
        terms[pair(first, second)] = terms.get(pair(first, second), 0.0) + value

    # an nfet body off the substrate is an isolated p-well over a deep n-well at vdd, and Magic puts the
    # well's area term on the body net's pair with vdd, together with any of that net's metal over n-well
    wells = set()
    plates, plate_substrate = {}, {}
    for nodes, model, values in devices:
        if "fet" in model:
            if len(nodes) != 4:
                raise WiringError(f"{model} on {' '.join(nodes)}: {len(nodes)} terminals")
            body = nodes[3]
            if "nfet" in model and body != SUBSTRATE:
                wells.add(body)
            elif "pfet" in model and body != SUPPLY:
                raise WiringError(f"{model} with its n-well on {body}, which this count does not handle")
        elif "cap_mim" in model:
            size = (values.get("w"), values.get("l"))
            if size not in MIM_TERMS or len(nodes) != 2:
                raise WiringError(f"{model} {' '.join(nodes)} w={size[0]} l={size[1]}: no plate terms for it")
            between, top, bottom = MIM_TERMS[size]
            plates[pair(*nodes)] = plates.get(pair(*nodes), 0.0) + between
            for node, term in zip(nodes, (top, bottom)):
                plate_substrate[node] = plate_substrate.get(node, 0.0) + term

    for key, value in plates.items():
        if terms.get(key, 0.0) < 0.99 * value:
            raise WiringError(f"{key[0]} to {key[1]} holds {terms.get(key, 0.0) * 1e15:.2f} fF, less than its MIM plates")
    for net, value in plate_substrate.items():
        if net not in supplies and terms.get(pair(net, SUBSTRATE), 0.0) < 0.99 * value:
            raise WiringError(f"{net} to {SUBSTRATE} holds less than its MIM plate to the substrate")
    for net in wells:
        if pair(net, SUPPLY) not in terms:
            raise WiringError(f"isolated well {net} has no capacitance to {SUPPLY}")

    nets = [net for net in ports if net not in supplies]
    nets += sorted({net for key in terms for net in key} - set(nets) - supplies)
    table = {}
    for net in nets:
        row = {"wiring": 0.0, "supply": 0.0, "plate_substrate": 0.0, "signal": 0.0, "well": None, "plates": None}
        for key, value in terms.items():
            if net not in key:
                continue
            other = key[1] if key[0] == net else key[0]
            if net in wells and other == SUPPLY:
                row["well"] = value
                continue
            if key in plates:
                row["plates"] = (row["plates"] or 0.0) + plates[key]
                value -= plates[key]
            row["supply" if other in supplies else "signal"] += value
        if net in plate_substrate:
            row["plate_substrate"] = plate_substrate[net]
        row["wiring"] = row["supply"] + row["signal"]
        table[net] = row

    block = {
        "wiring": sum(value for key, value in terms.items() if set(key) - supplies)
        - sum(plates.values())
        - sum(terms[pair(net, SUPPLY)] for net in wells),
        "wells": sum(terms[pair(net, SUPPLY)] for net in wells),
        "plates": sum(plates.values()),
        "supplies": terms.get(pair(SUPPLY, SUBSTRATE), 0.0),
    }
    return table, block


def femto(value):
    return "" if value is None else f"{value * 1e15:.1f}"


def markdown(cell, table, block):
    lines = [
        f"{cell}",
        "",
        "| Net | Wiring (fF) | To vdd and vss (fF) | Of which MIM plate to substrate (fF) | To signal nets (fF) | Isolated well to vdd (fF) | Between MIM plates (fF) |",
        "|---|---|---|---|---|---|---|",
    ]
    for net, row in table.items():
        substrate = femto(row["plate_substrate"]) if row["plate_substrate"] else ""
        lines.append(
            f"| {net} | {femto(row['wiring'])} | {femto(row['supply'])} | {substrate} | {femto(row['signal'])} "
            f"| {femto(row['well'])} | {femto(row['plates'])} |"
        )
    lines += [
        "",
        f"Signal wiring, each coupling once: {femto(block['wiring'])} fF. Isolated wells: {femto(block['wells'])} fF. "
        f"Between MIM plates: {femto(block['plates'])} fF. Between vdd and vss: {femto(block['supplies'])} fF.",
    ]
    return "\n".join(lines)


def main(arguments):
    paths = [Path(argument) for argument in arguments] or sorted(EXTRACTED.glob("*.spice"))
    if not paths:
        print(f"wiring: no extracted netlist in {EXTRACTED}; make extract writes them", file=sys.stderr)
        return 1
    try:
        blocks = []
        for path in paths:
            cell, ports, devices, capacitors = read_netlist(path)
            blocks.append(markdown(cell, *wiring(ports, devices, capacitors)))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(blocks))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

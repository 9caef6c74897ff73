"""Magic's finger-by-finger extraction of a drawn cell, with parallel fingers merged into one device."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
CAPACITANCE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fp]?)$")
MOS_KEYS = {"w", "l", "ad", "as", "pd", "ps"}


class ExtractionError(ValueError):
    """An extracted netlist that cannot be read or merged."""


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float
    nf: int = 1

    def group(self):
        """Fingers with the same key are in parallel and alike."""
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), self.l,
                round(self.w / self.nf, 6))


@dataclass
class Subcircuit:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _number(text, line):
    if not NUMBER.match(text):
        raise ExtractionError(f"not a plain number: {text!r} in {line!r}")
    return float(text)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _split_device(line):
    tokens = line.split()
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    positional = tokens[:split]
    parameters = {}
    for token in tokens[split:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise ExtractionError(f"cannot read parameter {token!r} in {line!r}")
        key = key.lower()
        if key in parameters:
            raise ExtractionError(f"parameter {key} given twice in {line!r}")
        parameters[key] = value
    if len(positional) < 3:
        raise ExtractionError(f"device line with no nodes or model: {line!r}")
    return positional[0], positional[1:-1], positional[-1], parameters


def _transistor(line, name, nodes, model, parameters):
    if len(nodes) != 4:
        raise ExtractionError(f"{len(nodes)} nodes on a MOS device, need 4: {line!r}")
    extra = set(parameters) - MOS_KEYS - {"nf"}
    if extra:
        raise ExtractionError(f"cannot merge a device with {', '.join(sorted(extra))}: {line!r}")
    missing = MOS_KEYS - set(parameters)
    if missing:
        raise ExtractionError(f"MOS device without {', '.join(sorted(missing))}: {line!r}")
    values = {key: _number(value, line) for key, value in parameters.items()}
    nf = values.pop("nf", 1.0)
    if nf < 1 or nf != int(nf):
        raise ExtractionError(f"nf of {nf:g} in {line!r}")
    if values["w"] <= 0 or values["l"] <= 0:
        raise ExtractionError(f"device of no size: {line!r}")
    drain, gate, source, bulk = nodes
    return Transistor(name, drain, gate, source, bulk, model, values["w"], values["l"],
                      values["ad"], values["as"], values["pd"], values["ps"], int(nf))


def parse(text):
    """The one subcircuit of an extracted netlist: MOS devices, other kit devices, capacitors."""
    circuit = None
    ended = False
    for line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if circuit is not None:
                raise ExtractionError("more than one .subckt")
            if len(tokens) < 2:
                raise ExtractionError(f"unnamed .subckt: {line!r}")
            circuit = Subcircuit(tokens[1], tokens[2:])
            continue
        if circuit is None or ended:
            raise ExtractionError(f"line outside the subcircuit: {line!r}")
        if head == ".ends":
            ended = True
        elif head.startswith("x"):
            name, nodes, model, parameters = _split_device(line)
            if MOS_MODEL.match(model):
                circuit.transistors.append(_transistor(line, name, nodes, model, parameters))
            else:
                for value in parameters.values():
                    _number(value, line)
                circuit.devices.append(line)
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise ExtractionError(f"cannot read capacitor {line!r}")
            match = CAPACITANCE.match(tokens[3])
            if not match:
                raise ExtractionError(f"cannot read capacitance {tokens[3]!r} in {line!r}")
            farads = float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "": 1.0}[match.group(2)]
            circuit.capacitors.append((tokens[1], tokens[2], farads))
        else:
            raise ExtractionError(f"cannot read line {line!r}")
    if circuit is None:
        raise ExtractionError("no .subckt in the netlist")
    if not ended:
        raise ExtractionError(f"no .ends for {circuit.name}")
    return circuit


def merge(transistors):
    """Parallel fingers as one device each, written as a schematic writes it.

    w, ad, as, pd and ps are summed and nf counts the fingers, so the device keeps
    its whole area for mismatch. The drain of the first finger found stays the
    drain, and a finger drawn the other way round gives its areas crosswise.
    """
    groups = {}
    for finger in transistors:
        groups.setdefault(finger.group(), []).append(finger)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        device = Transistor(first.name, first.drain, first.gate, first.source, first.bulk,
                            first.model, 0.0, first.l, 0.0, 0.0, 0.0, 0.0, 0)
        for finger in fingers:
            same_way = finger.drain == first.drain
            device.w += finger.w
            device.nf += finger.nf
            device.ad += finger.ad if same_way else finger.as_
            device.as_ += finger.as_ if same_way else finger.ad
            device.pd += finger.pd if same_way else finger.ps
            device.ps += finger.ps if same_way else finger.pd
        merged.append(device)

    _check_area(transistors, merged)
    return merged


def _check_area(fingers, merged):
    def areas(devices):
        totals = {}
        for device in devices:
            key = device.group()[:4]
            totals[key] = totals.get(key, 0.0) + device.w * device.l
        return totals

    before, after = areas(fingers), areas(merged)
    for key, area in before.items():
        if not math.isclose(after.get(key, 0.0), area, rel_tol=1e-9):
            raise ExtractionError(f"merged gate area {after.get(key, 0.0):g} against {area:g} um2")


def schematic_ports(text, cell):
    """Port order of a cell's .subckt in a schematic netlist."""
    for line in _logical_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tokens[2:]
    raise ExtractionError(f"no .subckt {cell} in the schematic")


def drop_junctions(circuit, junctions):
    """Leave out the plain capacitors that Magic writes for junctions simulated as diodes.

    Each junction is a pair of nets, such as an isolated p-well and its deep n-well. A pair
    that no capacitor joins is an error, since the diode would then stand for nothing.
    """
    kept = []
    found = set()
    for first, second, farads in circuit.capacitors:
        pair = frozenset((first, second))
        if pair in junctions:
            found.add(pair)
        else:
            kept.append((first, second, farads))
    missing = [" and ".join(sorted(pair)) for pair in junctions if pair not in found]
    if missing:
        raise ExtractionError(f"no capacitor between {', '.join(missing)}")
    circuit.capacitors = kept
    return circuit


def _value(number):
    return f"{number:.10g}"


def write(circuit, merged, cell, ports, source):
    if sorted(ports) != sorted(circuit.ports):
        raise ExtractionError(
            f"extracted ports {' '.join(circuit.ports)} against the schematic's {' '.join(ports)}")
    lines = [f"* {cell}, extracted by Magic from {source}, parallel fingers merged by virbel.extraction",
             f".subckt {cell} {' '.join(ports)}"]
    for device in merged:
        lines.append(
            f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
            f" w={_value(device.w)} l={_value(device.l)} nf={device.nf}"
            f" ad={_value(device.ad)} as={_value(device.as_)} pd={_value(device.pd)} ps={_value(device.ps)}")
    lines.extend(circuit.devices)
    for index, (first, second, farads) in enumerate(circuit.capacitors):
        if farads > 0:
            lines.append(f"Cp{index} {first} {second} {_value(farads * 1e15)}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m virbel.extraction",
                                     description="merge the parallel fingers of a Magic extraction")
    parser.add_argument("raw", type=Path, help="Magic's ext2spice netlist of the flat cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", type=Path, required=True, help="netlist with the cell's .subckt")
    parser.add_argument("--source", default="its layout", help="the layout named in the header")
    parser.add_argument("--junction", action="append", default=[], metavar="NET:NET",
                        help="a junction simulated as a diode elsewhere, whose capacitor is left out")
    args = parser.parse_args(argv)

    try:
        circuit = parse(args.raw.read_text())
        junctions = set()
        for text in args.junction:
            nets = text.split(":")
            if len(nets) != 2 or not all(nets):
                raise ExtractionError(f"junction {text!r} is not NET:NET")
            junctions.add(frozenset(nets))
        drop_junctions(circuit, junctions)
        ports = schematic_ports(args.schematic.read_text(), args.cell)
        merged = merge(circuit.transistors)
        text = write(circuit, merged, args.cell, ports, args.source)
    except (OSError, ExtractionError) as error:
        print(f"virbel.extraction: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    capacitance = sum(farads for _, _, farads in circuit.capacitors)
    print(f"{args.cell}: {len(circuit.transistors)} MOS fingers as {len(merged)} devices, "
          f"{len(circuit.devices)} other devices, {capacitance * 1e15:.1f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())

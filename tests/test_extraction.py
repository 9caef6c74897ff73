import math
from pathlib import Path

import pytest

from virbel.extraction import ExtractionError, drop_junctions, main, merge, parse, schematic_ports, write

CASES = Path(__file__).parent / "cases"
EIGHT = (CASES / "eight_fingers.spice").read_text()


def finger(drain, gate, source, l=0.15, w=5, bulk="vss"):
    return (f"X{drain}{gate}{source}{l}{w} {drain} {gate} {source} {bulk} sky130_fd_pr__nfet_01v8 "
            f"ad=0.825 pd=5.33 as=0.825 ps=5.33 w={w} l={l}")


def netlist(*lines):
    return "\n".join([".subckt cell a b c d vss", *lines, ".ends"]) + "\n"


def merged_devices(text):
    return merge(parse(text).transistors)


def test_eight_fingers_become_one_device_of_their_whole_area():
    fingers = [t for t in parse(EIGHT).transistors if t.gate == "g"]
    devices = [t for t in merged_devices(EIGHT) if t.gate == "g"]
    assert len(fingers) == 8
    assert len(devices) == 1
    device = devices[0]
    assert device.nf == 8
    assert device.w == pytest.approx(40.0)
    assert device.l == pytest.approx(0.15)
    assert device.w * device.l == pytest.approx(sum(f.w * f.l for f in fingers))


def test_reversed_fingers_give_their_areas_crosswise():
    device = next(t for t in merged_devices(EIGHT) if t.gate == "g")
    assert (device.drain, device.source) == ("d", "s")
    # d: X0 to X6 drains (4 x 0.825), X1 to X7 sources (3 x 0.825 and 0.825)
    assert device.ad == pytest.approx(8 * 0.825)
    # s: the outer diffusions of X0 and X7 (1.55 each) and six inner ones
    assert device.as_ == pytest.approx(2 * 1.55 + 6 * 0.825)
    assert device.pd == pytest.approx(8 * 5.33)
    assert device.ps == pytest.approx(2 * 10.62 + 6 * 5.33)


def test_merged_line_has_no_multiplier():
    circuit = parse(EIGHT)
    text = write(circuit, merge(circuit.transistors), "pair", ["d", "g", "s", "vss"], "a test")
    device = next(line for line in text.splitlines() if line.startswith("X0 "))
    assert " w=40 " in device and " nf=8 " in device
    assert " m=" not in device.lower() and "mult" not in device.lower()


def test_dummies_stay_apart_from_the_device():
    devices = merged_devices(EIGHT)
    assert len(devices) == 2
    dummy = next(t for t in devices if t.gate == "vss")
    assert dummy.nf == 1 and dummy.w == pytest.approx(5)


@pytest.mark.parametrize("second", [
    finger("a", "b", "c", l=0.5),
    finger("a", "d", "c"),
    finger("a", "b", "c", w=3),
    finger("a", "b", "c", bulk="d"),
    finger("a", "b", "d"),
])
def test_unlike_parallel_devices_are_left_apart(second):
    devices = merged_devices(netlist(finger("a", "b", "c"), second))
    assert len(devices) == 2
    assert all(t.nf == 1 for t in devices)


@pytest.mark.parametrize("order", [0, 1])
def test_longer_device_keeps_its_own_length_in_either_order(order):
    lines = [finger("a", "b", "c", l=0.15), finger("c", "b", "a", l=1.0), finger("a", "b", "c", l=0.15)]
    if order:
        lines.reverse()
    devices = {t.l: t for t in merged_devices(netlist(*lines))}
    assert devices[0.15].nf == 2 and devices[0.15].w == pytest.approx(10)
    assert devices[1.0].nf == 1 and devices[1.0].w == pytest.approx(5)


def test_merging_a_merged_netlist_changes_nothing():
    circuit = parse(EIGHT)
    once = write(circuit, merge(circuit.transistors), "pair", ["d", "g", "s", "vss"], "a test")
    again = parse(once)
    assert write(again, merge(again.transistors), "pair", ["d", "g", "s", "vss"], "a test") == once


def test_capacitors_keep_their_values_and_zero_ones_go():
    circuit = parse(EIGHT)
    assert sum(c for _, _, c in circuit.capacitors) == pytest.approx(1.75e-15)
    text = write(circuit, merge(circuit.transistors), "pair", ["d", "g", "s", "vss"], "a test")
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert [(c[1], c[2], c[3]) for c in capacitors] == [("d", "g", "1.5f"), ("s", "vss", "0.25f")]


def test_other_kit_devices_pass_unchanged():
    resistor = "X9 a b vss sky130_fd_pr__res_high_po_0p35 l=3.5"
    circuit = parse(netlist(finger("a", "b", "c"), resistor))
    assert circuit.devices == [resistor]


def test_ports_follow_the_schematic():
    circuit = parse(EIGHT)
    schematic = ".subckt other x y\n.ends\n.subckt pair s d\n+ vss g\nXM1 d g s vss nfet\n.ends\n"
    ports = schematic_ports(schematic, "pair")
    assert ports == ["s", "d", "vss", "g"]
    text = write(circuit, merge(circuit.transistors), "pair", ports, "a test")
    assert ".subckt pair s d vss g" in text


def test_ports_unlike_the_schematic_fail():
    circuit = parse(EIGHT)
    with pytest.raises(ExtractionError, match="ports"):
        write(circuit, merge(circuit.transistors), "pair", ["d", "g", "s", "gnd"], "a test")


def test_missing_schematic_cell_fails():
    with pytest.raises(ExtractionError, match="no .subckt"):
        schematic_ports(".subckt other a b\n.ends\n", "pair")


@pytest.mark.parametrize("line, message", [
    ("X1 a b c sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15", "3 nodes"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5u l=0.15u", "plain number"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 M=8", "cannot merge"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 mult=2", "cannot merge"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15", "without w"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=0 l=0.15", "no size"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 nf=2.5", "nf"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w==5 l=0.15", "cannot read"),
    ("X1 sky130_fd_pr__nfet_01v8", "no nodes"),
    ("C1 a b 2n", "capacitance"),
    ("C1 a b", "capacitor"),
    ("R1 a b 10", "cannot read line"),
    ("M1 a b c d nfet w=5 l=0.15", "cannot read line"),
])
def test_unreadable_line_fails(line, message):
    with pytest.raises(ExtractionError, match=message):
        parse(netlist(finger("a", "b", "c"), line))


# Magic writes a coupling of 100 fF or more in pF, as across a MIM's plates
@pytest.mark.parametrize("value, farads", [("140.4f", 140.4e-15), ("0.1404p", 140.4e-15), ("3e-15", 3e-15)])
def test_capacitance_units(value, farads):
    circuit = parse(netlist(finger("a", "b", "c"), f"C1 a b {value}"))
    assert circuit.capacitors[0][2] == pytest.approx(farads)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("X1 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15\n", "outside"),
    (".subckt a x\n.ends\n.subckt b y\n.ends\n", "more than one"),
    (".subckt a x y\n" + finger("x", "y", "x") + "\n", "no .ends"),
    ("+ w=5\n.subckt a x\n.ends\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ExtractionError, match=message):
        parse(text)


def test_command_writes_the_merged_cell(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair g d s vss\n.ends\n")
    out = tmp_path / "out" / "pair.spice"
    assert main([str(CASES / "eight_fingers.spice"), str(out), "--cell", "pair",
                 "--schematic", str(schematic)]) == 0
    text = out.read_text()
    assert text.splitlines()[1] == ".subckt pair g d s vss"
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 2
    assert math.isclose(float(text.split(" w=")[1].split()[0]), 40.0)


def test_command_fails_on_a_missing_input(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair g d s vss\n.ends\n")
    out = tmp_path / "pair.spice.out"
    assert main([str(tmp_path / "none.spice"), str(out), "--cell", "pair",
                 "--schematic", str(schematic)]) == 1
    assert not out.exists()


def test_junction_capacitors_are_left_out_in_either_order():
    circuit = parse(netlist(finger("a", "b", "c"), "C1 w1p vdd 59.2f", "C2 vdd w1n 59.2f", "C3 w1p ifp 3f"))
    drop_junctions(circuit, {frozenset(("w1p", "vdd")), frozenset(("w1n", "vdd"))})
    assert circuit.capacitors == [("w1p", "ifp", pytest.approx(3e-15))]


def test_junction_without_a_capacitor_fails():
    circuit = parse(netlist(finger("a", "b", "c"), "C1 w1p vdd 59.2f"))
    with pytest.raises(ExtractionError, match="no capacitor between vdd and w2p"):
        drop_junctions(circuit, {frozenset(("w1p", "vdd")), frozenset(("w2p", "vdd"))})


def test_command_refuses_a_garbled_junction(tmp_path):
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair g d s vss\n.ends\n")
    out = tmp_path / "pair.spice.out"
    assert main([str(CASES / "eight_fingers.spice"), str(out), "--cell", "pair",
                 "--schematic", str(schematic), "--junction", "vdd"]) == 1
    assert not out.exists()

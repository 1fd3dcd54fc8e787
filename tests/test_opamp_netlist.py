"""Tests of the op-amp netlist that the loop benches simulate"""

import pytest

from snowfield import measure, opamp_netlist

SCHEMATIC = """* two-level op-amp in miniature
.subckt half VDD VSS IN OUT BIAS
XMA OUT IN MID VSS sky130_fd_pr__nfet_01v8 w=4 l=1 $ driver
XMB MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMC MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends half

.subckt opamp VDD VSS INP OUTP
XCORE VDD VSS INP OUTP VCMFB half
XM15 TR VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1
XCC OUTP TR sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRZ OUTP TR VSS sky130_fd_pr__res_high_po_0p35 l=1
.ends opamp
"""

# The same circuit as drawn: fingers, a dummy, drain and source swapped, wiring
DRAWN = """* opamp, extracted
.subckt opamp VDD VSS INP OUTP
X0 xcore_mid INP OUTP VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X1 OUTP INP xcore_mid VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X2 xcore_mid VCMFB VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X3 TR VCMFB VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X4 TR VCMFB VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X5 TR VCMFB VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=1
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X7 OUTP TR sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 TR OUTP VSS sky130_fd_pr__res_high_po_0p35 l=1 w=0.35
Cw0 VCMFB xcore_mid 2e-15
Cw1 INP VSS 3e-15
Cw2 xcore_mid VSS 1.5e-15
Cw3 INP xcore_mid 0.5e-15
.ends

.subckt other A B
R1 A B 1k
.ends
"""


def devices(text):
    return {element.name: element for element in opamp_netlist.subcircuits(text)["opamp"].elements}


def test_flattening_names_inner_nets_as_the_extraction_does():
    leaves = {element.name: element.nodes for element in
              opamp_netlist.flatten(opamp_netlist.subcircuits(SCHEMATIC))}
    assert leaves["xma"] == ("outp", "inp", "xcore_mid", "vss")
    assert leaves["xmb"] == ("xcore_mid", "vcmfb", "vss", "vss")
    assert leaves["xm15"] == ("tr", "vcmfb", "vdd", "vdd")


def test_drawn_fingers_take_their_schematic_names():
    prepared = devices(opamp_netlist.prepared(DRAWN, SCHEMATIC))
    assert {"xma_1", "xma_2", "xmb_1", "xm15_1", "xm15_2", "xm15_3", "xcc_1", "xrz_1", "xdummy_1"} == {
        name for name in prepared if not name.startswith("cw")}
    # XMB and XMC share their connections, so the first name serves both
    assert "xmc_1" not in prepared


def test_the_cmfb_gate_moves_to_its_own_net_and_nothing_else_does():
    prepared = devices(opamp_netlist.prepared(DRAWN, SCHEMATIC))
    assert all(prepared[f"xm15_{k}"].nodes == ("tr", "vcmfb_gate", "vdd", "vdd") for k in (1, 2, 3))
    assert prepared["xmb_1"].nodes == ("xcore_mid", "vcmfb", "vss", "vss")
    assert prepared["cw0"].nodes == ("vcmfb", "xcore_mid")


def test_a_schematic_netlist_is_prepared_too():
    prepared = devices(opamp_netlist.prepared(SCHEMATIC, SCHEMATIC))
    assert prepared["xma_1"].nodes == ("outp", "inp", "xcore_mid", "vss")
    assert prepared["xm15_1"].nodes == ("tr", "vcmfb_gate", "vdd", "vdd")


def test_other_subcircuits_pass_unchanged():
    text = opamp_netlist.prepared(DRAWN, SCHEMATIC)
    assert ".subckt other A B\nR1 A B 1k\n.ends" in text
    assert opamp_netlist.subcircuits(text)["other"].elements == [opamp_netlist.Element("r1", ("a", "b"), "", "1k")]


@pytest.mark.parametrize("drawn, damaged", [
    ("X2 xcore_mid VCMFB VSS VSS", "X2 xcore_mid VCMFB VSS VDD"),
    ("X7 OUTP TR", "X7 TR OUTP"),
])
def test_a_drawn_device_with_other_connections_fails(drawn, damaged):
    with pytest.raises(measure.MeasurementError, match="match no schematic device"):
        opamp_netlist.prepared(DRAWN.replace(drawn, damaged), SCHEMATIC)


def test_a_schematic_device_with_nothing_drawn_fails():
    drawn = "\n".join(line for line in DRAWN.splitlines() if not line.startswith("X8 "))
    with pytest.raises(measure.MeasurementError, match="nothing drawn: xrz"):
        opamp_netlist.prepared(drawn, SCHEMATIC)


@pytest.mark.parametrize("damage", ["no cell", "no ends", "garbled", "no cmfb device"])
def test_missing_or_garbled_netlists_fail(damage):
    drawn, schematic = DRAWN, SCHEMATIC
    if damage == "no cell":
        drawn = drawn.replace(".subckt opamp", ".subckt opamp_drawn")
    elif damage == "no ends":
        drawn = drawn.replace(".ends\n\n", "\n")
    elif damage == "garbled":
        drawn = drawn.replace("X7 OUTP TR sky130", "X7 OUTP=TR sky130")
    else:
        schematic = schematic.replace("XM15 TR VCMFB", "XM16 TR VCMFB")
    with pytest.raises(measure.MeasurementError):
        opamp_netlist.prepared(drawn, schematic)


def test_wiring_capacitance_sums_every_capacitor_on_a_net():
    totals = opamp_netlist.wiring_capacitance(DRAWN, ["INP", "xcore_mid", "vcmfb", "tr"])
    assert totals["inp"] == pytest.approx(3.5e-15)
    assert totals["xcore_mid"] == pytest.approx(4.0e-15)
    assert totals["vcmfb"] == pytest.approx(2e-15)
    assert totals["tr"] == 0.0


def test_wiring_capacitance_of_a_garbled_capacitor_fails():
    with pytest.raises(measure.MeasurementError, match="unparsed capacitor"):
        opamp_netlist.wiring_capacitance(DRAWN.replace("Cw1 INP VSS 3e-15", "Cw1 INP VSS 3fF?"), ["INP"])


@pytest.mark.parametrize("text, value", [("2.5f", 2.5e-15), ("1e-15", 1e-15), ("3meg", 3e6), ("4m", 4e-3),
                                         ("0.1pF", 1e-13), (".5n", 5e-10)])
def test_spice_values_take_their_scale(text, value):
    assert opamp_netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1..2", "x3", "-"])
def test_garbled_spice_values_fail(text):
    with pytest.raises(measure.MeasurementError):
        opamp_netlist.spice_number(text)


def test_the_parallel_load_halves_take_their_twins_names():
    leaves = opamp_netlist.flatten(opamp_netlist.subcircuits(opamp_netlist.SCHEMATIC.read_text()))
    names = opamp_netlist.identify(leaves, leaves)
    assert names["xm9"] == "xm7" and names["xm10"] == "xm8"
    assert names["xm7"] == "xm7" and names["xm1"] == "xm1" and names["xm2"] == "xm2"

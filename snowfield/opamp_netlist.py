"""The op-amp's netlist as its benches simulate it"""

import pathlib
import re
from typing import NamedTuple

from snowfield import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "opamp.spice"
CELL = "opamp"

# The CMFB loop is broken at the transconductor's gate: devices of this name have
# their gate moved from VCMFB to this net, which the bench joins to VCMFB again.
CMFB_DEVICE = "xm15"
CMFB_NET = "vcmfb"
CMFB_GATE = "vcmfb_gate"

MOS_MODELS = re.compile(r"^sky130_fd_pr__[np]fet_")
RESISTOR_MODELS = re.compile(r"^sky130_fd_pr__res_")


class Element(NamedTuple):
    """One element line: name, nodes, model (empty for R and C) and the rest of the line."""

    name: str
    nodes: tuple
    model: str
    rest: str


class Subcircuit(NamedTuple):
    ports: tuple
    elements: list


def logical_lines(text):
    """Lines with continuations joined, and comments and inline '$' comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasurementError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_element(line):
    """An element of a subcircuit: X instances, and R or C with a value."""
    fields = line.split()
    name = fields[0]
    if name[0] in "rc":
        if len(fields) < 4:
            raise measure.MeasurementError(f"unparsed line {line!r}")
        return Element(name, tuple(fields[1:3]), "", " ".join(fields[3:]))
    if name[0] == "x":
        words = [field for field in fields[1:] if "=" not in field]
        if len(words) < 2 or any("=" in field for field in fields[1:len(words) + 1]):
            raise measure.MeasurementError(f"unparsed line {line!r}")
        return Element(name, tuple(words[:-1]), words[-1], " ".join(fields[len(words) + 1:]))
    raise measure.MeasurementError(f"unparsed line {line!r}")


def subcircuits(text):
    """{name: Subcircuit} of every subcircuit in a netlist text; elements outside any are ignored."""
    found, current = {}, None
    for line in logical_lines(text.lower()):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None or len(fields) < 2:
                raise measure.MeasurementError(f"unparsed line {line!r}")
            current = fields[1]
            found[current] = Subcircuit(tuple(field for field in fields[2:] if "=" not in field), [])
        elif fields[0] == ".ends":
            if current is None:
                raise measure.MeasurementError("'.ends' with no '.subckt'")
            current = None
        elif current is not None and not fields[0].startswith("."):
            found[current].elements.append(parse_element(line))
    if current is not None:
        raise measure.MeasurementError(f"subcircuit {current} has no '.ends'")
    return found


def flatten(cells, top=CELL):
    """Elements of a subcircuit with its own subcircuits expanded.

    Inner nets are named as the extraction names them, the instance and the
    net joined by '_' (net X1 of instance XCORE is xcore_x1), and each leaf
    keeps its own instance name, which must be unique in the cell.
    """
    if top not in cells:
        raise measure.MeasurementError(f"no subcircuit {top}")
    leaves = []

    def expand(cell, prefix, mapping, depth):
        if depth > 8:
            raise measure.MeasurementError(f"subcircuits nest deeper than 8 levels under {top}")
        for element in cells[cell].elements:
            nodes = tuple(mapping.get(node, prefix + node) for node in element.nodes)
            inner = cells.get(element.model)
            if element.name[0] == "x" and inner is not None:
                if len(inner.ports) != len(nodes):
                    raise measure.MeasurementError(f"{element.name} has {len(nodes)} nodes, {element.model} "
                                                   f"{len(inner.ports)} ports")
                expand(element.model, prefix + element.name + "_", dict(zip(inner.ports, nodes)), depth + 1)
            else:
                leaves.append(element._replace(nodes=nodes))

    expand(top, "", {port: port for port in cells[top].ports}, 0)
    names = [element.name for element in leaves]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise measure.MeasurementError(f"{top}: leaf names repeat across its subcircuits: {', '.join(repeated)}")
    return leaves


def signature(element):
    """What identifies a device by its connections: a MOSFET's drain and source may swap."""
    if MOS_MODELS.match(element.model):
        if len(element.nodes) != 4:
            raise measure.MeasurementError(f"{element.name}: a MOSFET with {len(element.nodes)} nodes")
        drain, gate, source, body = element.nodes
        return element.model, gate, body, frozenset((drain, source))
    if RESISTOR_MODELS.match(element.model) and len(element.nodes) == 3:
        return element.model, frozenset(element.nodes[:2]), element.nodes[2]
    return (element.model,) + element.nodes


def is_dummy(element):
    """A drawn dummy: a MOSFET whose drain and source share a net, or a resistor with both ends on one net."""
    if MOS_MODELS.match(element.model):
        return element.nodes[0] == element.nodes[2]
    if RESISTOR_MODELS.match(element.model):
        return element.nodes[0] == element.nodes[1]
    return False


def natural(name):
    """Sort key that orders the digits of a name by their value."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def identify(drawn, schematic):
    """{drawn device name: schematic device name} for every device of a netlist of the cell.

    Each drawn device (a finger, or the whole device in a schematic) takes the
    name of the schematic device with its connections. Where several schematic
    devices share their connections (parallel halves), the first name in
    natural order (XM8 before XM10) serves them all. Dummies have no name. A drawn device with no
    schematic match, or a schematic device with nothing drawn, fails.
    """
    leaders = {}
    for element in sorted((element for element in schematic if element.model), key=lambda element: natural(element.name)):
        leaders.setdefault(signature(element), element.name)
    names, unmatched = {}, []
    for element in drawn:
        if not element.model:
            continue
        leader = leaders.get(signature(element))
        if leader is not None:
            names[element.name] = leader
        elif not is_dummy(element):
            unmatched.append(element.name)
    if unmatched:
        raise measure.MeasurementError(f"{len(unmatched)} drawn devices match no schematic device, "
                                       f"for example {unmatched[0]}")
    missing = sorted(set(leaders.values()) - set(names.values()))
    if missing:
        raise measure.MeasurementError(f"schematic devices with nothing drawn: {', '.join(missing[:5])}")
    return names


def renamed(drawn, names):
    """Elements with each device named after its schematic device and a finger count, XM7_1, XM7_2 ..."""
    count, result = {}, []
    for element in drawn:
        leader = names.get(element.name)
        if leader is None and element.model:
            count["dummy"] = count.get("dummy", 0) + 1
            element = element._replace(name=f"xdummy_{count['dummy']}")
        elif leader is not None:
            count[leader] = count.get(leader, 0) + 1
            element = element._replace(name=f"{leader}_{count[leader]}")
        result.append(element)
    return result


def split_cmfb(elements):
    """Elements with the CMFB transconductor's gate on its own net, for the bench's loop break."""
    result, moved = [], 0
    for element in elements:
        if element.name.rpartition("_")[0] == CMFB_DEVICE:
            if element.nodes[1] != CMFB_NET:
                raise measure.MeasurementError(f"{element.name}: gate on {element.nodes[1]}, expected {CMFB_NET}")
            element = element._replace(nodes=(element.nodes[0], CMFB_GATE) + element.nodes[2:])
            moved += 1
        result.append(element)
    if not moved:
        raise measure.MeasurementError(f"no {CMFB_DEVICE} finger to move onto {CMFB_GATE}")
    return result


def element_line(element):
    return " ".join([element.name, *element.nodes, *([element.model] if element.model else []), element.rest]).rstrip()


def prepared(text, schematic_text):
    """The netlist text with the op-amp flat, its devices named from the schematic and its CMFB gate split.

    Other subcircuits pass unchanged. The op-amp may be drawn (one flat
    subcircuit) or a schematic (with its own subcircuits).
    """
    cells = subcircuits(text)
    reference = subcircuits(schematic_text)
    drawn = flatten(cells, CELL)
    elements = split_cmfb(renamed(drawn, identify(drawn, flatten(reference, CELL))))
    body = [f".subckt {CELL} {' '.join(cells[CELL].ports)}", *(element_line(element) for element in elements),
            f".ends {CELL}"]

    # Keep every other line as it was written
    kept, skipping = [], False
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt" and fields[1] == CELL:
            skipping = True
        elif skipping and fields[0] == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    return "\n".join(kept + body) + "\n"


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with its scale suffix, 2.5f or 1e-15."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not found:
        raise measure.MeasurementError(f"unparsed value {text!r}")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


def wiring_capacitance(text, nets, cell=CELL):
    """Capacitance (F) of the wiring capacitors of a cell that touch each net, to any other net.

    A capacitor between two of the nets counts on both.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise measure.MeasurementError(f"no subcircuit {cell}")
    totals = {net.lower(): 0.0 for net in nets}
    for element in cells[cell].elements:
        if element.name[0] != "c":
            continue
        try:
            farads = spice_number(element.rest.split()[0])
        except measure.MeasurementError:
            raise measure.MeasurementError(f"unparsed capacitor {element_line(element)!r}") from None
        for node in set(element.nodes):
            if node in totals:
                totals[node] += farads
    return totals


def read_prepared(netlist, schematic):
    """prepared() of two files."""
    texts = []
    for path in (netlist, schematic):
        try:
            texts.append(pathlib.Path(path).read_text())
        except OSError as error:
            raise measure.MeasurementError(f"cannot read {path}: {error}") from None
    return prepared(*texts)


def write_prepared(netlist, folder):
    """Write prepared() of a netlist file into a run folder, and give its path."""
    path = pathlib.Path(folder) / "opamp_prepared.spice"
    path.write_text(read_prepared(netlist, SCHEMATIC))
    return path

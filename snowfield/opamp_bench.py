"""Op-amp benches: loops, gain and noise of the op-amp in its array"""

import pathlib
import sys

from snowfield import blocks, measure, opamp_netlist, post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES_DIR = ROOT / "benches"

# figures that the opamp deck prints at every operating point it judges
LOOP_FIGURES = ("ugb_mhz", "out_cm_mv", "cm_step_mv", "cm_loop_1hz", "gain_0_db", "gain_p057_db", "gain_m057_db",
                "gain_p080_db", "gain_m080_db", "vds_margin_mv")

# figures that it prints only with the common mode held and the CMFB's sign right
JUDGED_FIGURES = ("gain_db", "pm_charge_deg", "pm_transfer_deg", "cm_pm_deg")

# nets whose wiring capacitance the bench prints: the summing nodes before and
# behind the input chopper, the first-stage outputs and the loads' gate line
WIRED_NETS = {"vip": "vip", "vin": "vin", "g1": "xcore_g1", "g2": "xcore_g2", "x1": "xcore_x1",
              "x2": "xcore_x2", "vlg": "xcore_vlg", "vcmfb": "vcmfb"}


def prepare(header, netlist, folder, template, fixture=()):
    """Fill a deck from its template with the op-amp prepared for the loop fixture.

    fixture names the blocks around the op-amp that come from their
    schematics, where the configuration lists the op-amp alone.
    """
    prepared = opamp_netlist.write_prepared(netlist, folder)
    text = blocks.fill(template, header, prepared)
    if fixture:
        includes = [f".include {ROOT / 'circuits' / f'{block}.spice'}" for block in fixture]
        print(f"opamp_bench: {', '.join(fixture)} from their schematics", flush=True)
        first, _, rest = text.partition("\n")
        text = blocks.inline("\n".join([first, *includes, rest]))
    deck = folder / pathlib.Path(template).name
    deck.write_text(text)
    return deck, prepared


def wiring(prepared):
    """Wiring capacitance of the watched nets in the op-amp's own netlist (fF), zero on a schematic."""
    totals = opamp_netlist.wiring_capacitance(pathlib.Path(prepared).read_text(), WIRED_NETS.values())
    for name, net in WIRED_NETS.items():
        yield f"wiring_{name}_ff", 1e15 * totals[net]


def opamp(header, netlist, folder, fixture=()):
    deck, prepared = prepare(header, netlist, folder, BENCHES_DIR / "opamp.sp", fixture)
    log, _ = blocks.run(deck.name, folder)
    yield from blocks.read_figures(log, LOOP_FIGURES).items()
    yield from wiring(prepared)

    # The deck withholds the judged figures when the common mode is lost or the CMFB's sign is wrong
    judged = blocks.read_figures(log, JUDGED_FIGURES)
    yield from judged.items()


def noise(header, netlist, folder, fixture=()):
    deck, _ = prepare(header, netlist, folder, BENCHES_DIR / "blocks" / "noise.sp", fixture)
    blocks.run(deck.name, folder)
    yield from post.noise(folder)


BENCHES = {"opamp": opamp, "noise": noise}


FIXTURE_BLOCKS = ("bias", "cap_array")


def main(argv):
    fixture = tuple(argv[3].split(",")) if len(argv) == 4 and argv[2] == "--fixture" else ()
    if len(argv) not in (2, 4) or argv[1] not in BENCHES or len(argv) == 4 and (
            not fixture or not set(fixture) <= set(FIXTURE_BLOCKS)):
        print(f"usage: python3 -m snowfield.opamp_bench {{{'|'.join(BENCHES)}}} "
              f"[--fixture {','.join(FIXTURE_BLOCKS)}]", file=sys.stderr)
        return 2
    try:
        header, netlist, folder = blocks.environment()
        for name, value in BENCHES[argv[1]](header, netlist, folder, fixture):
            print(measure.figure_line(name, value), flush=True)
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

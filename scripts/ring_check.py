#!/usr/bin/env python3
"""Guard ring and dummy check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from gds_file import read_layout

# kit layers as GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

RING_KINDS = ("substrate", "nwell", "none")
RING_NAMES = {"substrate": "substrate ring", "nwell": "N-well ring"}
ARTICLES = {"substrate": "a", "nwell": "an"}
TIE_NAMES = {"substrate": "tie diffusion with pSD", "nwell": "tie diffusion in NWell without pSD"}

# Grow each ring contact by this much along the ring's own metal: the contacts then close the
# loop unless a stretch of the ring longer than twice this holds none. The crate's contact
# pitch is 0.34 um, and a side left without contacts opens a far longer stretch.
CONTACT_REACH_UM = 1.0

# most gap places named in one problem line
MAX_PLACES = 4


class CheckError(Exception):
    """A cell that cannot be judged."""


class Cell:
    """The flattened layers of the one top cell of a GDS file."""

    def __init__(self, path):
        path = Path(path)
        layout = read_layout(path, CheckError)
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), not one")

        self.name = tops[0].name
        self.dbu = layout.dbu
        self.layout = layout
        self.top = tops[0]
        self.activ = self.region(ACTIV)
        self.poly = self.region(GATPOLY)
        self.cont = self.region(CONT)
        self.metal = self.region(METAL1)
        self.psd = self.region(PSD)
        self.nwell = self.region(NWELL)

        # split diffusion into devices and ties
        self.devices = self.activ.overlapping(self.poly)
        self.ties = self.activ - self.devices
        self.gates = self.devices & self.poly
        self.mim = self.region(MIM)
        if self.gates.is_empty() and self.mim.is_empty():
            raise CheckError(f"{path} holds no device (GatPoly over Activ, or MIM)")

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"

    def implanted(self, kind):
        """Tie diffusion with the implant and well of a ring kind."""
        if kind == "substrate":
            return ((self.ties & self.psd) - self.nwell).merged()
        return ((self.ties & self.nwell) - self.psd).merged()


def inside_point(polygon):
    """A point inside a polygon: the vertex mean of its largest trapezoid, which is convex."""
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda p: p.area())
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return db.Point(x, y)


def loop_width(polygon):
    """Mean width of a thin loop, twice its area over its perimeter."""
    return max(1, int(2 * polygon.area() / polygon.perimeter()))


def open_places(expected, present, width):
    """Boxes of what `present` leaves out of `expected`, without slivers thinner than half the width."""
    missing = expected - present
    grow = max(1, width // 4)
    opened = missing.sized(-grow).sized(grow) & missing
    return boxes_of(opened) or [expected.bbox()]


def boxes_of(region):
    return sorted((p.bbox() for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def places(cell, boxes):
    named = ", ".join(cell.box(b) for b in boxes[:MAX_PLACES])
    more = len(boxes) - MAX_PLACES
    return named + (f" and {more} more" if more > 0 else "")


def enclosed_by(polygon, gates):
    """Gates that lie wholly inside the holes of one polygon."""
    holes = db.Region(polygon).holes()
    return gates.inside(holes) if not holes.is_empty() else db.Region()


def closed_over(loop, layer):
    """Whether `layer`, cut to `loop`, closes around every hole of the loop."""
    part = (db.Region(loop) & layer).merged()
    return (db.Region(loop).holes() - part.holes()).is_empty()


def ring_kind(cell, polygon):
    loop = db.Region(polygon)
    for kind in ("substrate", "nwell"):
        if (loop - cell.implanted(kind)).is_empty():
            return kind
    return None


def check_ring_metal(cell, kind, polygon):
    """Metal1 and contacts over a closed ring diffusion."""
    problems = []
    loop = db.Region(polygon)
    where = f"the {RING_NAMES[kind]} at {cell.box(polygon.bbox())}"
    width = loop_width(polygon)

    # close the metal over the diffusion
    metal = (loop & cell.metal).merged()
    if not closed_over(polygon, cell.metal):
        gaps = open_places(loop, metal, width)
        problems.append(f"{where}: Metal1 over its tie diffusion is not a closed loop, open at {places(cell, gaps)}")
        return problems

    # close the contacts along the metal
    contacts = cell.cont.inside(metal)
    reach = int(round(CONTACT_REACH_UM / cell.dbu))
    chain = (contacts.sized(reach) & metal).merged()
    if not closed_over(polygon, chain):
        gaps = boxes_of(((metal - chain).sized(reach) & metal) - contacts) or [metal.bbox()]
        problems.append(
            f"{where}: its contacts leave a stretch longer than {2 * CONTACT_REACH_UM:.1f} um without one, "
            f"at {places(cell, gaps)}"
        )
    return problems


def device_centre(cell, polygon):
    return cell.point(polygon.bbox().center())


def diagnose_missing_ring(cell, kind):
    """Says why no ring of the kind encloses the gates."""
    name, tie = RING_NAMES[kind], TIE_NAMES[kind]

    # name what each closed tie loop around gates lacks
    problems = []
    for polygon in cell.ties.each():
        if polygon.holes() == 0 or enclosed_by(polygon, cell.gates).is_empty():
            continue
        loop = db.Region(polygon)
        if kind == "substrate":
            parts = [("has no pSD over its tie diffusion", loop - cell.psd), ("lies in NWell", loop & cell.nwell)]
        else:
            parts = [("lies outside NWell", loop - cell.nwell), ("lies under pSD", loop & cell.psd)]
        for what, missing in parts:
            if not missing.is_empty():
                gaps = open_places(missing, db.Region(), loop_width(polygon))
                problems.append(
                    f"the tie loop at {cell.box(polygon.bbox())} is not {ARTICLES[kind]} {name}: "
                    f"it {what} at {places(cell, gaps)}"
                )
    if problems:
        return problems

    # name the openings of each open loop around the gates
    gates_box = cell.gates.bbox()
    for polygon in cell.implanted(kind).each():
        if not gates_box.inside(polygon.bbox()):
            continue
        width = loop_width(polygon)
        frame = db.Region(polygon.bbox()) - db.Region(polygon.bbox().enlarged(-width, -width))
        gaps = open_places(frame, db.Region(polygon), width)
        problems.append(
            f"the {name} at {cell.box(polygon.bbox())}: {tie} is not a closed loop, open at {places(cell, gaps)}"
        )
    return problems or [f"has no {name}: no {tie} encloses its devices at {cell.box(gates_box)}"]


def check_rings(cell, required):
    """Finds the closed tie loops, holds each to Metal1 and contacts, and the required one to the gates."""
    problems, found = [], []
    loops = [p for p in cell.ties.each() if p.holes() > 0]
    for polygon in loops:
        kind = ring_kind(cell, polygon)
        if kind is None:
            continue
        found.append(kind)
        problems.extend(check_ring_metal(cell, kind, polygon))

    if required == "none":
        return problems, found

    # hold the ring that encloses the most gates to all of them
    rings = [p for p in cell.implanted(required).each() if p.holes() > 0]
    best = max(rings, key=lambda p: enclosed_by(p, cell.gates).count(), default=None)
    if best is None or enclosed_by(best, cell.gates).count() == 0:
        problems.extend(diagnose_missing_ring(cell, required))
        return problems, found
    inside = enclosed_by(best, cell.gates)
    for device in cell.devices.each():
        if not ((db.Region(device) & cell.gates) - inside).is_empty():
            problems.append(
                f"the device at {device_centre(cell, device)} lies outside the {RING_NAMES[required]} "
                f"at {cell.box(best.bbox())}"
            )
    return problems, found


class Nets:
    """Nets of diffusion, ties, poly and Metal1 joined through contacts."""

    def __init__(self, cell):
        self.cell = cell
        self.diffusion = (cell.devices - cell.poly).merged()
        self.l2n = db.LayoutToNetlist(cell.name, cell.dbu)
        layers = {
            "diffusion": self.diffusion,
            "ties": cell.ties,
            "poly": cell.poly,
            "cont": cell.cont,
            "metal": cell.metal,
        }
        for name, region in layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        for lower in (self.diffusion, cell.ties, cell.poly):
            self.l2n.connect(lower, cell.cont)
        self.l2n.connect(cell.cont, cell.metal)
        self.l2n.extract_netlist()

    def at(self, region, polygon):
        net = self.l2n.probe_net(region, inside_point(polygon))
        if net is None:
            raise CheckError(f"no net found at {self.cell.point(inside_point(polygon))}")
        return net.cluster_id

    def bulk(self, in_nwell):
        """Nets of the ties in the substrate or in NWell."""
        ties = (self.cell.ties & self.cell.nwell) if in_nwell else (self.cell.ties - self.cell.nwell)
        return {self.at(self.cell.ties, p) for p in ties.merged().each()}

    def terminals(self, device):
        """Source, drain and gate nets of a device, regions named from the left."""
        found = []
        regions = sorted((db.Region(device) & self.diffusion).each(), key=lambda p: p.bbox().left)
        for k, region in enumerate(regions):
            found.append(("source" if k % 2 == 0 else "drain", self.at(self.diffusion, region)))
        for gate in (db.Region(device) & self.cell.poly).each():
            found.append(("gate", self.at(self.cell.poly, gate)))
        return found


def judge_dummy(nets, bulk, device):
    """None for a dummy, else the reason it is not one."""
    terminals = nets.terminals(device)
    if not bulk:
        return "no tie lies in its well, so it has no bulk net"
    off = []
    for name, net in terminals:
        if net not in bulk and name not in off:
            off.append(name)
    if off:
        listed = ", ".join(off[:-1]) + (" and " if len(off) > 1 else "") + off[-1]
        return f"its {listed} {'is' if len(off) == 1 else 'are'} not on the bulk net"
    if len({net for _, net in terminals}) > 1:
        return "its terminals lie on separate tie nets"
    return None


def check_rows(cell):
    """Holds each row's end devices to dummies and every other device to a non-dummy, passing a row of dummies alone."""
    nets = Nets(cell)
    bulk = {True: nets.bulk(True), False: nets.bulk(False)}

    # group devices by the y band of their diffusion
    devices = sorted(cell.devices.each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    rows, top = [], None
    for device in devices:
        box = device.bbox()
        if rows and box.bottom < top:
            rows[-1].append(device)
            top = max(top, box.top)
        else:
            rows.append([device])
            top = box.top

    problems, dummies = [], 0
    for row in rows:
        row.sort(key=lambda p: (p.bbox().center().x, p.bbox().bottom))
        band = cell.um(min(p.bbox().bottom for p in row))
        reasons = []
        for device in row:
            in_nwell = not db.Region(device).inside(cell.nwell).is_empty()
            reasons.append(judge_dummy(nets, bulk[in_nwell], device))

        # accept a row of dummies alone as a dummy row
        if all(reason is None for reason in reasons):
            dummies += len(row)
            continue

        for k, (device, reason) in enumerate(zip(row, reasons)):
            ends = [side for side, index in (("left", 0), ("right", len(row) - 1)) if k == index]
            place = device_centre(cell, device)
            if ends and reason:
                problems.append(
                    f"the {' and '.join(ends)} end device of the row at y = {band} um, at {place}, "
                    f"is not a dummy: {reason}"
                )
            elif not ends and reason is None:
                problems.append(f"the device at {place} in the row at y = {band} um is a dummy but not at a row end")
            dummies += reason is None
    return problems, rows, dummies


def check(path, required):
    """Problems of one GDS file, or its summary."""
    cell = Cell(path)

    # judge a capacitor array: it holds no MOS device, so it has no ring to require and no row to close
    if cell.gates.is_empty():
        units = f"{cell.mim.count()} MIM {'unit' if cell.mim.count() == 1 else 'units'}"
        if required != "none":
            return cell.name, [f"holds no MOS device for {ARTICLES[required]} {RING_NAMES[required]} to enclose, only {units}"], ""
        problems, found = check_rings(cell, required)
        rings = ", ".join(RING_NAMES[k] for k in found) or "none"
        return cell.name, problems, f"rings: {rings}; no MOS device; {units}"

    problems, found = check_rings(cell, required)
    row_problems, rows, dummies = check_rows(cell)
    problems.extend(row_problems)
    counts = ", ".join(str(len(row)) for row in rows)
    rings = ", ".join(RING_NAMES[k] for k in found) or "none"
    summary = (
        f"rings: {rings}; {len(rows)} {'row' if len(rows) == 1 else 'rows'} ({counts} devices); "
        f"{dummies} dummies"
    )
    if not cell.mim.is_empty():
        summary += f"; {cell.mim.count()} MIM units"
    return cell.name, problems, summary


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"ring_check: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(description="Check guard rings and row end dummies in GDS files.")
    parser.add_argument("--ring", required=True, choices=RING_KINDS, help="the ring that every cell must have")
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    args = parser.parse_args(argv)

    failed = 0
    for path in args.gds:
        try:
            name, problems, summary = check(path, args.ring)
        except CheckError as error:
            name, problems = Path(path).stem, [f"cannot be checked: {error}"]
        except Exception as error:  # a crash must fail the cell, never pass it
            name, problems = Path(path).stem, [f"cannot be checked: {type(error).__name__}: {error}"]
        if problems:
            failed += 1
            for problem in problems:
                print(f"{name}: FAIL: {problem}")
        else:
            print(f"{name}: pass; {summary}")
    print(f"ring_check: {len(args.gds) - failed} of {len(args.gds)} cells pass (ring required: {args.ring})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

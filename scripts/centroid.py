#!/usr/bin/env python3
"""Centroids of matched devices"""

import argparse
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gds_file import read_layout

# kit layers as GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)

# Conductors of a gate net from the poly up, each joined to the next. Activ stays out: a contact
# on Activ joins a source or drain, and Activ under the gate would join the gate to both.
STACK = (
    ("GatPoly", GATPOLY),
    ("Cont", CONT),
    ("Metal1", METAL1),
    ("Via1", VIA1),
    ("Metal2", METAL2),
    ("Via2", VIA2),
    ("Metal3", METAL3),
)

# port labels as text on each metal's text datatype
TEXT_DATATYPE = 25
LABELLED = ("Metal1", "Metal2", "Metal3")

DEFAULT_MAX_NM = 1.0
NET_NAME = re.compile(r"[A-Za-z0-9_]+")

# most cell names listed in one message
MAX_NAMES = 8


class MeasureError(Exception):
    """A cell that cannot be measured."""


def read_cell(path, name):
    """The layout of a GDS file and its named cell, or its one top cell."""
    path = Path(path)
    layout = read_layout(path, MeasureError)

    # pick the named cell or the one top cell
    if name is not None:
        if not layout.has_cell(name):
            names = sorted(cell.name for cell in layout.each_cell())
            listed = ", ".join(names[:MAX_NAMES]) + (" and more" if len(names) > MAX_NAMES else "")
            raise MeasureError(f"{path} holds no cell named {name} (it holds {listed or 'no cell'})")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if not tops:
        raise MeasureError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise MeasureError(f"{path} has {len(tops)} top cells ({names}), so the cell is ambiguous; name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


class Gates:
    """Gate areas of one cell and the nets of its gate conductors."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.dbu = layout.dbu
        self.nm = Fraction(repr(layout.dbu)) * 1000
        self.activ = region(layout, cell, ACTIV)
        self.layers = {name: region(layout, cell, layer) for name, layer in STACK}
        self.areas = self.layers["GatPoly"] & self.activ
        if self.areas.is_empty():
            raise MeasureError(f"cell {cell.name} holds no gate area (GatPoly over Activ)")
        self.labels = self.read_labels(layout, cell)

        # join the conductors
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, _ in STACK:
            self.l2n.register(self.layers[name], name)
            self.l2n.connect(self.layers[name])
        for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def read_labels(self, layout, cell):
        """Texts of the cell itself on each metal's text datatype, by string."""
        labels = {}
        for name in LABELLED:
            number = dict(STACK)[name][0]
            index = layout.find_layer(number, TEXT_DATATYPE)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string, []).append((name, db.Point(text.x, text.y)))
        return labels

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def net_of(self, name):
        """The one net that the port labels of a name lie on."""
        spots = self.labels.get(name)
        if not spots:
            raise MeasureError(f"cell {self.cell.name} has no port label {name} on {', '.join(LABELLED)} text")

        # Probe a label only where its own metal lies, and hold the probe to that metal. The probe
        # also finds shapes of the layers joined to the metal, such as a via beside it.
        nets = {}
        for metal, at in spots:
            spot = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
            if self.layers[metal].interacting(spot).is_empty():
                raise MeasureError(f"the label {name} at {self.point(at)} lies on no {metal} shape")
            net = self.l2n.probe_net(self.layers[metal], at)
            if net is None or self.l2n.shapes_of_net(net, self.layers[metal], True).interacting(spot).is_empty():
                raise MeasureError(f"the label {name} at {self.point(at)} cannot be traced to the net of its {metal} shape")
            nets.setdefault(net.cluster_id, (net, at))
        if len(nets) > 1:
            places = ", ".join(self.point(at) for _, at in nets.values())
            raise MeasureError(f"the label {name} names {len(nets)} separate nets, at {places}")
        return next(iter(nets.values()))[0]

    def device(self, name):
        """Gate areas whose GatPoly lies on the named net."""
        net = self.net_of(name)
        poly = self.l2n.shapes_of_net(net, self.layers["GatPoly"], True)
        areas = (poly & self.activ).merged()
        if areas.is_empty():
            raise MeasureError(f"the gate net {name} reaches no gate area (GatPoly over Activ), so its device is missing")
        return net, areas


def centroid(areas):
    """Area-weighted centroid of a region and its area, exact in database units."""
    area2, moment_x6, moment_y6 = 0, 0, 0

    # sum shoelace moments over convex pieces, each taken counter-clockwise
    for polygon in areas.each():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            piece_area2, piece_x6, piece_y6 = 0, 0, 0
            for k, start in enumerate(points):
                end = points[(k + 1) % len(points)]
                cross = start.x * end.y - end.x * start.y
                piece_area2 += cross
                piece_x6 += (start.x + end.x) * cross
                piece_y6 += (start.y + end.y) * cross
            if piece_area2 < 0:
                piece_area2, piece_x6, piece_y6 = -piece_area2, -piece_x6, -piece_y6
            area2 += piece_area2
            moment_x6 += piece_x6
            moment_y6 += piece_y6

    return Fraction(moment_x6, 3 * area2), Fraction(moment_y6, 3 * area2), Fraction(area2, 2)


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def measure(path, pairs, cell_name):
    """Centroids of every named device, each pair's distance and the spread of the pairs' midpoints, in nm."""
    layout, cell = read_cell(path, cell_name)
    gates = Gates(layout, cell)
    labels = sum(map(len, gates.labels.values()))
    print(f"centroid: cell {cell.name}, {plural(gates.areas.count(), 'gate area')}, {plural(labels, 'label')}")

    # find each device on its own net
    centres, owners = {}, {}
    for name in [name for pair in pairs for name in pair]:
        net, areas = gates.device(name)
        if net.cluster_id in owners:
            raise MeasureError(f"the labels {owners[net.cluster_id]} and {name} lie on one net")
        owners[net.cluster_id] = name
        x, y, area = centroid(areas)
        centres[name] = (x * gates.nm, y * gates.nm)
        print(
            f"centroid: {name}: {plural(areas.count(), 'gate area')}, {float(area * gates.nm**2) / 1e6:.4f} um2, "
            f"centroid at ({float(centres[name][0]):.3f}, {float(centres[name][1]):.3f}) nm"
        )

    # measure each pair and the spread of their midpoints
    figures = {}
    midpoints = []
    for first, second in pairs:
        figures[f"distance_{first}_{second}_nm"] = distance(centres[first], centres[second])
        midpoints.append(tuple((one + other) / 2 for one, other in zip(centres[first], centres[second])))
    spreads = [distance(midpoints[i], midpoints[j]) for i in range(len(midpoints)) for j in range(i + 1, len(midpoints))]
    figures["spread_nm"] = max(spreads, default=0.0)
    return cell.name, figures


def net_pair(text):
    names = text.split(":")
    if len(names) != 2 or not all(NET_NAME.fullmatch(name) for name in names):
        raise argparse.ArgumentTypeError(
            f"{text!r} is not two gate net names of letters, digits and underscores joined by one colon, such as G1P:G1N"
        )
    if names[0] == names[1]:
        raise argparse.ArgumentTypeError(f"{text!r} names one net twice")
    return tuple(names)


def limit(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite distance of zero or more")
    return value


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"centroid: FAIL: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(description="Measure the centroids of matched devices in a GDS file, found by their gate nets.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--pair", action="append", type=net_pair, required=True, metavar="GP:GN",
                        help="the gate nets of a matched pair, repeated for each pair")
    parser.add_argument("--cell", help="the cell to measure, by default the one top cell")
    parser.add_argument("--max-nm", type=limit, default=DEFAULT_MAX_NM,
                        help=f"the largest distance and spread that pass, in nm (default {DEFAULT_MAX_NM:g})")
    args = parser.parse_args(argv)

    # refuse a net named in two places
    names = [name for pair in args.pair for name in pair]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        parser.error(f"--pair names {', '.join(repeated)} more than once")

    print(f"centroid: measuring {args.gds}, pairs {' '.join(':'.join(pair) for pair in args.pair)}")
    try:
        name, figures = measure(args.gds, args.pair, args.cell)
    except MeasureError as error:
        print(f"centroid: FAIL: cannot be measured: {error}")
        return 1
    except Exception as error:  # a crash must fail the measurement, never pass it
        print(f"centroid: FAIL: cannot be measured: {type(error).__name__}: {error}")
        return 1

    # report every figure, then hold each to the limit
    for figure, value in figures.items():
        print(f"{figure} = {value:.3f}")
    over = [figure for figure, value in figures.items() if value > args.max_nm]
    for figure in over:
        print(f"centroid: FAIL: {name}: {figure} = {figures[figure]:.3f} exceeds {args.max_nm:g} nm")
    if not over:
        print(f"centroid: {name}: pass; every distance and the spread within {args.max_nm:g} nm")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())

"""Tests of the centroid measurement"""

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

MEASURE = Path(__file__).resolve().with_name("centroid.py")

# kit layers as GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

# frame of the test cells in nm
TRACK0 = 5000
TRACK_PITCH = 800
WIRE = 300
VIA = 200
CONTACT = 160
HEAD = 600
SLOT = 1500
ROW_GAP = 500
GATE_L = 500
GATE_W = 1000
PAIRS = (("G1P", "G1N"), ("G2P", "G2N"), ("G3P", "G3N"))


class Sketch:
    """A test cell of gate rectangles, each joined to its net's tracks.

    Every net has a Metal2 track above the gates and one below, joined by a Metal3 column on the
    right through Via2. A gate above the x axis reaches its net's upper track through a contact on
    its poly head, a Metal1 column and Via1; a gate below it reaches the lower track.
    """

    def __init__(self, nets, name="array"):
        self.name = name
        self.other_cells = []
        self.nets = list(nets)
        self.gates = []
        self.strips = []
        self.labels = {net: "metal1" for net in self.nets}
        self.extra_labels = []
        self.extra_boxes = []
        self.without_via2 = set()

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def text(self, kind, string, x, y):
        self.cell.shapes(self.layout.layer(*TEXTS[kind])).insert(db.Text(string, x, y))

    def gate(self, net, x0, y0, x1, y1):
        self.gates.append((net, x0, y0, x1, y1))

    def track_y(self, net):
        return TRACK0 + self.nets.index(net) * TRACK_PITCH

    def draw(self, path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)
        for name in self.other_cells:
            self.layout.create_cell(name)

        # draw each net's tracks and the column that joins them
        left = min(g[1] for g in self.gates) - 2000
        right = max(g[3] for g in self.gates) + 2000
        for k, net in enumerate(self.nets):
            y, column = self.track_y(net), right + k * TRACK_PITCH
            for side in (1, -1):
                self.box(METAL2, left, side * y - WIRE // 2, column + WIRE // 2, side * y + WIRE // 2)
                if (net, side) not in self.without_via2:
                    self.box(VIA2, column - VIA // 2, side * y - VIA // 2, column + VIA // 2, side * y + VIA // 2)
            self.box(METAL3, column - WIRE // 2, -y - WIRE // 2, column + WIRE // 2, y + WIRE // 2)
            if self.labels[net] == "metal2":
                self.text("metal2", net, left + 200, y)
            elif self.labels[net] == "metal3":
                self.text("metal3", net, column, 0)

        # draw the gates with their heads and columns to the tracks
        labelled = set()
        for net, x0, y0, x1, y1 in self.gates:
            up = y0 + y1 >= 0
            cx, track = (x0 + x1) // 2, self.track_y(net)
            self.box(ACTIV, x0 - 300, y0, x1 + 300, y1)
            if up:
                self.box(GATPOLY, x0, y0 - 200, x1, y1 + HEAD)
                head, wire = y1 + 400, (y1 + 250, track + WIRE // 2)
                via = track
            else:
                self.box(GATPOLY, x0, y0 - HEAD, x1, y1 + 200)
                head, wire = y0 - 400, (-track - WIRE // 2, y0 - 250)
                via = -track
            self.box(CONT, cx - CONTACT // 2, head - CONTACT // 2, cx + CONTACT // 2, head + CONTACT // 2)
            self.box(METAL1, cx - WIRE // 2, wire[0], cx + WIRE // 2, wire[1])
            self.box(VIA1, cx - VIA // 2, via - VIA // 2, cx + VIA // 2, via + VIA // 2)
            if self.labels[net] == "metal1" and net not in labelled:
                self.text("metal1", net, cx, head)
                labelled.add(net)

        # share the diffusion of each row
        for x0, y0, x1, y1 in self.strips:
            self.box(ACTIV, x0, y0, x1, y1)
        for layer, *corners in self.extra_boxes:
            self.box(layer, *corners)
        for kind, string, x, y in self.extra_labels:
            self.text(kind, string, x, y)
        self.layout.write(str(path))
        return path


def common_centroid(pairs=PAIRS, moves=None, strips=True):
    """Each device in two halves, point-symmetric about the origin, with optional moves of gates in nm.

    The upper row holds 1P 1N 2P 2N 3P 3N from the left and the lower row the same mirrored
    through the origin. A move maps (net, row) to an x shift, with row +1 or -1.
    """
    moves = moves or {}
    nets = [net for pair in pairs for net in pair]
    sketch = Sketch(nets)
    for k, net in enumerate(nets):
        cx = (2 * k - (len(nets) - 1)) * SLOT // 2
        for side in (1, -1):
            x = side * cx + moves.get((net, side), 0)
            y0, y1 = (ROW_GAP, ROW_GAP + GATE_W) if side == 1 else (-ROW_GAP - GATE_W, -ROW_GAP)
            sketch.gate(net, x - GATE_L // 2, y0, x + GATE_L // 2, y1)
    if strips:
        half = len(nets) * SLOT // 2 + 500
        sketch.strips = [(-half, ROW_GAP, half, ROW_GAP + GATE_W), (-half, -ROW_GAP - GATE_W, half, -ROW_GAP)]
    return sketch


def expected_centroid(sketch, net):
    """Area-weighted centroid of a net's gate rectangles, in nm."""
    rects = [g[1:] for g in sketch.gates if g[0] == net]
    areas = [(x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects]
    x = sum(area * (x0 + x1) / 2 for area, (x0, y0, x1, y1) in zip(areas, rects)) / sum(areas)
    y = sum(area * (y0 + y1) / 2 for area, (x0, y0, x1, y1) in zip(areas, rects)) / sum(areas)
    return x, y


def run(path, *args):
    command = [sys.executable, str(MEASURE), str(path), *args]
    print("running", " ".join(command[2:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def pair_args(pairs=PAIRS):
    return [arg for pair in pairs for arg in ("--pair", ":".join(pair))]


def figures(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+)$", result.stdout, re.M)}


def centroids(result):
    found = re.findall(r"^centroid: (\w+): (\d+) gate areas?, [\d.]+ um2, centroid at \((-?[\d.]+), (-?[\d.]+)\) nm$",
                       result.stdout, re.M)
    return {name: (int(count), float(x), float(y)) for name, count, x, y in found}


def fails_with(result, *texts):
    assert result.returncode == 1, result.stdout
    output = result.stdout + result.stderr
    for text in texts:
        assert text in output, f"'{text}' not in:\n{output}"


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_unequal_gate_areas_are_weighted_by_area(tmp_path, order):
    widths = {"GA": (1000, 3000), "GB": (2000, 1500)}
    if order == "large first":
        widths = {net: (lower, upper) for net, (upper, lower) in widths.items()}

    # two devices of unequal areas, each of two unequal halves
    sketch = Sketch(["GA", "GB"])
    sketch.gate("GA", -2500, ROW_GAP, -2000, ROW_GAP + widths["GA"][0])
    sketch.gate("GA", 2000, -ROW_GAP - widths["GA"][1], 2500, -ROW_GAP)
    sketch.gate("GB", 500, ROW_GAP, 1000, ROW_GAP + widths["GB"][0])
    sketch.gate("GB", -1000, -ROW_GAP - widths["GB"][1], -500, -ROW_GAP)
    result = run(sketch.draw(tmp_path / "unequal.gds"), "--pair", "GA:GB")

    # compare with the centroids from the rectangles
    expected = {net: expected_centroid(sketch, net) for net in ("GA", "GB")}
    found = centroids(result)
    for net, (x, y) in expected.items():
        assert found[net][0] == 2
        assert abs(found[net][1] - x) < 0.001 and abs(found[net][2] - y) < 0.001, (net, found[net], x, y)
    distance = math.dist(expected["GA"], expected["GB"])
    assert abs(figures(result)["distance_GA_GB_nm"] - distance) < 0.001
    fails_with(result, "distance_GA_GB_nm", "exceeds 1 nm")

    # the halves' plain mean lies elsewhere, so the weighting is seen
    for net in ("GA", "GB"):
        plain = [(x0 + x1) / 2 for name, x0, y0, x1, y1 in sketch.gates if name == net]
        assert abs(sum(plain) / 2 - expected[net][0]) > 100


def test_point_symmetric_pattern_reads_zero(tmp_path):
    result = run(common_centroid().draw(tmp_path / "symmetric.gds"), *pair_args())
    assert result.returncode == 0, result.stdout
    assert figures(result) == {
        "distance_G1P_G1N_nm": 0.0,
        "distance_G2P_G2N_nm": 0.0,
        "distance_G3P_G3N_nm": 0.0,
        "spread_nm": 0.0,
    }
    assert all(count == 2 for count, _, _ in centroids(result).values())
    assert "pass; every distance and the spread within 1 nm" in result.stdout


def test_half_moved_5nm_is_reported_and_fails(tmp_path):
    sketch = common_centroid(moves={("G2P", 1): 5})
    path = sketch.draw(tmp_path / "moved.gds")

    # the device moves by its moved half's share of its area
    shift = 5 * (GATE_L * GATE_W) / (2 * GATE_L * GATE_W)
    result = run(path, *pair_args())
    found = figures(result)
    assert abs(found["distance_G2P_G2N_nm"] - shift) < 0.001, found
    assert abs(found["spread_nm"] - shift / 2) < 0.001, found
    assert found["distance_G1P_G1N_nm"] == 0.0 and found["distance_G3P_G3N_nm"] == 0.0
    fails_with(result, "distance_G2P_G2N_nm = 2.500 exceeds 1 nm")

    # hold the distance to a limit at it and just below it
    assert run(path, *pair_args(), "--max-nm", "2.5").returncode == 0
    fails_with(run(path, *pair_args(), "--max-nm", "2.499"), "distance_G2P_G2N_nm = 2.500 exceeds 2.499 nm")


@pytest.mark.parametrize("shifts, spread", [((0, 0, 10), 10), ((0, 5, 15), 15), ((0, 15, 5), 15), ((12, 0, 4), 12)])
def test_spread_is_the_largest_distance_between_midpoints(tmp_path, shifts, spread):
    moves = {}
    for (positive, negative), shift in zip(PAIRS, shifts):
        for net in (positive, negative):
            moves[(net, 1)] = moves[(net, -1)] = shift
    path = common_centroid(moves=moves).draw(tmp_path / "spread.gds")

    # every pair keeps its own centroid and only the midpoints part
    result = run(path, *pair_args())
    found = figures(result)
    assert [found[f"distance_{positive}_{negative}_nm"] for positive, negative in PAIRS] == [0.0, 0.0, 0.0]
    assert found["spread_nm"] == spread, found
    fails_with(result, f"spread_nm = {spread:.3f} exceeds 1 nm")

    # hold the spread to a limit at it and just below it
    assert run(path, *pair_args(), "--max-nm", str(spread)).returncode == 0
    fails_with(run(path, *pair_args(), "--max-nm", str(spread - 0.001)), "spread_nm")


@pytest.mark.parametrize("label", ["metal2", "metal3"])
def test_gate_joined_to_its_label_through_upper_vias(tmp_path, label):
    # each lower half reaches the upper track only through Via2, Metal3 and Via2
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.labels = {"G1P": label, "G1N": "metal1"}
    result = run(sketch.draw(tmp_path / "joined.gds"), "--pair", "G1P:G1N")
    assert result.returncode == 0, result.stdout
    assert centroids(result)["G1P"] == (2, 0.0, 0.0)
    assert figures(result)["distance_G1P_G1N_nm"] == 0.0

    # without the upper Via2 the lower half of G1N leaves its net
    sketch.without_via2 = {("G1N", 1)}
    result = run(sketch.draw(tmp_path / "cut.gds"), "--pair", "G1P:G1N")
    upper = next(g for g in sketch.gates if g[0] == "G1N" and g[2] > 0)
    assert centroids(result)["G1N"] == (1, (upper[1] + upper[3]) / 2, (upper[2] + upper[4]) / 2)
    fails_with(result, "distance_G1P_G1N_nm")


def test_label_on_metal3_alone_reaches_both_halves(tmp_path):
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.labels = {"G1P": "metal3", "G1N": "metal3"}
    result = run(sketch.draw(tmp_path / "metal3.gds"), "--pair", "G1P:G1N")
    assert result.returncode == 0, result.stdout
    assert centroids(result) == {"G1P": (2, 0.0, 0.0), "G1N": (2, 0.0, 0.0)}


def diode_beside_dummy(sketch, net):
    """Joins the drain of a net's upper gate to its gate, and its source to a dummy on its left."""
    _, x0, y0, x1, y1 = next(g for g in sketch.gates if g[0] == net and g[2] > 0)
    cx, mid, strap = (x0 + x1) // 2, (y0 + y1) // 2, (y1 + 250, y1 + 550)
    boxes = []

    # join the drain to the gate's own Metal1 column
    boxes.append((CONT, x1 + 110, mid - 80, x1 + 270, mid + 80))
    boxes.append((METAL1, x1 + 40, mid - 150, x1 + 340, y1 + 400))
    boxes.append((METAL1, cx - WIRE // 2, y1 + 250, x1 + 340, y1 + 400))

    # draw the dummy with its own diffusion, its poly head under the strap
    dummy_x0, dummy_x1 = x0 - 1500, x1 - 1500
    boxes.append((ACTIV, dummy_x0 - 300, y0, dummy_x1 + 300, y1))
    boxes.append((GATPOLY, dummy_x0, y0 - 200, dummy_x1, y1 + HEAD))
    boxes.append((CONT, (dummy_x0 + dummy_x1) // 2 - 80, y1 + 320, (dummy_x0 + dummy_x1) // 2 + 80, y1 + 480))

    # tie the source and the dummy's terminals to one strap
    for left in (x0 - 340, dummy_x0 - 340, dummy_x1 + 40):
        boxes.append((CONT, left + 70, mid - 80, left + 230, mid + 80))
        boxes.append((METAL1, left, mid - 150, left + 300, strap[1]))
    boxes.append((METAL1, dummy_x0 - 340, strap[0], x0 - 40, strap[1]))
    sketch.extra_boxes.extend(boxes)


def test_diode_connected_device_keeps_only_its_own_gates(tmp_path):
    # the drain contact joins the gate net; its diffusion must not carry it on to the dummy's gate
    sketch = common_centroid(pairs=(("GA", "GB"),), strips=False)
    diode_beside_dummy(sketch, "GA")
    result = run(sketch.draw(tmp_path / "diode.gds"), "--pair", "GA:GB")
    assert result.returncode == 0, result.stdout
    assert centroids(result) == {"GA": (2, 0.0, 0.0), "GB": (2, 0.0, 0.0)}
    assert "cell array, 5 gate areas" in result.stdout


def test_cell_without_upper_metals_is_measured(tmp_path):
    # two single gates, each labelled on its own Metal1 pad, and no via or upper metal at all
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plain")
    for net, x0, width in (("GA", -2000, 1000), ("GB", 1000, 2000)):
        shapes = {layer: cell.shapes(layout.layer(*layer)) for layer in (ACTIV, GATPOLY, CONT, METAL1, TEXTS["metal1"])}
        shapes[ACTIV].insert(db.Box(x0 - 300, 0, x0 + 800, width))
        shapes[GATPOLY].insert(db.Box(x0, -200, x0 + 500, width + HEAD))
        shapes[CONT].insert(db.Box(x0 + 170, width + 320, x0 + 330, width + 480))
        shapes[METAL1].insert(db.Box(x0 + 100, width + 250, x0 + 400, width + 550))
        shapes[TEXTS["metal1"]].insert(db.Text(net, x0 + 250, width + 400))
    layout.write(str(tmp_path / "plain.gds"))

    result = run(tmp_path / "plain.gds", "--pair", "GA:GB", "--max-nm", "5000")
    assert result.returncode == 0, result.stdout
    assert centroids(result) == {"GA": (1, -1750.0, 500.0), "GB": (1, 1250.0, 1000.0)}
    assert abs(figures(result)["distance_GA_GB_nm"] - math.hypot(3000, 500)) < 0.001


def test_device_without_its_label_fails(tmp_path):
    sketch = common_centroid()
    sketch.labels["G2N"] = None
    fails_with(run(sketch.draw(tmp_path / "unlabelled.gds"), *pair_args()), "has no port label G2N")


def test_label_on_a_net_without_gates_fails(tmp_path):
    # G3N's track and label remain, its gates are gone
    sketch = common_centroid()
    sketch.labels["G3N"] = "metal2"
    sketch.gates = [g for g in sketch.gates if g[0] != "G3N"]
    fails_with(run(sketch.draw(tmp_path / "no_device.gds"), *pair_args()),
               "the gate net G3N reaches no gate area", "device is missing")


def test_label_naming_two_nets_fails(tmp_path):
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.extra_labels = [("metal2", "G1P", -2000, -sketch.track_y("G1N"))]
    fails_with(run(sketch.draw(tmp_path / "two_nets.gds"), "--pair", "G1P:G1N"), "the label G1P names 2 separate nets")


def test_two_names_on_one_net_fail(tmp_path):
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.labels["G1N"] = None
    sketch.extra_labels = [("metal2", "G1N", -2000, sketch.track_y("G1P"))]
    fails_with(run(sketch.draw(tmp_path / "one_net.gds"), "--pair", "G1P:G1N"), "the labels G1P and G1N lie on one net")


def test_label_off_its_metal_fails(tmp_path):
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.extra_labels = [("metal1", "G1N", 90000, 90000)]
    fails_with(run(sketch.draw(tmp_path / "stray.gds"), "--pair", "G1P:G1N"),
               "the label G1N at (90.000, 90.000) um lies on no Metal1 shape")


def test_label_on_a_via_without_its_metal_fails(tmp_path):
    # a Via1 on G1N's Metal1 column, with no Metal2 over it, under a Metal2 label
    sketch = common_centroid(pairs=PAIRS[:1])
    _, x0, _, x1, _ = next(g for g in sketch.gates if g[0] == "G1N" and g[2] > 0)
    cx = (x0 + x1) // 2
    sketch.extra_boxes = [(VIA1, cx - VIA // 2, 3000 - VIA // 2, cx + VIA // 2, 3000 + VIA // 2)]
    sketch.extra_labels = [("metal2", "G1N", cx, 3000)]
    fails_with(run(sketch.draw(tmp_path / "via.gds"), "--pair", "G1P:G1N"),
               "the label G1N at (0.750, 3.000) um lies on no Metal2 shape")


@pytest.mark.parametrize("pair", ["G1P", "G1P:", ":G1N", "G1P:G1N:G2P", "G1P G1N", "G1P:G1P", "G1P;G1N", ""])
def test_garbled_pair_fails(tmp_path, pair):
    path = common_centroid().draw(tmp_path / "symmetric.gds")
    fails_with(run(path, "--pair", pair), "centroid: FAIL: argument --pair")


@pytest.mark.parametrize("args, message", [
    ([], "the following arguments are required: --pair"),
    (["--pair", "G1P:G1N", "--pair", "G1N:G2P"], "--pair names G1N more than once"),
    (["--pair", "G1P:G1N", "--max-nm", "one"], "'one' is not a number"),
    (["--pair", "G1P:G1N", "--max-nm", "-1"], "not a finite distance"),
    (["--pair", "G1P:G1N", "--max-nm", "nan"], "not a finite distance"),
])
def test_garbled_arguments_fail(tmp_path, args, message):
    path = common_centroid().draw(tmp_path / "symmetric.gds")
    fails_with(run(path, *args), message)


def test_unreadable_file_fails(tmp_path):
    fails_with(run(tmp_path / "absent.gds", "--pair", "G1P:G1N"), "absent.gds does not exist")
    (tmp_path / "empty.gds").write_bytes(b"")
    fails_with(run(tmp_path / "empty.gds", "--pair", "G1P:G1N"), "empty.gds is empty")
    (tmp_path / "text.gds").write_text("not a layout\n")
    fails_with(run(tmp_path / "text.gds", "--pair", "G1P:G1N"), "is not a GDS file")

    # cut a good file short
    whole = common_centroid().draw(tmp_path / "whole.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[: len(whole) // 2])
    fails_with(run(tmp_path / "cut.gds", "--pair", "G1P:G1N"), "cut.gds cannot be read as GDS")


def test_missing_or_ambiguous_cell_fails(tmp_path):
    sketch = common_centroid(pairs=PAIRS[:1])
    sketch.other_cells = ["other"]
    path = sketch.draw(tmp_path / "two_tops.gds")
    fails_with(run(path, "--pair", "G1P:G1N"), "has 2 top cells (array, other), so the cell is ambiguous")
    fails_with(run(path, "--pair", "G1P:G1N", "--cell", "ddpair"), "holds no cell named ddpair")
    result = run(path, "--pair", "G1P:G1N", "--cell", "array")
    assert result.returncode == 0 and "centroid: array: pass" in result.stdout, result.stdout
    fails_with(run(path, "--pair", "G1P:G1N", "--cell", "other"), "cell other holds no gate area")

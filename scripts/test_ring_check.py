"""Tests of the guard ring and dummy check"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = Path(__file__).resolve().with_name("ring_check.py")
AMMLAY = ROOT / "target" / "release" / "ammlay"

# kit layers as GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

# frame of the test tiles in nm
SLOT_X0 = 760
SLOT_PITCH = 3000
ROW_Y0 = 1500
ROW_PITCH = 4000
SPINE = 260
RING_WIDTH = 500
RING_CLEARANCE = 600
CONTACT = 160
CONTACT_PITCH = 340
SIDES = ("bottom", "top", "left", "right")


class Tile:
    """A test cell drawn from a short description.

    Each row is a string of slots from the left: D is a dummy tied to its spine, G a dummy whose
    gate is left untied, I a dummy tied down to the row's tie strip, U a unit and '.' an empty slot.
    """

    def __init__(self, rows, well="substrate", ring=None, strips=True, join_strips=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("tile")
        self.rows, self.well, self.ring = rows, well, ring
        self.strips, self.join_strips = strips, join_strips
        self.ring_parts = {side: {"activ", "implant", "cont", "metal"} for side in SIDES}
        self.ring_implant = True
        self.ring_rows = len(rows)
        self.bottom_gap = None
        self.decoys = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def slot_x(self, k):
        return SLOT_X0 + k * SLOT_PITCH

    def row_y(self, r):
        return ROW_Y0 + r * ROW_PITCH

    def device(self, x, y):
        self.box(ACTIV, x, y, x + 2000, y + 1000)
        self.box(GATPOLY, x + 800, y - 700, x + 1200, y + 1200)
        for cx, cy in ((x + 920, y - 620), (x + 250, y + 420), (x + 1590, y + 420)):
            self.box(CONT, cx, cy, cx + CONTACT, cy + CONTACT)
        for pad in ((x + 860, y - 680, x + 1140, y - 400), (x + 190, y + 360, x + 470, y + 640),
                    (x + 1530, y + 360, x + 1810, y + 640)):
            self.box(METAL1, *pad)
        if self.well == "nwell":
            self.box(PSD, x - 150, y - 150, x + 2150, y + 1150)

    def contacts(self, x0, y0, x1, y1, gap=None):
        """Contacts along the centre of a strip, with an optional empty stretch (start, length) in x."""
        horizontal = x1 - x0 >= y1 - y0
        start, end = (x0, x1) if horizontal else (y0, y1)
        across = ((y0 + y1) if horizontal else (x0 + x1)) // 2 - CONTACT // 2
        at, placed = start + 170, []
        while at + CONTACT <= end - 170:
            if gap and at + CONTACT > gap[0] and at < gap[0] + gap[1]:
                at = gap[0] + gap[1]
                continue
            placed.append(at)
            at += CONTACT_PITCH
        for a in placed:
            if horizontal:
                self.box(CONT, a, across, a + CONTACT, across + CONTACT)
            else:
                self.box(CONT, across, a, across + CONTACT, a + CONTACT)

    def tie_strip(self, x0, x1, y):
        self.box(ACTIV, x0, y, x1, y + 300)
        self.box(METAL1, x0, y + 40, x1, y + 260)
        if self.well == "substrate":
            self.box(PSD, x0 - 30, y - 30, x1 + 30, y + 330)
        self.contacts(x0, y, x1, y + 300)

    def draw(self, path):
        slots = max(len(row) for row in self.rows)
        right = self.slot_x(slots - 1) + 2000 + 500
        left_spine, right_spine = (0, SPINE), (right, right + SPINE)
        bottom, top = self.row_y(0) - 1300, self.row_y(len(self.rows) - 1) + 1200
        inner = (-RING_CLEARANCE, bottom - RING_CLEARANCE, right + SPINE + RING_CLEARANCE,
                 self.row_y(self.ring_rows - 1) + 1200 + RING_CLEARANCE)

        # draw rows of devices with their dummies' straps
        for r, row in enumerate(self.rows):
            y = self.row_y(r)
            for k, kind in enumerate(row):
                if kind == ".":
                    continue
                x = self.slot_x(k)
                self.device(x, y)
                if kind in "DG":
                    to_left = k == 0
                    from_x, to_x = (left_spine[0], x + 1810) if to_left else (x + 190, right_spine[1])
                    self.box(METAL1, from_x, y + 360, to_x, y + 640)
                    if kind == "D":
                        from_x, to_x = (left_spine[0], x + 1140) if to_left else (x + 860, right_spine[1])
                        self.box(METAL1, from_x, y - 680, to_x, y - 400)
                elif kind == "I":
                    self.box(METAL1, x + 860, y - 1260, x + 1140, y - 400)
                    for x0, x1 in ((x + 190, x + 470), (x + 1530, x + 1810)):
                        self.box(METAL1, x0, y - 1260, x1, y + 640)

        # join the spines to the tie strips and the ring
        if self.strips:
            for r in range(len(self.rows)):
                x0, x1 = (inner[0] - RING_WIDTH // 2, inner[2] + RING_WIDTH // 2) if self.join_strips else (0, right + SPINE)
                self.tie_strip(x0, x1, self.row_y(r) - 1300)
        spine_y = (bottom, top)
        if self.ring:
            spine_y = (inner[1] - 250, max(top, inner[3] + 250))
        for x0, x1 in (left_spine, right_spine):
            self.box(METAL1, x0, spine_y[0], x1, spine_y[1])
        if self.ring:
            self.draw_ring(inner)
        for decoy in self.decoys:
            self.draw_ring(decoy)

        # cover an N-well tile with its well
        if self.well == "nwell" or self.ring == "nwell":
            bbox = self.cell.bbox()
            self.box(NWELL, bbox.left - 1000, bbox.bottom - 1000, bbox.right + 1000, bbox.top + 1000)
        self.layout.write(str(path))
        return path

    def draw_ring(self, inner):
        ix0, iy0, ix1, iy1 = inner
        w = RING_WIDTH
        segments = {
            "bottom": (ix0 - w, iy0 - w, ix1 + w, iy0),
            "top": (ix0 - w, iy1, ix1 + w, iy1 + w),
            "left": (ix0 - w, iy0, ix0, iy1),
            "right": (ix1, iy0, ix1 + w, iy1),
        }
        for side, (x0, y0, x1, y1) in segments.items():
            parts = self.ring_parts[side]
            if "activ" in parts:
                self.box(ACTIV, x0, y0, x1, y1)
            if "metal" in parts:
                self.box(METAL1, x0, y0, x1, y1)
            if "cont" in parts:
                self.contacts(x0, y0, x1, y1, gap=self.bottom_gap if side == "bottom" else None)
            if "implant" in parts and self.ring == "substrate" and self.ring_implant:
                self.box(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)
            if self.ring == "nwell" and not self.ring_implant:
                self.box(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)


def run(ring, *paths):
    print(f"checking {', '.join(Path(p).name for p in paths)} with --ring {ring}")
    result = subprocess.run(
        [sys.executable, str(CHECK), "--ring", ring, *map(str, paths)], capture_output=True, text=True, timeout=120
    )
    print(result.stdout, result.stderr)
    return result


def fails_with(result, *texts):
    assert result.returncode == 1, result.stdout
    for text in texts:
        assert text in result.stdout, f"'{text}' not in:\n{result.stdout}"


def test_closed_substrate_ring_passes(tmp_path):
    result = run("substrate", Tile(["DUUD", "DUUD"], ring="substrate").draw(tmp_path / "ring.gds"))
    assert result.returncode == 0, result.stdout
    assert "tile: pass; rings: substrate ring; 2 rows (4, 4 devices); 4 dummies" in result.stdout


def test_closed_nwell_ring_passes(tmp_path):
    result = run("nwell", Tile(["DUD"], well="nwell", ring="nwell").draw(tmp_path / "ring.gds"))
    assert result.returncode == 0, result.stdout
    assert "tile: pass; rings: N-well ring; 1 row (3 devices); 2 dummies" in result.stdout


def test_ring_joined_to_its_strips_passes_and_fails_open(tmp_path):
    tile = Tile(["DUUD", "DUUD"], ring="substrate", join_strips=True)
    assert run("substrate", tile.draw(tmp_path / "joined.gds")).returncode == 0
    tile = Tile(["DUUD", "DUUD"], ring="substrate", join_strips=True)
    tile.ring_parts["left"] = set()
    fails_with(run("substrate", tile.draw(tmp_path / "open.gds")), "tie diffusion with pSD is not a closed loop")


def test_dummies_tied_through_the_ring_alone_pass(tmp_path):
    tile = Tile(["DUUUD"], ring="substrate", strips=False)
    result = run("substrate", tile.draw(tmp_path / "ring_only.gds"))
    assert result.returncode == 0 and "2 dummies" in result.stdout, result.stdout


def open_boxes(text):
    """Boxes named after 'open at' in the check's output, in um."""
    found = re.findall(r"\((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\)", text.split("open at", 1)[1])
    return [tuple(map(float, box)) for box in found]


# where the ring of test_ring_without_one_side_fails opens without each side, in um: the
# band between the ends of the two sides beside it, as wide as the ring at most
OPENINGS = {
    "bottom": (-0.6, -0.4, 13.12, 0.1),
    "top": (-0.6, 6.8, 13.12, 7.3),
    "left": (-1.1, -0.4, -0.6, 7.3),
    "right": (13.12, -0.4, 13.62, 7.3),
}


@pytest.mark.parametrize("side", SIDES)
def test_ring_without_one_side_fails(tmp_path, side):
    tile = Tile(["DUUD", "DUUD"], ring="substrate")
    tile.ring_parts[side] = set()
    result = run("substrate", tile.draw(tmp_path / f"{side}.gds"))
    fails_with(result, "tie diffusion with pSD is not a closed loop")

    # name the opening over its whole length
    x0, y0, x1, y1 = OPENINGS[side]
    gaps = open_boxes(result.stdout)
    assert len(gaps) == 1, gaps
    gx0, gy0, gx1, gy1 = gaps[0]
    assert x0 <= gx0 < gx1 <= x1 and y0 <= gy0 < gy1 <= y1, gaps
    if side in ("bottom", "top"):
        assert (gx0, gx1) == (x0, x1), gaps
    else:
        assert (gy0, gy1) == (y0, y1), gaps


def test_ring_metal_or_contacts_open_on_one_side_fail(tmp_path):
    tile = Tile(["DUUD"], ring="substrate")
    tile.ring_parts["top"].discard("metal")
    fails_with(run("substrate", tile.draw(tmp_path / "metal.gds")), "Metal1 over its tie diffusion is not a closed loop")
    tile = Tile(["DUUD"], ring="substrate")
    tile.ring_parts["right"].discard("cont")
    fails_with(run("substrate", tile.draw(tmp_path / "cont.gds")), "its contacts leave a stretch longer than 2.0 um")


def test_contact_stretch_just_past_the_limit_fails(tmp_path):
    # contacts 1.99 um and 2.01 um apart, edge to edge, on the bottom side
    closed = Tile(["DUUD"], ring="substrate")
    closed.bottom_gap = (3990, 1990)
    assert run("substrate", closed.draw(tmp_path / "closed.gds")).returncode == 0
    wide = Tile(["DUUD"], ring="substrate")
    wide.bottom_gap = (3990, 2010)
    fails_with(run("substrate", wide.draw(tmp_path / "wide.gds")), "without one")


def test_ring_without_its_implant_fails(tmp_path):
    tile = Tile(["DUUD"], ring="substrate")
    tile.ring_implant = False
    fails_with(run("substrate", tile.draw(tmp_path / "no_psd.gds")), "is not a substrate ring: it has no pSD over its tie diffusion")
    tile = Tile(["DUUD"], well="nwell", ring="nwell")
    tile.ring_implant = False
    fails_with(run("nwell", tile.draw(tmp_path / "under_psd.gds")), "lies under pSD")


@pytest.mark.parametrize("decoy", [(-9000, -9000, -6000, -6000), (20000, 12000, 23000, 15000)])
def test_ring_around_the_devices_is_found_beside_a_smaller_one(tmp_path, decoy):
    # a small closed ring around no device, below and left of the real one, then above and right
    tile = Tile(["DUUD", "DUUD"], ring="substrate")
    tile.decoys = [decoy]
    result = run("substrate", tile.draw(tmp_path / "decoy.gds"))
    assert result.returncode == 0, result.stdout
    assert "rings: substrate ring, substrate ring;" in result.stdout


def test_ring_of_the_wrong_kind_fails(tmp_path):
    path = Tile(["DUUD"], ring="substrate").draw(tmp_path / "substrate.gds")
    fails_with(run("nwell", path), "is not an N-well ring: it lies outside NWell")


def test_cell_without_its_ring_fails(tmp_path):
    path = Tile(["DUUD"]).draw(tmp_path / "plain.gds")
    assert run("none", path).returncode == 0
    fails_with(run("substrate", path), "has no substrate ring")


def test_device_outside_the_ring_fails(tmp_path):
    tile = Tile(["DUUD", "DUUD"], ring="substrate")
    tile.ring_rows = 1
    fails_with(
        run("substrate", tile.draw(tmp_path / "outside.gds")),
        "the device at (1.760, 6.000) um lies outside the substrate ring",
        "the device at (10.760, 6.000) um lies outside",
    )


def test_missing_left_dummy_fails(tmp_path):
    result = run("none", Tile(["DUUD", ".UUD"]).draw(tmp_path / "left.gds"))
    fails_with(result, "the left end device of the row at y = 5.500 um, at (4.760, 6.000) um, is not a dummy")
    assert "y = 1.500" not in result.stdout


def test_missing_right_dummy_fails(tmp_path):
    result = run("none", Tile(["DUU.", "DUUD"]).draw(tmp_path / "right.gds"))
    fails_with(result, "the right end device of the row at y = 1.500 um, at (7.760, 2.000) um, is not a dummy")
    assert "y = 5.500" not in result.stdout


def test_end_device_with_untied_gate_fails(tmp_path):
    result = run("none", Tile(["DUUG"]).draw(tmp_path / "gate.gds"))
    fails_with(result, "the right end device of the row at y = 1.500 um, at (10.760, 2.000) um, is not a dummy: "
               "its gate is not on the bulk net")


def test_dummy_inside_a_row_fails(tmp_path):
    result = run("none", Tile(["DUIUD"]).draw(tmp_path / "inner.gds"))
    fails_with(result, "the device at (7.760, 2.000) um in the row at y = 1.500 um is a dummy but not at a row end")


def test_row_of_dummies_alone_passes_as_a_dummy_row(tmp_path):
    result = run("none", Tile(["DDDD", "DUUD", "DDDD"]).draw(tmp_path / "framed.gds"))
    assert result.returncode == 0, result.stdout
    assert "tile: pass; rings: none; 3 rows (4, 4, 4 devices); 10 dummies" in result.stdout


def test_device_row_without_its_end_dummy_fails_between_dummy_rows(tmp_path):
    result = run("none", Tile(["DDDD", "DUU.", "DDDD"]).draw(tmp_path / "right.gds"))
    fails_with(result, "the right end device of the row at y = 5.500 um, at (7.760, 6.000) um, is not a dummy")
    assert "y = 1.500" not in result.stdout and "y = 9.500" not in result.stdout
    result = run("none", Tile(["DDDD", "UDDD"]).draw(tmp_path / "left.gds"))
    fails_with(result, "the left end device of the row at y = 5.500 um, at (1.760, 6.000) um, is not a dummy")


def test_dummies_tied_down_to_the_strip_pass(tmp_path):
    result = run("none", Tile(["IUUI"]).draw(tmp_path / "down.gds"))
    assert result.returncode == 0 and "2 dummies" in result.stdout, result.stdout


def test_unreadable_inputs_fail(tmp_path):
    good = Tile(["DUD"]).draw(tmp_path / "good.gds")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    text = tmp_path / "text.gds"
    text.write_text("HEADER 600\nBGNLIB\n")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[: len(good.read_bytes()) // 2])
    no_top = tmp_path / "no_top.gds"
    db.Layout().write(str(no_top))
    bare = db.Layout()
    bare.create_cell("bare").shapes(bare.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    bare.write(str(tmp_path / "bare.gds"))
    two = db.Layout()
    for name in ("one", "two"):
        two.create_cell(name).shapes(two.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
    two.write(str(tmp_path / "two.gds"))

    cases = {
        tmp_path / "missing.gds": "does not exist",
        empty: "is empty",
        text: "is not a GDS file",
        garbled: "cannot be read as GDS",
        no_top: "has no top cell",
        tmp_path / "bare.gds": "holds no device (GatPoly over Activ, or MIM)",
        tmp_path / "two.gds": "has 2 top cells",
    }
    for path, text in cases.items():
        fails_with(run("none", path), text)
    result = run("none", good, tmp_path / "missing.gds")
    fails_with(result, "tile: pass", "1 of 2 cells pass")
    result = run("square", good)
    assert result.returncode == 1 and "invalid choice: 'square'" in result.stderr, result.stderr


def crate_build(out, *cells):
    assert AMMLAY.is_file(), f"{AMMLAY} is not built; run cargo build --release first"
    command = [str(AMMLAY), "build", *cells, "--sizes", "sizing/sizes.toml", "--out", str(out)]
    subprocess.run(command, check=True, cwd=ROOT, timeout=300)
    return [out / "gds" / f"{cell}.gds" for cell in cells]


def test_crate_tiles_pass(tmp_path):
    paths = crate_build(tmp_path, "nmos_2x2", "pmos_1x3")
    result = run("none", *paths)
    assert result.returncode == 0, result.stdout
    assert "nmos_2x2: pass; rings: none; 2 rows (4, 4 devices); 4 dummies" in result.stdout
    assert "pmos_1x3: pass; rings: none; 1 row (5 devices); 2 dummies" in result.stdout
    fails_with(run("substrate", paths[0]), "nmos_2x2: FAIL: has no substrate ring")


def test_crate_ring_tiles_pass(tmp_path):
    nmos, resistor, pmos = crate_build(tmp_path, "nmos_2x3_ring", "tuning_resistor", "pmos_2x3_ring")
    result = run("substrate", nmos, resistor)
    assert result.returncode == 0, result.stdout
    assert "nmos_2x3_ring: pass; rings: substrate ring; 2 rows (5, 5 devices); 4 dummies" in result.stdout
    assert "tuning_resistor: pass; rings: substrate ring; 1 row (3 devices); 2 dummies" in result.stdout
    result = run("nwell", pmos)
    assert "pmos_2x3_ring: pass; rings: N-well ring; 2 rows (5, 5 devices); 4 dummies" in result.stdout
    fails_with(run("nwell", nmos), "is not an N-well ring")


def test_crate_ddpair_tiles_pass(tmp_path):
    small, large = crate_build(tmp_path, "ddpair_1x1", "ddpair_2x3")
    result = run("none", small, large)
    assert result.returncode == 0, result.stdout
    assert "ddpair_1x1: pass; rings: none; 4 rows (8, 8, 8, 8 devices); 20 dummies" in result.stdout
    assert "ddpair_2x3: pass; rings: none; 6 rows (20, 20, 20, 20, 20, 20 devices); 48 dummies" in result.stdout


def test_capacitor_array_passes_without_ring_and_fails_where_a_ring_is_required(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("capacitor")
    for k in range(3):
        cell.shapes(layout.layer(*MIM)).insert(db.Box(k * 10600, 0, k * 10600 + 10000, 10000))
    path = tmp_path / "capacitor.gds"
    layout.write(str(path))
    result = run("none", path)
    assert result.returncode == 0, result.stdout
    assert "capacitor: pass; rings: none; no MOS device; 3 MIM units" in result.stdout
    fails_with(run("substrate", path), "capacitor: FAIL: holds no MOS device for a substrate ring to enclose, only 3 MIM units")
    fails_with(run("nwell", path), "holds no MOS device for an N-well ring to enclose")


def test_crate_capacitor_tiles_and_pole_core_pass(tmp_path):
    tile, core = crate_build(tmp_path, "mim_2x3", "pole_core")
    result = run("none", tile)
    assert result.returncode == 0, result.stdout
    assert "mim_2x3: pass; rings: none; no MOS device; 6 MIM units" in result.stdout
    capacitor = tomllib.loads((ROOT / "sizing" / "sizes.toml").read_text())["capacitor"]
    units = capacitor["rows"] * capacitor["columns"]
    result = run("substrate", core)
    assert result.returncode == 0, result.stdout
    assert f"pole_core: pass; rings: substrate ring; 1 row (3 devices); 2 dummies; {units} MIM units" in result.stdout

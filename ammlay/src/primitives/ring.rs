//! Substrate and N-well guard rings

use crate::geometry::{floor_grid, um, Nm, Rect};
use crate::placement::{Cell, Tie};
use crate::tech::*;
use std::fmt;

/// A substrate ring is a p+ tie (Activ in pSD) outside any NWell; an N-well ring is an n+ tie (Activ without pSD) in NWell.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum RingKind {
    Substrate,
    NWell,
}

impl RingKind {
    /// The ring that ties the bulk of a device: the substrate for nmos, the N-well for pmos.
    pub fn for_device(device: Device) -> RingKind {
        match device {
            Device::HvNmos => RingKind::Substrate,
            Device::HvPmos => RingKind::NWell,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            RingKind::Substrate => "substrate ring",
            RingKind::NWell => "N-well ring",
        }
    }

    pub fn in_nwell(&self) -> bool {
        *self == RingKind::NWell
    }

    /// Least gap from anything inside the ring to its Activ, with the rule that sets it.
    ///
    /// The gap keeps every spacing rule against a shape of any layer that touches the edge of the
    /// enclosed contents, except M1.f, which only Metal1 wider than 10 um would need.
    pub fn clearance(&self) -> (Nm, Rule) {
        let common = [
            (ACT_B.value, ACT_B),
            (M1_E.value - METAL_INSET, M1_E),
            (GAT_D.value, GAT_D),
            (CNT_E.value, CNT_E),
            (CNT_B.value - CNT_C.value, CNT_B),
        ];
        let own: &[(Nm, Rule)] = match self {
            RingKind::Substrate => &[
                (PSD_D.value + PSD_C1.value, PSD_D),
                (PSD_J1.value + PSD_C1.value, PSD_J1),
                (PSD_B.value + PSD_C1.value, PSD_B),
                (NW_F1.value, NW_F1),
            ],
            RingKind::NWell => &[(PSD_D1.value, PSD_D1), (CNT_G1.value - CNT_C.value, CNT_G1)],
        };

        // take the largest, the first of equals
        let mut best = common[0];
        for &(gap, rule) in common.iter().chain(own) {
            if gap > best.0 {
                best = (gap, rule);
            }
        }
        best
    }
}

/// Width of a side's Activ: one contact with the Activ enclosure on both sides.
pub const ACTIV_WIDTH: Nm = CNT_A.value + 2 * CNT_C.value;
/// Width of a side's Metal1: one contact with the endcap enclosure on both sides.
pub const METAL_WIDTH: Nm = CNT_A.value + 2 * M1_C1.value;
/// Metal1 lies this far inside each edge of its side's Activ.
pub const METAL_INSET: Nm = (ACTIV_WIDTH - METAL_WIDTH) / 2;
/// Space from the end of a vertical side's contact row to the inner corner, so that it keeps Cnt.b to the corner contacts.
pub const SIDE_MARGIN: Nm = CNT_B.value - CNT_C.value;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RingError {
    OffGrid(Rect),
    TooSmall { kind: RingKind, enclosed: Rect, rule: Rule, what: &'static str, found: i128, needed: i128 },
}

impl fmt::Display for RingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let span = |r: &Rect| format!("({}, {})-({}, {}) um", um(r.x0), um(r.y0), um(r.x1), um(r.y1));
        match self {
            RingError::OffGrid(rect) => write!(f, "the box {} for a guard ring is off the 5 nm grid", span(rect)),
            RingError::TooSmall { kind, enclosed, rule, what, found, needed } => {
                let (found, needed, unit) = match rule.kind {
                    Kind::Area => (*found as f64 / 1e6, *needed as f64 / 1e6, "um2"),
                    _ => (*found as f64 / 1e3, *needed as f64 / 1e3, "um"),
                };
                write!(
                    f,
                    "a {} around {} is too small: {what} is {found} {unit}, below the {needed} {unit} that {} needs",
                    kind.name(),
                    span(enclosed),
                    rule.name
                )
            }
        }
    }
}

/// Side of a ring, named by where it lies.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Side {
    Bottom,
    Right,
    Top,
    Left,
}

pub const SIDES: [Side; 4] = [Side::Bottom, Side::Right, Side::Top, Side::Left];

/// A closed ring of tie diffusion whose Activ has `enclosed` as its hole.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub kind: RingKind,
    pub enclosed: Rect,
}

impl GuardRing {
    /// A ring whose Activ runs along the edges of `enclosed`, refused where the hole breaks a rule.
    pub fn new(kind: RingKind, enclosed: Rect) -> Result<GuardRing, RingError> {
        if !enclosed.on_grid() {
            return Err(RingError::OffGrid(enclosed));
        }
        let (w, h) = (enclosed.width() as i128, enclosed.height() as i128);
        let too_small = |rule: Rule, what: &'static str, found: i128, needed: i128| {
            Err(RingError::TooSmall { kind, enclosed, rule, what, found, needed })
        };

        // room for one contact on each vertical side
        let room = (CNT_A.value + 2 * SIDE_MARGIN) as i128;
        if h < room {
            return too_small(CNT_B, "the height of the hole", h, room);
        }

        // space across the hole and its area on each layer
        let activ = (ACT_B.value as i128, ACT_E.value as i128);
        if w.min(h) < activ.0 {
            return too_small(ACT_B, "the Activ space across the hole", w.min(h), activ.0);
        }
        if w * h < activ.1 {
            return too_small(ACT_E, "the area of the Activ hole", w * h, activ.1);
        }
        if kind == RingKind::Substrate {
            let inset = 2 * PSD_C1.value as i128;
            let (pw, ph) = (w - inset, h - inset);
            if pw.min(ph) < PSD_B.value as i128 {
                return too_small(PSD_B, "the pSD space across the hole", pw.min(ph), PSD_B.value as i128);
            }
            if pw * ph < PSD_L.value as i128 {
                return too_small(PSD_L, "the area of the pSD hole", pw * ph, PSD_L.value as i128);
            }
        }
        Ok(GuardRing { kind, enclosed })
    }

    /// A ring at its clearance around `contents`, the box of everything that it encloses.
    pub fn around(kind: RingKind, contents: Rect) -> Result<GuardRing, RingError> {
        GuardRing::new(kind, contents.grow(kind.clearance().0))
    }

    pub fn outer(&self) -> Rect {
        self.enclosed.grow(ACTIV_WIDTH)
    }

    /// Activ of one side; the bottom and top sides run over the corners, the left and right sides too.
    pub fn activ(&self, side: Side) -> Rect {
        let (inner, outer) = (self.enclosed, self.outer());
        match side {
            Side::Bottom => Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Side::Right => Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
            Side::Top => Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Side::Left => Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        }
    }

    pub fn metal(&self, side: Side) -> Rect {
        self.activ(side).grow(-METAL_INSET)
    }

    /// Contacts of one side: a row along the whole length of a horizontal side, and along the hole's height of a vertical one.
    pub fn contacts(&self, side: Side) -> Vec<Rect> {
        let activ = self.activ(side);
        let (start, end, margin) = match side {
            Side::Bottom | Side::Top => (activ.x0, activ.x1, CNT_C.value),
            Side::Left | Side::Right => (self.enclosed.y0, self.enclosed.y1, SIDE_MARGIN),
        };
        let pitch = CNT_A.value + CNT_B.value;
        let room = end - start - 2 * margin;
        let count = (room + CNT_B.value) / pitch;
        let used = count * CNT_A.value + (count - 1) * CNT_B.value;
        let first = start + margin + floor_grid((room - used) / 2);
        let across = match side {
            Side::Bottom | Side::Top => activ.y0 + CNT_C.value,
            Side::Left | Side::Right => activ.x0 + CNT_C.value,
        };
        (0..count)
            .map(|k| {
                let along = first + k * pitch;
                match side {
                    Side::Bottom | Side::Top => Rect::new(along, across, along + CNT_A.value, across + CNT_A.value),
                    Side::Left | Side::Right => Rect::new(across, along, across + CNT_A.value, along + CNT_A.value),
                }
            })
            .collect()
    }

    /// Draws the ring on `net`: Activ, its implant, contacts and Metal1 side by side, each Metal1 side a pin.
    pub fn draw(&self, cell: &mut Cell, net: &str) {
        for side in SIDES {
            let activ = self.activ(side);
            cell.rect(ACTIV, activ);
            if self.kind == RingKind::Substrate {
                cell.rect(PSD, activ.grow(PSD_C1.value));
            }
            for contact in self.contacts(side) {
                cell.rect(CONT, contact);
            }
            let metal = self.metal(side);
            cell.rect(METAL1, metal);
            cell.pin(net, METAL1, metal);
            cell.ties.push(Tie { net: net.to_string(), diffusion: activ, in_nwell: self.kind.in_nwell() });
        }

        // label the middle of the bottom side
        let bottom = self.metal(Side::Bottom);
        cell.label(METAL1_TEXT, net, bottom.center());
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Point;
    use crate::placement::Shape;

    /// Parts of `target` that no rectangle of `cover` holds.
    fn uncovered(target: Rect, cover: &[Rect]) -> Vec<Rect> {
        let mut left = vec![target];
        for c in cover {
            let mut next = Vec::new();
            for r in left {
                if !(r.x0 < c.x1 && c.x0 < r.x1 && r.y0 < c.y1 && c.y0 < r.y1) {
                    next.push(r);
                    continue;
                }
                if c.y0 > r.y0 {
                    next.push(Rect::new(r.x0, r.y0, r.x1, c.y0));
                }
                if c.y1 < r.y1 {
                    next.push(Rect::new(r.x0, c.y1, r.x1, r.y1));
                }
                let (y0, y1) = (r.y0.max(c.y0), r.y1.min(c.y1));
                if c.x0 > r.x0 {
                    next.push(Rect::new(r.x0, y0, c.x0, y1));
                }
                if c.x1 < r.x1 {
                    next.push(Rect::new(c.x1, y0, r.x1, y1));
                }
            }
            left = next;
        }
        left
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn drawn(kind: RingKind, enclosed: Rect) -> Cell {
        let mut cell = Cell::new("ring");
        GuardRing::new(kind, enclosed).unwrap().draw(&mut cell, "B");
        cell
    }

    /// The four bands of a frame of width `width` around `hole`, which together close the loop.
    fn bands(hole: Rect, width: Nm) -> [Rect; 4] {
        let outer = hole.grow(width);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, hole.y0),
            Rect::new(hole.x1, outer.y0, outer.x1, outer.y1),
            Rect::new(outer.x0, hole.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, outer.y0, hole.x0, outer.y1),
        ]
    }

    fn inside(outer: &Rect, inner: &Rect) -> bool {
        outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
    }

    fn overlaps(a: &Rect, b: &Rect) -> bool {
        a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
    }

    const BOX: Rect = Rect { x0: 0, y0: 0, x1: 6000, y1: 4000 };

    #[test]
    fn closes_the_loop_on_every_layer() {
        for kind in [RingKind::Substrate, RingKind::NWell] {
            let cell = drawn(kind, BOX);
            println!("{}: {} shapes", kind.name(), cell.shapes.len());

            // Activ fills a 0.30 um frame on the hole, Metal1 a 0.26 um frame 20 nm inside it
            for band in bands(BOX, 300) {
                assert!(uncovered(band, &on(&cell, ACTIV)).is_empty(), "{kind:?}: Activ leaves part of {band:?}");
            }
            let metal_hole = BOX.grow(20);
            for band in bands(metal_hole, 260) {
                assert!(uncovered(band, &on(&cell, METAL1)).is_empty(), "{kind:?}: Metal1 leaves part of {band:?}");
            }

            // keep the hole free of Activ, Cont and Metal1
            for layer in [ACTIV, CONT, METAL1] {
                assert!(on(&cell, layer).iter().all(|r| !overlaps(r, &BOX)), "{kind:?}: {} in the hole", layer.name);
            }
        }
    }

    #[test]
    fn opens_the_loop_when_a_side_is_left_out() {
        for kind in [RingKind::Substrate, RingKind::NWell] {
            let ring = GuardRing::new(kind, BOX).unwrap();
            for missing in SIDES {
                let activ: Vec<Rect> = SIDES.iter().filter(|&&s| s != missing).map(|&s| ring.activ(s)).collect();
                let open = bands(BOX, 300).iter().any(|band| !uncovered(*band, &activ).is_empty());
                println!("{}: {missing:?} side left out", kind.name());
                assert!(open, "{kind:?}: the loop closes without its {missing:?} side");
            }
        }
    }

    #[test]
    fn draws_widths_and_enclosures_of_the_rules() {
        // sweep the hole over a pitch and more, so that each row's end contacts also sit at their least margins
        let mut holes = vec![BOX];
        holes.extend((560..=1240).step_by(20).map(|side| Rect::new(0, 0, side + 100, side)));
        for (kind, hole) in [RingKind::Substrate, RingKind::NWell].into_iter().flat_map(|k| holes.iter().map(move |h| (k, *h))) {
            let cell = drawn(kind, hole);
            let (activ, metal, psd, cont) = (on(&cell, ACTIV), on(&cell, METAL1), on(&cell, PSD), on(&cell, CONT));
            assert_eq!(activ.len(), 4);
            for a in &activ {
                assert_eq!(a.width().min(a.height()), 300, "{kind:?}: Activ side {a:?}");
            }
            for m in &metal {
                assert_eq!(m.width().min(m.height()), 260, "{kind:?}: Metal1 side {m:?}");
                assert!(activ.iter().any(|a| inside(&a.grow(-20), m)), "{kind:?}: Metal1 {m:?} not 20 nm inside Activ");
            }
            match kind {
                RingKind::Substrate => {
                    assert_eq!(psd.len(), 4);
                    for a in &activ {
                        assert!(psd.contains(&a.grow(30)), "pSD does not enclose {a:?} by exactly 0.03 um");
                    }
                }
                RingKind::NWell => assert!(psd.is_empty(), "an N-well ring has pSD"),
            }

            // size each contact and enclose it in Activ, Metal1 and pSD
            for c in &cont {
                assert_eq!((c.width(), c.height()), (160, 160));
                assert!(activ.iter().any(|a| inside(&a.grow(-70), c)), "{kind:?}: contact {c:?} without 0.07 um of Activ");
                assert!(metal.iter().any(|m| inside(&m.grow(-50), c)), "{kind:?}: contact {c:?} without 0.05 um of Metal1");
                if kind == RingKind::Substrate {
                    assert!(psd.iter().any(|p| inside(&p.grow(-90), c)), "contact {c:?} with less than 0.09 um of pSD");
                }
            }

            // space the contacts by at least 0.18 um
            for (i, a) in cont.iter().enumerate() {
                for b in &cont[i + 1..] {
                    let gap = (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(gap >= 180, "{kind:?}: contacts {a:?} and {b:?} are {gap} nm apart");
                }
            }
        }
    }

    #[test]
    fn puts_contacts_on_every_side_within_reach() {
        for kind in [RingKind::Substrate, RingKind::NWell] {
            for hole in [BOX, Rect::new(0, 0, 560, 560), Rect::new(0, 0, 30_000, 380)] {
                let ring = GuardRing::new(kind, hole).unwrap();
                for side in SIDES {
                    let contacts = ring.contacts(side);
                    println!("{} around {hole:?}: {side:?} side, {} contacts", kind.name(), contacts.len());
                    assert!(!contacts.is_empty());
                    assert!(contacts.iter().all(|c| inside(&ring.activ(side), c)));
                }

                // every point of the ring's centre line lies within 0.34 um of a contact along it
                let cell = drawn(kind, hole);
                let cont = on(&cell, CONT);
                let line = hole.grow(150);
                let mut points = Vec::new();
                for k in 0..=100 {
                    let (x, y) = (line.x0 + line.width() * k / 100, line.y0 + line.height() * k / 100);
                    points.extend([Point::new(x, line.y0), Point::new(x, line.y1), Point::new(line.x0, y), Point::new(line.x1, y)]);
                }
                for p in points {
                    let near = cont.iter().map(|c| c.distance_to(p)).fold(f64::MAX, f64::min);
                    assert!(near <= 340.0 && near <= LU_D.value as f64, "{kind:?}: {p:?} is {near} nm from a contact");
                }
            }
        }
    }

    #[test]
    fn refuses_a_box_too_small() {
        let cases: [(RingKind, Nm, Nm, Option<&str>); 12] = [
            (RingKind::NWell, 390, 390, None),
            (RingKind::NWell, 385, 385, Some("Act.e")),
            (RingKind::NWell, 2000, 380, None),
            (RingKind::NWell, 2000, 375, Some("Cnt.b")),
            (RingKind::NWell, 210, 2000, None),
            (RingKind::NWell, 205, 2000, Some("Act.b")),
            (RingKind::Substrate, 560, 560, None),
            (RingKind::Substrate, 555, 555, Some("pSD.l")),
            (RingKind::Substrate, 370, 2000, None),
            (RingKind::Substrate, 365, 2000, Some("pSD.b")),
            (RingKind::Substrate, 2000, 375, Some("Cnt.b")),
            (RingKind::Substrate, 0, 0, Some("Cnt.b")),
        ];
        for (kind, w, h, refused) in cases {
            let result = GuardRing::new(kind, Rect::new(1000, 1000, 1000 + w, 1000 + h));
            println!("{} around {w} x {h} nm: {result:?}", kind.name());
            match (refused, result) {
                (None, Ok(_)) => {}
                (Some(rule), Err(error @ RingError::TooSmall { .. })) => {
                    let text = error.to_string();
                    assert!(text.contains(rule) && text.contains("too small"), "{text}");
                }
                (expected, other) => panic!("{w} x {h}: expected {expected:?}, got {other:?}"),
            }
        }
        assert!(matches!(GuardRing::new(RingKind::NWell, Rect::new(0, 0, 1002, 1000)), Err(RingError::OffGrid(_))));
    }

    #[test]
    fn keeps_its_clearance_from_the_contents() {
        // the substrate ring keeps NW.f1 (0.62 um) to an NWell inside, the N-well ring Act.b (0.21 um)
        assert_eq!(RingKind::Substrate.clearance(), (620, NW_F1));
        assert_eq!(RingKind::NWell.clearance(), (210, ACT_B));
        let contents = Rect::new(0, 0, 3000, 2000);
        for (kind, gap) in [(RingKind::Substrate, 620), (RingKind::NWell, 210)] {
            let ring = GuardRing::around(kind, contents).unwrap();
            assert_eq!(ring.enclosed, Rect::new(-gap, -gap, 3000 + gap, 2000 + gap));
            let mut cell = Cell::new("ring");
            ring.draw(&mut cell, "B");

            // hold each layer of the ring to its own spacing from a shape at the contents' edge
            let distance = |r: &Rect| (contents.x0 - r.x1).max(r.x0 - contents.x1).max(contents.y0 - r.y1).max(r.y0 - contents.y1);
            let least = |layer| on(&cell, layer).iter().map(distance).min().unwrap();
            assert!(least(ACTIV) >= 210, "{kind:?}: Act.b");
            assert!(least(METAL1) >= 220, "{kind:?}: M1.e");
            assert!(least(CONT) >= 180, "{kind:?}: Cnt.b");
            if kind == RingKind::Substrate {
                assert!(least(PSD) >= 400 && least(PSD) >= 310, "pSD.j1 and pSD.b");
                assert!(least(ACTIV) >= 620, "NW.f1");
            } else {
                assert!(least(CONT) >= 90, "Cnt.g1");
            }
        }
    }

    #[test]
    fn gives_its_metal_the_pin_label_and_ties_of_its_net() {
        for kind in [RingKind::Substrate, RingKind::NWell] {
            let cell = drawn(kind, BOX);
            let metal = on(&cell, METAL1);
            assert_eq!(cell.pins.len(), 4);
            for pin in &cell.pins {
                assert_eq!((pin.net.as_str(), pin.layer), ("B", METAL1));
                assert!(metal.contains(&pin.rect));
            }
            assert_eq!(cell.labels.len(), 1);
            let label = &cell.labels[0];
            assert_eq!((label.text.as_str(), label.layer), ("B", METAL1_TEXT));
            assert!(label.at.y < BOX.y0 && metal.iter().any(|m| m.contains_point(label.at)));
            assert_eq!(cell.ties.len(), 4);
            assert!(cell.ties.iter().all(|t| t.net == "B" && t.in_nwell == (kind == RingKind::NWell)));
            assert!(cell.shapes.iter().all(|s: &Shape| s.rect.on_grid()));
        }
    }
}

//! Latch-up distances on drawn shapes

use crate::geometry::{um, Nm, Rect};
use crate::placement::Shape;
use crate::tech::*;
use std::fmt;

/// The area of one rule that lies farthest from its nearest tie.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Worst {
    pub rule: Rule,
    pub area: Rect,
    /// nm, rounded up
    pub distance: Nm,
}

/// Worst areas of LU.a and LU.b, none where a cell has no area of that rule.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Distances {
    pub lu_a: Option<Worst>,
    pub lu_b: Option<Worst>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum LatchupError {
    MissingLayer { layer: Layer, device: Device },
    Degenerate { layer: Layer, rect: Rect },
    PartlyCovered { activ: Rect, layer: Layer },
    NoDiffusion { rule: Rule, device: Device },
    NoTie { rule: Rule, area: Rect },
    TooFar(Worst),
}

fn span(rect: &Rect) -> String {
    format!("({}, {})-({}, {}) um", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1))
}

fn area_name(rule: &Rule) -> &'static str {
    if rule.name == LU_A.name {
        "P+ Activ in NWell"
    } else {
        "N+ Activ outside NWell"
    }
}

fn tie_name(rule: &Rule) -> &'static str {
    if rule.name == LU_A.name {
        "NWell tie (N+ Activ with Cont in NWell)"
    } else {
        "substrate tie (P+ Activ with Cont outside NWell)"
    }
}

impl fmt::Display for LatchupError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LatchupError::MissingLayer { layer, device } => write!(
                f,
                "latch-up check: a {} cell needs {} shapes, and this one has none",
                device.short_name(),
                layer.name
            ),
            LatchupError::Degenerate { layer, rect } => {
                write!(f, "latch-up check: {} rectangle {} has no area", layer.name, span(rect))
            }
            LatchupError::PartlyCovered { activ, layer } => write!(
                f,
                "latch-up check: Activ {} is only partly covered by {}, so it is neither N+ nor P+",
                span(activ),
                layer.name
            ),
            LatchupError::NoDiffusion { rule, device } => write!(
                f,
                "{}: a {} cell must hold {}, and this one has none",
                rule.name,
                device.short_name(),
                area_name(rule)
            ),
            LatchupError::NoTie { rule, area } => write!(
                f,
                "{}: {} {} has no {}",
                rule.name,
                area_name(rule),
                span(area),
                tie_name(rule)
            ),
            LatchupError::TooFar(worst) => write!(
                f,
                "{}: {} {} lies up to {} um from its nearest {}, above {} um",
                worst.rule.name,
                area_name(&worst.rule),
                span(&worst.area),
                um(worst.distance),
                tie_name(&worst.rule),
                um(worst.rule.value)
            ),
        }
    }
}

/// Rectangles bucketed on a square grid for overlap queries.
struct Index {
    rects: Vec<Rect>,
    x0: Nm,
    y0: Nm,
    side: Nm,
    columns: usize,
    rows: usize,
    buckets: Vec<Vec<u32>>,
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn contains(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

/// Common part of two overlapping rectangles.
fn clip(a: &Rect, b: &Rect) -> Rect {
    Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1))
}

impl Index {
    fn new(rects: Vec<Rect>) -> Index {
        let bounds = rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 1, 1));

        // size buckets for about one rectangle each
        let count = rects.len().max(1) as f64;
        let side = ((bounds.area() as f64 / count).sqrt().ceil() as Nm).max(1);
        let columns = (bounds.width() / side + 1) as usize;
        let rows = (bounds.height() / side + 1) as usize;
        let mut index = Index { rects, x0: bounds.x0, y0: bounds.y0, side, columns, rows, buckets: Vec::new() };
        index.buckets = vec![Vec::new(); columns * rows];

        // file each rectangle in every bucket it touches
        for k in 0..index.rects.len() {
            let (c0, c1, r0, r1) = index.range(&index.rects[k]);
            for r in r0..=r1 {
                for c in c0..=c1 {
                    index.buckets[r * columns + c].push(k as u32);
                }
            }
        }
        index
    }

    /// Bucket columns and rows that a rectangle touches, clamped to the grid.
    fn range(&self, rect: &Rect) -> (usize, usize, usize, usize) {
        let column = |x: Nm| ((x - self.x0).div_euclid(self.side)).clamp(0, self.columns as Nm - 1) as usize;
        let row = |y: Nm| ((y - self.y0).div_euclid(self.side)).clamp(0, self.rows as Nm - 1) as usize;
        (column(rect.x0), column(rect.x1), row(rect.y0), row(rect.y1))
    }

    /// Calls `found` with the index of every rectangle that shares some area with `area`, maybe twice.
    fn visit(&self, area: &Rect, mut found: impl FnMut(usize)) {
        let (c0, c1, r0, r1) = self.range(area);
        for r in r0..=r1 {
            for c in c0..=c1 {
                for &k in &self.buckets[r * self.columns + c] {
                    if overlaps(&self.rects[k as usize], area) {
                        found(k as usize);
                    }
                }
            }
        }
    }

    /// Rectangles that share some area with `area`, each once.
    fn overlapping(&self, area: &Rect) -> Vec<Rect> {
        let mut found: Vec<usize> = Vec::new();
        self.visit(area, |k| found.push(k));
        found.sort_unstable();
        found.dedup();
        found.into_iter().map(|k| self.rects[k]).collect()
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Cover {
    Full,
    None,
    Partial,
}

/// Whether the union of `covers`, each overlapping `activ`, covers all of it, none or part.
fn coverage(activ: &Rect, covers: &[Rect]) -> Cover {
    if covers.is_empty() {
        return Cover::None;
    }
    if covers.iter().any(|c| contains(c, activ)) {
        return Cover::Full;
    }

    // sum the covered cells of the compressed grid
    let clipped: Vec<Rect> = covers.iter().map(|c| clip(c, activ)).collect();
    let mut xs: Vec<Nm> = clipped.iter().flat_map(|c| [c.x0, c.x1]).chain([activ.x0, activ.x1]).collect();
    let mut ys: Vec<Nm> = clipped.iter().flat_map(|c| [c.y0, c.y1]).chain([activ.y0, activ.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut covered: i128 = 0;
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let cell = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            if clipped.iter().any(|c| contains(c, &cell)) {
                covered += cell.area();
            }
        }
    }

    if covered == activ.area() {
        Cover::Full
    } else {
        Cover::Partial
    }
}

/// Smallest whole number of nm at or above the square root of `square`.
fn ceil_sqrt(square: i128) -> Nm {
    let mut root = (square as f64).sqrt() as i128;
    while root * root < square {
        root += 1;
    }
    while root > 0 && (root - 1) * (root - 1) >= square {
        root -= 1;
    }
    root as Nm
}

/// Square of the distance from the farthest point of `area` to `tie`: the worst corner.
fn reach_squared(area: &Rect, tie: &Rect) -> i128 {
    area.corners()
        .iter()
        .map(|p| {
            let dx = (tie.x0 - p.x).max(0).max(p.x - tie.x1) as i128;
            let dy = (tie.y0 - p.y).max(0).max(p.y - tie.y1) as i128;
            dx * dx + dy * dy
        })
        .max()
        .unwrap_or(0)
}

/// Distance from the farthest point of `area` to its nearest tie, rounded up, none without a tie.
///
/// Taking one tie for the whole area can only overstate the distance, never understate it.
pub fn tie_distance(area: &Rect, ties: &[Rect]) -> Option<Nm> {
    ties.iter().map(|t| reach_squared(area, t)).min().map(ceil_sqrt)
}

/// Activ rectangles sorted by implant and well.
#[derive(Debug, Default)]
struct Classes {
    lu_a_areas: Vec<Rect>,
    lu_b_areas: Vec<Rect>,
    nwell_ties: Vec<Rect>,
    substrate_ties: Vec<Rect>,
}

fn classify(shapes: &[Shape], device: Device) -> Result<Classes, LatchupError> {
    // split the shapes by layer number
    let (mut activ, mut psd, mut nwell, mut cont) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for shape in shapes {
        let layer = (shape.layer.number, shape.layer.datatype);
        let list = if layer == (ACTIV.number, ACTIV.datatype) {
            &mut activ
        } else if layer == (PSD.number, PSD.datatype) {
            &mut psd
        } else if layer == (NWELL.number, NWELL.datatype) {
            &mut nwell
        } else if layer == (CONT.number, CONT.datatype) {
            &mut cont
        } else {
            continue;
        };
        list.push(shape.rect);
    }

    // refuse empty shapes and missing layers
    for (layer, rects) in [(ACTIV, &activ), (PSD, &psd), (NWELL, &nwell), (CONT, &cont)] {
        if let Some(rect) = rects.iter().find(|r| r.width() <= 0 || r.height() <= 0) {
            return Err(LatchupError::Degenerate { layer, rect: *rect });
        }
    }
    let mut needed = vec![(ACTIV, &activ), (CONT, &cont), (PSD, &psd)];
    if device == Device::HvPmos {
        needed.push((NWELL, &nwell));
    }
    for (layer, rects) in needed {
        if rects.is_empty() {
            return Err(LatchupError::MissingLayer { layer, device });
        }
    }

    // sort every Activ by implant and well
    let (psd, nwell) = (Index::new(psd), Index::new(nwell));
    let mut classes = Classes::default();
    let mut candidates = Vec::new();
    for rect in activ {
        let p_plus = match coverage(&rect, &psd.overlapping(&rect)) {
            Cover::Full => true,
            Cover::None => false,
            Cover::Partial => return Err(LatchupError::PartlyCovered { activ: rect, layer: PSD }),
        };
        let in_nwell = match coverage(&rect, &nwell.overlapping(&rect)) {
            Cover::Full => true,
            Cover::None => false,
            Cover::Partial => return Err(LatchupError::PartlyCovered { activ: rect, layer: NWELL }),
        };
        match (p_plus, in_nwell) {
            (true, true) => classes.lu_a_areas.push(rect),
            (false, false) => classes.lu_b_areas.push(rect),
            _ => candidates.push((rect, p_plus)),
        }
    }

    // keep the tie candidates that carry a contact
    let index = Index::new(candidates.iter().map(|&(rect, _)| rect).collect());
    let mut contacted = vec![false; candidates.len()];
    for rect in &cont {
        index.visit(rect, |k| contacted[k] = true);
    }
    for (&(rect, p_plus), _) in candidates.iter().zip(&contacted).filter(|(_, &c)| c) {
        if p_plus {
            classes.substrate_ties.push(rect);
        } else {
            classes.nwell_ties.push(rect);
        }
    }
    Ok(classes)
}

/// Worst area of one rule, or the first area without a tie.
fn worst(rule: Rule, areas: &[Rect], ties: &[Rect]) -> Result<Option<Worst>, LatchupError> {
    let mut worst: Option<Worst> = None;
    for area in areas {
        let distance = tie_distance(area, ties).ok_or(LatchupError::NoTie { rule, area: *area })?;
        if worst.is_none_or(|w| distance > w.distance) {
            worst = Some(Worst { rule, area: *area, distance });
        }
    }
    Ok(worst)
}

/// Measures LU.a and LU.b on the drawn Activ, pSD, NWell and Cont of a cell of `device`.
///
/// Fails when an area lies beyond its rule, has no tie of its kind, or when the cell lacks a layer
/// or the diffusion that its device implies.
pub fn check(shapes: &[Shape], device: Device) -> Result<Distances, LatchupError> {
    let classes = classify(shapes, device)?;

    // require the device's own diffusion
    let (rule, areas) = match device {
        Device::HvNmos => (LU_B, &classes.lu_b_areas),
        Device::HvPmos => (LU_A, &classes.lu_a_areas),
    };
    if areas.is_empty() {
        return Err(LatchupError::NoDiffusion { rule, device });
    }

    // measure both rules against their limits
    let distances = Distances {
        lu_a: worst(LU_A, &classes.lu_a_areas, &classes.nwell_ties)?,
        lu_b: worst(LU_B, &classes.lu_b_areas, &classes.substrate_ties)?,
    };
    for found in [distances.lu_a, distances.lu_b].into_iter().flatten() {
        if found.distance > found.rule.value {
            return Err(LatchupError::TooFar(found));
        }
    }
    Ok(distances)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::unit_mos::UnitMos;
    use crate::tiler::{ArrayError, MosArray};

    fn shape(layer: Layer, rect: Rect) -> Shape {
        Shape { layer, rect }
    }

    fn contact_in(rect: &Rect) -> Shape {
        let c = rect.center();
        shape(CONT, Rect::new(c.x - 80, c.y - 80, c.x + 80, c.y + 80))
    }

    /// N+ diffusions with contacts, and substrate ties in pSD.
    fn nmos(diffusions: &[Rect], ties: &[Rect]) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for d in diffusions {
            shapes.extend([shape(ACTIV, *d), contact_in(d)]);
        }
        for t in ties {
            shapes.extend([shape(ACTIV, *t), shape(PSD, t.grow(30)), contact_in(t)]);
        }
        shapes
    }

    /// P+ diffusions in pSD with contacts, and NWell ties, all in one NWell.
    fn pmos(diffusions: &[Rect], ties: &[Rect]) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for d in diffusions {
            shapes.extend([shape(ACTIV, *d), shape(PSD, d.grow(180)), contact_in(d)]);
        }
        for t in ties {
            shapes.extend([shape(ACTIV, *t), contact_in(t)]);
        }
        let well = diffusions.iter().chain(ties).copied().reduce(|a, b| a.union(&b)).unwrap();
        shapes.push(shape(NWELL, well.grow(620)));
        shapes
    }

    fn without(shapes: Vec<Shape>, layer: Layer) -> Vec<Shape> {
        shapes.into_iter().filter(|s| s.layer != layer).collect()
    }

    fn too_far(result: Result<Distances, LatchupError>) -> Worst {
        match result {
            Err(LatchupError::TooFar(worst)) => worst,
            other => panic!("expected a distance above the limit, got {other:?}"),
        }
    }

    #[test]
    fn lu_b_passes_up_to_the_limit_and_fails_five_nm_past() {
        // far corner to the tie corner (0, 0.3): 3999, 4000 and 4001 times (3, 4, 5) nm
        let tie = Rect::new(-1000, 0, 0, 300);
        let inside = Rect::new(500, 800, 11_997, 16_296);
        let found = check(&nmos(&[inside], &[tie]), Device::HvNmos).unwrap();
        assert_eq!(found.lu_b, Some(Worst { rule: LU_B, area: inside, distance: 19_995 }));
        assert_eq!(found.lu_a, None);

        let limit = Rect::new(500, 800, 12_000, 16_300);
        assert_eq!(check(&nmos(&[limit], &[tie]), Device::HvNmos).unwrap().lu_b.unwrap().distance, 20_000);

        let past = Rect::new(500, 800, 12_003, 16_304);
        let worst = too_far(check(&nmos(&[past], &[tie]), Device::HvNmos));
        assert_eq!((worst.rule, worst.area, worst.distance), (LU_B, past, 20_005));
    }

    #[test]
    fn lu_a_passes_up_to_the_limit_and_fails_five_nm_past() {
        // near corner of the tie at (20, 30) um, above and right of the far corner of the diffusion
        let tie = Rect::new(20_000, 30_000, 21_000, 30_300);
        let inside = Rect::new(8_003, 14_004, 15_000, 25_000);
        let found = check(&pmos(&[inside], &[tie]), Device::HvPmos).unwrap();
        assert_eq!(found.lu_a, Some(Worst { rule: LU_A, area: inside, distance: 19_995 }));
        assert_eq!(found.lu_b, None);

        let limit = Rect::new(8_000, 14_000, 15_000, 25_000);
        assert_eq!(check(&pmos(&[limit], &[tie]), Device::HvPmos).unwrap().lu_a.unwrap().distance, 20_000);

        let past = Rect::new(7_997, 13_996, 15_000, 25_000);
        let worst = too_far(check(&pmos(&[past], &[tie]), Device::HvPmos));
        assert_eq!((worst.rule, worst.area, worst.distance), (LU_A, past, 20_005));
    }

    #[test]
    fn rounds_up_to_the_next_nm() {
        let tie = Rect::new(0, 0, 100, 100);
        assert_eq!(tie_distance(&Rect::new(100, 100, 101, 101), &[tie]), Some(2));
        assert_eq!(tie_distance(&Rect::new(100, 100, 103, 104), &[tie]), Some(5));
        assert_eq!(tie_distance(&Rect::new(100, 100, 103, 104), &[]), None);
    }

    #[test]
    fn reports_the_worst_area_in_either_order() {
        // tie top edge at y = 0.3 um, x from 0 to 1 um
        let tie = Rect::new(0, 0, 1000, 300);
        let near = Rect::new(0, 1000, 1000, 2000);
        let far = Rect::new(2000, 1000, 6000, 12_300);
        for order in [[near, far], [far, near]] {
            println!("within the limit, order {order:?}");
            let found = check(&nmos(&order, &[tie]), Device::HvNmos).unwrap();
            assert_eq!(found.lu_b, Some(Worst { rule: LU_B, area: far, distance: 13_000 }));
        }

        // straight above at 21 um, and diagonally 7 x 24 um at 25 um
        let above = Rect::new(0, 1000, 1000, 21_300);
        let diagonal = Rect::new(2000, 1000, 8000, 24_300);
        for order in [[above, diagonal], [diagonal, above]] {
            println!("past the limit, order {order:?}");
            let worst = too_far(check(&nmos(&order, &[tie]), Device::HvNmos));
            assert_eq!((worst.area, worst.distance), (diagonal, 25_000));
        }
    }

    #[test]
    fn uses_the_nearest_tie_in_either_order() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let below = Rect::new(0, 0, 1000, 300);
        let above = Rect::new(0, 5000, 1000, 5300);
        let far = Rect::new(0, -30_000, 1000, -29_700);
        let cases = [([below, above], 1_700), ([above, below], 1_700), ([far, above], 4_000), ([above, far], 4_000)];
        for (ties, expected) in cases {
            println!("ties {ties:?}");
            let found = check(&nmos(&[diffusion], &ties), Device::HvNmos).unwrap();
            assert_eq!(found.lu_b.unwrap().distance, expected);
            let found = check(&pmos(&[diffusion], &ties), Device::HvPmos).unwrap();
            assert_eq!(found.lu_a.unwrap().distance, expected);
        }
    }

    #[test]
    fn fails_when_the_tie_has_no_psd() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        let mut shapes = without(nmos(&[diffusion], &[tie]), PSD);
        shapes.push(shape(PSD, Rect::new(50_000, 50_000, 51_000, 51_000)));
        assert_eq!(check(&shapes, Device::HvNmos), Err(LatchupError::NoTie { rule: LU_B, area: diffusion }));

        let shapes = without(nmos(&[diffusion], &[tie]), PSD);
        let missing = LatchupError::MissingLayer { layer: PSD, device: Device::HvNmos };
        assert_eq!(check(&shapes, Device::HvNmos), Err(missing));
    }

    #[test]
    fn fails_when_the_tie_has_no_contact() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        let tie_contact = contact_in(&tie);
        for (device, shapes, rule) in [
            (Device::HvNmos, nmos(&[diffusion], &[tie]), LU_B),
            (Device::HvPmos, pmos(&[diffusion], &[tie]), LU_A),
        ] {
            let shapes: Vec<Shape> = shapes.into_iter().filter(|s| *s != tie_contact).collect();
            assert_eq!(check(&shapes, device), Err(LatchupError::NoTie { rule, area: diffusion }));
            assert_eq!(
                check(&without(shapes, CONT), device),
                Err(LatchupError::MissingLayer { layer: CONT, device })
            );
        }
    }

    #[test]
    fn fails_for_pmos_without_nwell() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        let shapes = without(pmos(&[diffusion], &[tie]), NWELL);
        let missing = LatchupError::MissingLayer { layer: NWELL, device: Device::HvPmos };
        assert_eq!(check(&shapes, Device::HvPmos), Err(missing.clone()));
        assert_eq!(check(&nmos(&[diffusion], &[tie]), Device::HvPmos), Err(missing));
    }

    #[test]
    fn fails_without_a_diffusion_of_its_device() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        assert_eq!(
            check(&pmos(&[diffusion], &[tie]), Device::HvNmos),
            Err(LatchupError::NoDiffusion { rule: LU_B, device: Device::HvNmos })
        );
        let shapes = without(pmos(&[diffusion], &[tie]), PSD);
        let mut shapes: Vec<Shape> = shapes.into_iter().filter(|s| s.rect != diffusion).collect();
        shapes.push(shape(PSD, Rect::new(50_000, 50_000, 51_000, 51_000)));
        let none = LatchupError::NoDiffusion { rule: LU_A, device: Device::HvPmos };
        assert_eq!(check(&shapes, Device::HvPmos), Err(none));
    }

    #[test]
    fn fails_without_activ() {
        let tie = Rect::new(0, 0, 1000, 300);
        let shapes = without(nmos(&[Rect::new(0, 1000, 1000, 2000)], &[tie]), ACTIV);
        let missing = Err(LatchupError::MissingLayer { layer: ACTIV, device: Device::HvNmos });
        assert_eq!(check(&shapes, Device::HvNmos), missing);
        assert_eq!(check(&[], Device::HvNmos), missing);
    }

    #[test]
    fn fails_on_an_empty_rectangle() {
        let tie = Rect::new(0, 0, 1000, 300);
        let mut shapes = nmos(&[Rect::new(0, 1000, 1000, 2000)], &[tie]);
        shapes.push(shape(ACTIV, Rect::new(0, 3000, 0, 4000)));
        assert_eq!(
            check(&shapes, Device::HvNmos),
            Err(LatchupError::Degenerate { layer: ACTIV, rect: Rect::new(0, 3000, 0, 4000) })
        );
    }

    #[test]
    fn fails_on_a_partly_covered_activ() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        let mut shapes = nmos(&[diffusion], &[tie]);
        shapes.push(shape(PSD, Rect::new(500, 900, 1100, 2100)));
        assert_eq!(check(&shapes, Device::HvNmos), Err(LatchupError::PartlyCovered { activ: diffusion, layer: PSD }));

        let mut shapes = nmos(&[diffusion], &[tie]);
        shapes.push(shape(NWELL, Rect::new(-1000, 1500, 2000, 3000)));
        assert_eq!(check(&shapes, Device::HvNmos), Err(LatchupError::PartlyCovered { activ: diffusion, layer: NWELL }));
    }

    #[test]
    fn joins_abutting_covers_and_refuses_a_gap() {
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        let tie = Rect::new(0, 0, 1000, 300);
        let halves = |gap: Nm| {
            let mut shapes = without(nmos(&[diffusion], &[tie]), PSD);
            shapes.push(shape(PSD, Rect::new(-30, -30, 500, 330)));
            shapes.push(shape(PSD, Rect::new(500 + gap, -30, 1030, 330)));
            shapes
        };
        assert_eq!(check(&halves(0), Device::HvNmos).unwrap().lu_b.unwrap().distance, 1_700);
        assert_eq!(check(&halves(5), Device::HvNmos), Err(LatchupError::PartlyCovered { activ: tie, layer: PSD }));
    }

    #[test]
    fn checks_the_other_rule_too() {
        // a P+ diffusion in an NWell without an NWell tie, beside a good nmos
        let mut shapes = nmos(&[Rect::new(0, 1000, 1000, 2000)], &[Rect::new(0, 0, 1000, 300)]);
        let p_plus = Rect::new(10_000, 1000, 11_000, 2000);
        shapes.extend([shape(ACTIV, p_plus), shape(PSD, p_plus.grow(180))]);
        let mut untied = shapes.clone();
        untied.push(shape(NWELL, p_plus.grow(620)));
        assert_eq!(check(&untied, Device::HvNmos), Err(LatchupError::NoTie { rule: LU_A, area: p_plus }));

        // add an NWell tie 25 um above the diffusion's bottom edge
        let tie = Rect::new(10_000, 26_000, 11_000, 26_300);
        shapes.extend([shape(ACTIV, tie), contact_in(&tie), shape(NWELL, p_plus.union(&tie).grow(620))]);
        let worst = too_far(check(&shapes, Device::HvNmos));
        assert_eq!((worst.rule, worst.area, worst.distance), (LU_A, p_plus, 25_000));
    }

    #[test]
    fn names_the_rule_and_the_distance() {
        let tie = Rect::new(-1000, 0, 0, 300);
        let error = check(&nmos(&[Rect::new(500, 800, 12_003, 16_304)], &[tie]), Device::HvNmos).unwrap_err();
        let text = ArrayError::Latchup(error).to_string();
        println!("{text}");
        assert!(text.starts_with("LU.b: "), "{text}");
        assert!(text.contains("up to 20.005 um") && text.contains("above 20.000 um"), "{text}");
    }

    #[test]
    fn agrees_with_a_hand_calculation_on_built_arrays() {
        // strip top to the first diffusion top: tie gap 0.30 + gate bar 0.88 + finger 1.00 = 2.18 um;
        // each further row adds finger 1.00 + drain strap 0.40 + gate bar 0.88 + row gap 0.30 = 2.58 um
        for device in [Device::HvNmos, Device::HvPmos] {
            let unit = UnitMos::new(device, 2000, 500, 2).unwrap();
            for (rows, expected) in [(1, 2_180), (4, 2_180 + 3 * 2_580)] {
                let cell = MosArray::new(unit, rows, 4).unwrap().build("probe").unwrap();
                let found = check(&cell.shapes, device).unwrap();
                println!("{} {rows}x4: {found:?}", device.short_name());
                let (own, other) = match device {
                    Device::HvNmos => (found.lu_b, found.lu_a),
                    Device::HvPmos => (found.lu_a, found.lu_b),
                };
                assert_eq!(own.unwrap().distance, expected);
                assert_eq!(other, None);
            }
        }
    }

    #[test]
    fn agrees_with_a_hand_calculation_on_a_tall_array() {
        // With 18 um fingers every row gets its own strip, 0.30 + 0.88 + 18.00 = 19.18 um below its
        // diffusion top. A lower row also has the next strip 18.00 + 0.40 + 0.30 = 18.70 um above its
        // diffusion bottom, so the top row is the worst.
        for device in [Device::HvNmos, Device::HvPmos] {
            let unit = UnitMos::new(device, 36_000, 500, 2).unwrap();
            let cell = MosArray::new(unit, 3, 1).unwrap().build("tall").unwrap();
            let ties = cell.shapes.iter().filter(|s| s.layer == ACTIV && s.rect.height() == 300).count();
            assert_eq!(ties, 3);
            let found = check(&cell.shapes, device).unwrap();
            println!("{} 3x1 tall: {found:?}", device.short_name());
            let own = if device == Device::HvNmos { found.lu_b } else { found.lu_a };
            let worst = own.unwrap();
            assert_eq!(worst.distance, 19_180);
            assert_eq!(worst.area.height(), 18_000);

            let top = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect.y1).max().unwrap();
            assert_eq!(worst.area.y1, top);
        }
    }
}

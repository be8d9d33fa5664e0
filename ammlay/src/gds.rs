//! GDS output through gds21

use crate::geometry::{Nm, Point, Rect};
use crate::placement::{Cell, Pin};
use crate::tech::{Layer, METAL1, METAL1_TEXT, METAL5, METAL5_TEXT, TOPMETAL1, TOPMETAL1_TEXT};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::collections::HashMap;
use std::path::Path;

/// Builds a library holding the cell alone, in 1 nm database units.
pub fn library(cell: &Cell) -> Result<GdsLibrary, String> {
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        let r = shape.rect;
        let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
            .iter()
            .map(|&(x, y)| GdsPoint::new(x as i32, y as i32))
            .collect();
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy,
            ..Default::default()
        }));
    }

    // write the placed labels, then one on every pin that holds none of its net
    let mut labels: Vec<(Layer, &str, Point)> = cell.labels.iter().map(|l| (l.layer, l.text.as_str(), l.at)).collect();
    labels.extend(pin_labels(cell)?);
    for (layer, text, at) in labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.to_string(),
            layer: layer.number,
            texttype: layer.datatype,
            xy: GdsPoint::new(at.x as i32, at.y as i32),
            ..Default::default()
        }));
    }

    let mut lib = GdsLibrary::new("ammlay");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    Ok(lib)
}

pub fn save(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)?.save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

fn text_layer(layer: Layer) -> Option<Layer> {
    match layer {
        METAL1 => Some(METAL1_TEXT),
        METAL5 => Some(METAL5_TEXT),
        TOPMETAL1 => Some(TOPMETAL1_TEXT),
        _ => None,
    }
}

/// Labels for the pins that carry no label of their own net, each placed where no other shape of its layer lies.
///
/// A label on a spot shared with other metal would make the pin's shape ambiguous to a reader of the GDS,
/// so the label goes into a free stretch of the pin instead of its centre.
fn pin_labels(cell: &Cell) -> Result<Vec<(Layer, &str, Point)>, String> {
    // index the placed labels by net
    let mut placed: HashMap<(&str, Layer), Vec<Point>> = HashMap::new();
    for label in &cell.labels {
        placed.entry((label.text.as_str(), label.layer)).or_default().push(label.at);
    }

    // find the pins without one
    let mut bare: Vec<(&Pin, Layer)> = Vec::new();
    for pin in &cell.pins {
        let layer = text_layer(pin.layer)
            .ok_or_else(|| format!("{}: no text layer for the pin {} on {}", cell.name, pin.net, pin.layer.name))?;
        let points = placed.get(&(pin.net.as_str(), layer)).map(Vec::as_slice).unwrap_or(&[]);
        if !points.iter().any(|&p| pin.rect.contains_point(p)) {
            bare.push((pin, layer));
        }
    }

    // place each label beside the other metal over its pin
    let mut out = Vec::with_capacity(bare.len());
    for (pin, layer) in bare {
        let others: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == pin.layer && s.rect != pin.rect && touches(&s.rect, &pin.rect))
            .map(|s| s.rect)
            .collect();
        let at = free_point(&pin.rect, &others).ok_or_else(|| {
            format!("{}: the pin {} at {:?} has no spot free of other metal", cell.name, pin.net, pin.rect)
        })?;
        out.push((layer, pin.net.as_str(), at));
    }
    Ok(out)
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Extent of a rectangle along one axis.
fn span(r: &Rect, vertical: bool) -> (Nm, Nm) {
    if vertical {
        (r.y0, r.y1)
    } else {
        (r.x0, r.x1)
    }
}

/// Middle of the longest stretch of the rectangle's centre line that no other rectangle covers.
fn free_point(rect: &Rect, others: &[Rect]) -> Option<Point> {
    let tall = rect.height() >= rect.width();
    let centre = rect.center();
    let line = if tall { centre.x } else { centre.y };
    let (start, end) = span(rect, tall);

    // sweep the covered stretches along the centre line
    let mut covered: Vec<(Nm, Nm)> = others
        .iter()
        .filter(|r| {
            let (a, b) = span(r, !tall);
            a <= line && line <= b
        })
        .map(|r| span(r, tall))
        .collect();
    covered.sort();
    let mut best: Option<(Nm, Nm)> = None;
    let mut cursor = start;
    for (a, b) in covered.into_iter().chain([(end + 1, end + 1)]) {
        let last = a.min(end + 1) - 1;
        if a > cursor && best.is_none_or(|(x, y)| last - cursor > y - x) {
            best = Some((cursor, last));
        }
        cursor = cursor.max(b + 1);
    }

    let (a, b) = best?;
    let middle = a + (b - a) / 2;
    Some(if tall { Point::new(line, middle) } else { Point::new(middle, line) })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn labels_a_bare_pin_off_other_metal() {
        let mut cell = Cell::new("probe");
        let spine = Rect::new(0, 0, 200, 1000);
        cell.rect(METAL1, spine);
        cell.pin("VSS", METAL1, spine);
        cell.rect(METAL1, Rect::new(0, 0, 500, 300));
        cell.rect(METAL1, Rect::new(-100, 400, 300, 950));
        let labels = pin_labels(&cell).unwrap();
        assert_eq!(labels, vec![(METAL1_TEXT, "VSS", Point::new(100, 350))]);
    }

    #[test]
    fn takes_the_longest_free_stretch_in_either_order() {
        let rect = Rect::new(0, 0, 1000, 100);
        let short = Rect::new(100, 0, 200, 100);
        let long = Rect::new(300, 0, 400, 100);
        for others in [[short, long], [long, short]] {
            assert_eq!(free_point(&rect, &others), Some(Point::new(700, 50)));
        }
    }

    #[test]
    fn skips_a_stretch_nested_in_another() {
        let rect = Rect::new(0, 0, 100, 1000);
        let others = [Rect::new(0, 0, 100, 600), Rect::new(0, 100, 100, 200)];
        assert_eq!(free_point(&rect, &others), Some(Point::new(50, 800)));
    }

    #[test]
    fn keeps_a_pin_that_is_labelled_already() {
        let mut cell = Cell::new("probe");
        let strap = Rect::new(0, 0, 1000, 200);
        cell.rect(METAL1, strap);
        cell.pin("D_0_0", METAL1, strap);
        cell.label(METAL1_TEXT, "D_0_0", Point::new(500, 100));
        assert!(pin_labels(&cell).unwrap().is_empty());
        cell.labels[0].text = "S_0_0".into();
        assert_eq!(pin_labels(&cell).unwrap().len(), 1);
    }

    #[test]
    fn refuses_a_pin_covered_by_other_metal() {
        let mut cell = Cell::new("probe");
        let spine = Rect::new(0, 0, 200, 1000);
        cell.pin("VSS", METAL1, spine);
        cell.rect(METAL1, Rect::new(-10, -10, 210, 1010));
        assert!(pin_labels(&cell).unwrap_err().contains("no spot free"));
    }

    #[test]
    fn refuses_a_pin_without_a_text_layer() {
        let mut cell = Cell::new("probe");
        cell.pin("VSS", crate::tech::ACTIV, Rect::new(0, 0, 200, 1000));
        assert!(pin_labels(&cell).unwrap_err().contains("no text layer"));
    }
}

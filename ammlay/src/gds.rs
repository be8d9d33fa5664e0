//! GDS output through gds21

use crate::placement::Cell;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

/// Builds a library holding the cell alone, in 1 nm database units.
pub fn library(cell: &Cell) -> GdsLibrary {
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
    for label in &cell.labels {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new("ammlay");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    lib
}

pub fn save(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell).save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}

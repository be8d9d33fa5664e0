//! LEF abstracts through lef21

use crate::geometry::Nm;
use crate::placement::Cell;
use crate::tech::Layer;
use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};
use std::collections::{HashMap, HashSet};
use std::path::Path;

/// Routing layers that the cells draw, from the lowest.
const METALS: [Layer; 5] =
    [crate::tech::METAL1, crate::tech::METAL2, crate::tech::METAL3, crate::tech::METAL5, crate::tech::TOPMETAL1];

fn um(nm: Nm) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &crate::geometry::Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer(name: &str, geometries: Vec<LefGeometry>) -> LefLayerGeometries {
    LefLayerGeometries { layer_name: name.to_string(), geometries, ..Default::default() }
}

/// Builds the abstract: the cell's frame, each port's labelled metal, and the rest of the metal as obstruction.
pub fn library(cell: &Cell) -> LefLibrary {
    let frame = cell.bbox().unwrap_or(crate::geometry::Rect::new(0, 0, 0, 0));
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(-frame.x0), um(-frame.y0)));
    lef_macro.size = Some((um(frame.width()), um(frame.height())));

    // group pin shapes by net, then by layer in drawing order
    let mut by_net: HashMap<&str, Vec<(&str, Vec<LefGeometry>)>> = HashMap::new();
    for pin in &cell.pins {
        let by_layer = by_net.entry(pin.net.as_str()).or_default();
        match by_layer.iter_mut().find(|(name, _)| *name == pin.layer.name) {
            Some((_, shapes)) => shapes.push(rect(&pin.rect)),
            None => by_layer.push((pin.layer.name, vec![rect(&pin.rect)])),
        }
    }

    for port in &cell.ports {
        let by_layer = by_net.get(port.as_str()).cloned().unwrap_or_default();
        let use_ = match port.as_str() {
            "VSS" => LefPinUse::Ground,
            "VDD" => LefPinUse::Power,
            _ => LefPinUse::Signal,
        };
        lef_macro.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: by_layer.into_iter().map(|(name, shapes)| layer(name, shapes)).collect(),
            }],
            ..Default::default()
        });
    }

    // cover the rest of the metal, layer by layer
    let pin_shapes: HashSet<_> = cell.pins.iter().map(|p| (p.layer, p.rect)).collect();
    for metal in METALS {
        let obstruction: Vec<LefGeometry> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == metal)
            .filter(|s| !pin_shapes.contains(&(s.layer, s.rect)))
            .map(|s| rect(&s.rect))
            .collect();
        if !obstruction.is_empty() {
            lef_macro.obs.push(layer(metal.name, obstruction));
        }
    }

    LefLibrary {
        macros: vec![lef_macro],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        units: Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() }),
        ..Default::default()
    }
}

/// Writes the abstract as LEF text.
pub fn text(cell: &Cell) -> Result<String, String> {
    let text = library(cell).to_string().map_err(|e| format!("cannot write the LEF of {}: {e:?}", cell.name))?;

    // drop the semicolon that lef21 3.0.0-pre.2 writes after a MACRO name; LEF readers refuse it
    let bad = format!("MACRO {} ;", cell.name);
    if !text.contains(&bad) {
        return Err(format!("the LEF of {} has no MACRO line", cell.name));
    }
    let note = format!("# {}: written by ammlay from placement data; do not edit\n", cell.name);
    Ok(note + &text.replacen(&bad, &format!("MACRO {}", cell.name), 1))
}

pub fn save(cell: &Cell, path: &Path) -> Result<(), String> {
    std::fs::write(path, text(cell)?).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::unit_mos::UnitMos;
    use crate::tech::Device;
    use crate::tiler::MosArray;

    #[test]
    fn reads_back_with_every_port() {
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        let cell = MosArray::new(unit, 2, 2).unwrap().build("nmos_2x2").unwrap();
        let path = std::env::temp_dir().join("ammlay-lef-test-nmos_2x2.lef");
        save(&cell, &path).unwrap();
        let back = LefLibrary::open(&path).unwrap();
        let names: Vec<&str> = back.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names.len(), cell.ports.len());
        assert!(back.macros[0].pins.iter().all(|p| !p.ports[0].layers.is_empty()));
        let frame = cell.bbox().unwrap();
        assert_eq!((frame.x0, frame.y0), (0, 0));
        assert_eq!(back.macros[0].size, Some((um(frame.width()), um(frame.height()))));
    }
}

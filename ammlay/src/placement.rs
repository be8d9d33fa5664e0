//! Placement data of a cell

use crate::geometry::{Nm, Point, Rect};
use crate::tech::{Device, Layer};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A kit device with its parameters and terminal nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeviceInstance {
    pub name: String,
    pub device: Device,
    /// total width over all fingers
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// A cap_cmim unit with its top plate (TopMetal1) and bottom plate (Metal5) nets.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub top: String,
    pub bottom: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Unit,
    Dummy,
}

/// A placed unit: where it sits in the array and what it is.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub role: Role,
    pub row: usize,
    pub column: usize,
    pub origin: Point,
    /// diffusion of the device, the area that latch-up rules measure
    pub diffusion: Rect,
}

/// Metal that carries a port, for the abstract view.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A tie to the substrate or to an NWell.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Tie {
    pub net: String,
    pub diffusion: Rect,
    pub in_nwell: bool,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub devices: Vec<DeviceInstance>,
    pub capacitors: Vec<Capacitor>,
    pub instances: Vec<Instance>,
    pub ties: Vec<Tie>,
    pub pins: Vec<Pin>,
    /// port nets in subcircuit order
    pub ports: Vec<String>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: Point) {
        self.labels.push(Label { layer, text: text.into(), at });
    }

    pub fn pin(&mut self, net: impl Into<String>, layer: Layer, rect: Rect) {
        self.pins.push(Pin { net: net.into(), layer, rect });
    }

    /// Moves everything placed so far by (dx, dy).
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for label in &mut self.labels {
            label.at = Point::new(label.at.x + dx, label.at.y + dy);
        }
        for instance in &mut self.instances {
            instance.origin = Point::new(instance.origin.x + dx, instance.origin.y + dy);
            instance.diffusion = instance.diffusion.translate(dx, dy);
        }
        for tie in &mut self.ties {
            tie.diffusion = tie.diffusion.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_on(&self, layer: Layer) -> Option<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Copies another cell's shapes and labels into this one, moved by (dx, dy).
    pub fn absorb(&mut self, other: &Cell, dx: Nm, dy: Nm) {
        for shape in &other.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.translate(dx, dy) });
        }
        for label in &other.labels {
            self.labels.push(Label {
                layer: label.layer,
                text: label.text.clone(),
                at: Point::new(label.at.x + dx, label.at.y + dy),
            });
        }
        self.devices.extend(other.devices.iter().cloned());
        self.capacitors.extend(other.capacitors.iter().cloned());
    }
}

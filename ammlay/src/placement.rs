//! Placement data of a cell

use crate::geometry::{Nm, Point, Rect};
use crate::tech::Layer;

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

/// One terminal of a device and the net on it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub name: &'static str,
    pub net: String,
}

/// The value of a device parameter, written in SPICE units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Value {
    Length(Nm),
    Count(u32),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Param {
    pub name: &'static str,
    pub value: Value,
}

/// A kit device with its model, its terminals in the model's order and its parameters.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct DeviceInstance {
    pub name: String,
    pub model: &'static str,
    pub terminals: Vec<Terminal>,
    pub params: Vec<Param>,
}

impl DeviceInstance {
    pub fn new(name: impl Into<String>, model: &'static str, terminals: &[(&'static str, &str)], params: &[(&'static str, Value)]) -> Self {
        DeviceInstance {
            name: name.into(),
            model,
            terminals: terminals.iter().map(|&(name, net)| Terminal { name, net: net.to_string() }).collect(),
            params: params.iter().map(|&(name, value)| Param { name, value }).collect(),
        }
    }

    /// The net on a terminal, by the terminal's name.
    pub fn net(&self, terminal: &str) -> Option<&str> {
        self.terminals.iter().find(|t| t.name == terminal).map(|t| t.net.as_str())
    }

    pub fn net_mut(&mut self, terminal: &str) -> Option<&mut String> {
        self.terminals.iter_mut().find(|t| t.name == terminal).map(|t| &mut t.net)
    }

    pub fn nets(&self) -> Vec<&str> {
        self.terminals.iter().map(|t| t.net.as_str()).collect()
    }

    pub fn param(&self, name: &str) -> Option<Value> {
        self.params.iter().find(|p| p.name == name).map(|p| p.value)
    }

    pub fn param_mut(&mut self, name: &str) -> Option<&mut Value> {
        self.params.iter_mut().find(|p| p.name == name).map(|p| &mut p.value)
    }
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
    /// kit devices in netlist order: MOS units, dummies and capacitors alike
    pub devices: Vec<DeviceInstance>,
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
    }
}

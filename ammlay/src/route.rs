//! Straps, tracks and via stacks

use crate::geometry::{floor_grid, um, Nm, Point, Rect, GRID};
use crate::placement::Cell;
use crate::tech::*;
use std::fmt;

/// A routing metal with its width, spacing and area rules.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Metal {
    pub layer: Layer,
    pub width: Rule,
    pub space: Rule,
    pub area: Rule,
}

/// A cut between two routing metals with its rules and the enclosures of the metal below and above.
///
/// Each enclosure is drawn as the larger of the side and endcap rules on every side, so that any side of a
/// landing may serve as the endcap that V1.c1, M2.c1, V2.c1 and M3.c1 ask for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Cut {
    pub layer: Layer,
    pub below: Layer,
    pub above: Layer,
    pub width: Rule,
    pub space: Rule,
    pub below_side: Rule,
    pub below_endcap: Rule,
    pub above_side: Rule,
    pub above_endcap: Rule,
}

impl Cut {
    pub fn below_enclosure(&self) -> Nm {
        self.below_side.value.max(self.below_endcap.value)
    }

    pub fn above_enclosure(&self) -> Nm {
        self.above_side.value.max(self.above_endcap.value)
    }
}

/// Routing metals from the bottom up.
pub static METALS: [Metal; 3] = [
    Metal { layer: METAL1, width: M1_A, space: M1_B, area: M1_D },
    Metal { layer: METAL2, width: M2_A, space: M2_B, area: M2_D },
    Metal { layer: METAL3, width: M3_A, space: M3_B, area: M3_D },
];

/// Cuts from the bottom up, CUTS[i] between METALS[i] and METALS[i + 1].
pub static CUTS: [Cut; 2] = [
    Cut {
        layer: VIA1,
        below: METAL1,
        above: METAL2,
        width: V1_A,
        space: V1_B,
        below_side: V1_C,
        below_endcap: V1_C1,
        above_side: M2_C,
        above_endcap: M2_C1,
    },
    Cut {
        layer: VIA2,
        below: METAL2,
        above: METAL3,
        width: V2_A,
        space: V2_B,
        below_side: V2_C,
        below_endcap: V2_C1,
        above_side: M3_C,
        above_endcap: M3_C1,
    },
];

/// A rectangle of metal on a routing layer that belongs to a net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Terminal {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

impl Terminal {
    pub fn new(net: impl Into<String>, layer: Layer, rect: Rect) -> Terminal {
        Terminal { net: net.into(), layer, rect }
    }
}

/// Direction of a track.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axis {
    /// along a row, at a fixed y
    Horizontal,
    /// along a column, at a fixed x
    Vertical,
}

#[derive(Debug, Clone, PartialEq)]
pub enum RouteError {
    NotRouting(&'static str),
    OffGrid { layer: &'static str, rect: Rect },
    Narrow { layer: &'static str, width: Nm, rule: &'static Rule },
    Diagonal { from: Point, to: Point },
    NoTerminals,
    MixedNets { net: String, other: String },
    NotDrawn(Terminal),
    Conflict { net: String, other: String, layer: &'static str, gap: f64, rule: &'static Rule },
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RouteError::NotRouting(layer) => write!(f, "{layer} is not a routing layer (Metal1 to Metal3)"),
            RouteError::OffGrid { layer, rect } => {
                write!(f, "a route shape on {layer} at {rect:?} is off the {GRID} nm grid")
            }
            RouteError::Narrow { layer, width, rule } => write!(
                f,
                "a {} um wire on {layer} is narrower than the {} of {}",
                um(*width),
                rule.quantity(),
                rule.name
            ),
            RouteError::Diagonal { from, to } => {
                write!(f, "a strap from {from:?} to {to:?} is neither horizontal nor vertical")
            }
            RouteError::NoTerminals => write!(f, "a track needs at least one terminal"),
            RouteError::MixedNets { net, other } => {
                write!(f, "a route of net {net} was given a terminal of net {other}")
            }
            RouteError::NotDrawn(terminal) => write!(
                f,
                "the terminal of net {} on {} at {:?} is not drawn in the cell",
                terminal.net, terminal.layer.name, terminal.rect
            ),
            RouteError::Conflict { net, other, layer, gap, rule } => write!(
                f,
                "a route of net {net} on {layer} comes {:.3} um from net {other}, below the {} of {}",
                gap / 1000.0,
                rule.quantity(),
                rule.name
            ),
        }
    }
}

/// Name of a cell shape that no terminal or route has given a net.
pub const UNNAMED: &str = "(unnamed)";

/// Draws routes into a cell and keeps the net of every shape it has drawn or been given.
pub struct Router<'a> {
    cell: &'a mut Cell,
    owned: Vec<Terminal>,
}

fn metal_index(layer: Layer) -> Result<usize, RouteError> {
    METALS.iter().position(|m| m.layer == layer).ok_or(RouteError::NotRouting(layer.name))
}

/// Gap between two rectangles, or zero where they touch or overlap.
pub fn gap(a: &Rect, b: &Rect) -> f64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
    (dx as f64).hypot(dy as f64)
}

/// A rectangle of the given width around the segment from one point to another, its ends extended by half the width.
fn wire(from: Point, to: Point, width: Nm) -> Rect {
    let half = width / 2;
    Rect::new(from.x, from.y, to.x, to.y).grow(half)
}

fn square(at: Point, side: Nm) -> Rect {
    let half = side / 2;
    Rect::new(at.x - half, at.y - half, at.x + half, at.y + half)
}

impl<'a> Router<'a> {
    pub fn new(cell: &'a mut Cell) -> Router<'a> {
        Router { cell, owned: Vec::new() }
    }

    /// Names the net of metal already drawn in the cell, so that routes of other nets keep away from it.
    pub fn claim(&mut self, terminal: &Terminal) -> Result<(), RouteError> {
        metal_index(terminal.layer)?;
        let drawn = self.cell.shapes.iter().any(|s| s.layer == terminal.layer && s.rect == terminal.rect);
        if !drawn {
            return Err(RouteError::NotDrawn(terminal.clone()));
        }
        if !self.owned.contains(terminal) {
            self.owned.push(terminal.clone());
        }
        Ok(())
    }

    /// Nets of a cell shape: its own claim, or else the nets of the claimed shapes it joins on its layer.
    fn nets_of(&self, layer: Layer, rect: &Rect) -> Vec<&str> {
        let own: Vec<&str> =
            self.owned.iter().filter(|t| t.layer == layer && t.rect == *rect).map(|t| t.net.as_str()).collect();
        if !own.is_empty() {
            return own;
        }
        let mut nets: Vec<&str> = self
            .owned
            .iter()
            .filter(|t| t.layer == layer && joins(&t.rect, rect))
            .map(|t| t.net.as_str())
            .collect();
        nets.sort_unstable();
        nets.dedup();
        nets
    }

    /// Refuses a shape that would touch or come within the spacing rule of another net's shape, or of its own net's
    /// shape without joining it.
    ///
    /// Cuts keep their spacing whatever their nets, since the kit's V1.b and V2.b hold between any two cuts.
    fn check(&self, net: &str, layer: Layer, rect: &Rect, route: &[(Layer, Rect)]) -> Result<(), RouteError> {
        if !rect.on_grid() {
            return Err(RouteError::OffGrid { layer: layer.name, rect: *rect });
        }
        let (rule, is_cut) = match METALS.iter().find(|m| m.layer == layer) {
            Some(metal) => (&metal.space, false),
            None => (&CUTS.iter().find(|c| c.layer == layer).ok_or(RouteError::NotRouting(layer.name))?.space, true),
        };

        // gather the cell's shapes within the rule with their nets, and the route's other shapes
        let mut neighbours: Vec<(Rect, Vec<&str>)> = Vec::new();
        for shape in self.cell.shapes.iter().filter(|s| s.layer == layer && gap(rect, &s.rect) < rule.value as f64) {
            neighbours.push((shape.rect, self.nets_of(layer, &shape.rect)));
        }
        for (other_layer, other) in route {
            if *other_layer == layer && other != rect {
                neighbours.push((*other, vec![net]));
            }
        }

        for (other, nets) in neighbours {
            let distance = gap(rect, &other);
            if distance >= rule.value as f64 {
                continue;
            }

            // let metal join its own net or close the gap with it, and a cut fall on its own place again
            let same = nets.len() == 1 && nets[0] == net;
            let merges = if is_cut {
                other == *rect
            } else {
                joins(rect, &other) || self.bridged(net, layer, rect, &other, route)
            };
            if same && merges {
                continue;
            }
            let fallback = if nets.is_empty() { UNNAMED } else { net };
            let named = nets.iter().find(|&&n| n != net).copied().unwrap_or(fallback);
            return Err(RouteError::Conflict {
                net: net.to_string(),
                other: named.to_string(),
                layer: layer.name,
                gap: distance,
                rule,
            });
        }
        Ok(())
    }

    /// Whether one shape of a net, drawn or in the route, covers the whole gap between two others of that net.
    fn bridged(&self, net: &str, layer: Layer, a: &Rect, b: &Rect, route: &[(Layer, Rect)]) -> bool {
        let between = |a0: Nm, a1: Nm, b0: Nm, b1: Nm| {
            if a1 < b0 {
                (a1, b0)
            } else if b1 < a0 {
                (b1, a0)
            } else {
                (a0.max(b0), a1.min(b1))
            }
        };
        let (x0, x1) = between(a.x0, a.x1, b.x0, b.x1);
        let (y0, y1) = between(a.y0, a.y1, b.y0, b.y1);
        let cover = |r: &Rect| r.x0 <= x0 && x1 <= r.x1 && r.y0 <= y0 && y1 <= r.y1;
        let drawn = self.owned.iter().any(|t| t.net == net && t.layer == layer && cover(&t.rect));
        drawn || route.iter().any(|(l, r)| *l == layer && cover(r))
    }

    /// Checks every shape of a route, then draws them all, or draws nothing.
    fn commit(&mut self, net: &str, shapes: Vec<(Layer, Rect)>) -> Result<(), RouteError> {
        for (layer, rect) in &shapes {
            self.check(net, *layer, rect, &shapes)?;
        }
        for (layer, rect) in shapes {
            let terminal = Terminal::new(net, layer, rect);
            let drawn = self.cell.shapes.iter().any(|s| s.layer == layer && s.rect == rect);
            if drawn && self.owned.contains(&terminal) {
                continue;
            }
            self.cell.rect(layer, rect);
            self.owned.push(terminal);
        }
        Ok(())
    }

    fn wire_width(&self, layer: Layer, width: Nm) -> Result<Nm, RouteError> {
        let metal = &METALS[metal_index(layer)?];
        if width < metal.width.value {
            return Err(RouteError::Narrow { layer: layer.name, width, rule: &metal.width });
        }
        if width % (2 * GRID) != 0 {
            return Err(RouteError::OffGrid { layer: layer.name, rect: Rect::new(0, 0, width, width) });
        }
        Ok(width)
    }

    /// Shapes of a via stack between two routing metals at one point.
    fn stack_shapes(&self, at: Point, from: Layer, to: Layer) -> Result<Vec<(Layer, Rect)>, RouteError> {
        let (a, b) = (metal_index(from)?, metal_index(to)?);
        let (low, high) = (a.min(b), a.max(b));
        let mut shapes = Vec::new();
        if low == high {
            return Ok(shapes);
        }

        // land each cut on the metal below and above
        let mut landings: Vec<Rect> = vec![square(at, 0); high - low + 1];
        for (step, cut) in CUTS[low..high].iter().enumerate() {
            let via = square(at, cut.width.value);
            shapes.push((cut.layer, via));
            for (k, enclosure) in [(step, cut.below_enclosure()), (step + 1, cut.above_enclosure())] {
                landings[k] = landings[k].union(&via.grow(enclosure));
            }
        }

        // widen each landing to its metal's width, and an inner landing, which stands alone, to its area
        for (k, landing) in landings.iter_mut().enumerate() {
            let metal = METALS[low + k];
            if landing.width() < metal.width.value {
                *landing = landing.union(&square(at, metal.width.value));
            }
            let inner = k > 0 && k < high - low;
            if inner && landing.area() < metal.area.value as i128 {
                let needed = (metal.area.value as i128 + landing.height() as i128 - 1) / landing.height() as i128;
                let step = 2 * GRID;
                let side = (needed as Nm + step - 1) / step * step;
                *landing = landing.union(&Rect::new(at.x - side / 2, landing.y0, at.x + side / 2, landing.y1));
            }
            shapes.push((metal.layer, *landing));
        }
        Ok(shapes)
    }

    /// Draws a via stack of one net between two routing metals, each cut enclosed by the metal below and above.
    pub fn via_stack(&mut self, net: &str, at: Point, from: Layer, to: Layer) -> Result<(), RouteError> {
        let shapes = self.stack_shapes(at, from, to)?;
        self.commit(net, shapes)
    }

    /// Draws a straight wire of one net on one metal between two points on a row or a column.
    pub fn strap(&mut self, net: &str, layer: Layer, from: Point, to: Point, width: Nm) -> Result<(), RouteError> {
        let width = self.wire_width(layer, width)?;
        if from.x != to.x && from.y != to.y {
            return Err(RouteError::Diagonal { from, to });
        }
        self.commit(net, vec![(layer, wire(from, to, width))])
    }

    /// Draws a wire along a row or column that joins terminals of one net, with a stub and a via stack to each.
    ///
    /// A terminal that the track's centre line crosses is joined where it crosses; any other is reached by a stub
    /// on the track's metal to its centre.
    pub fn track(
        &mut self,
        layer: Layer,
        axis: Axis,
        at: Nm,
        width: Nm,
        terminals: &[Terminal],
    ) -> Result<(), RouteError> {
        let width = self.wire_width(layer, width)?;
        let first = terminals.first().ok_or(RouteError::NoTerminals)?;
        let net = first.net.clone();

        // name the terminals, all of one net
        for terminal in terminals {
            if terminal.net != net {
                return Err(RouteError::MixedNets { net, other: terminal.net.clone() });
            }
            self.claim(terminal)?;
        }

        // find where each terminal meets the track
        let mut shapes = Vec::new();
        let mut reach: Vec<Nm> = Vec::new();
        for terminal in terminals {
            let middle = terminal.rect.center();
            let centre = Point::new(floor_grid(middle.x), floor_grid(middle.y));
            let (foot, crosses) = match axis {
                Axis::Horizontal => (Point::new(centre.x, at), terminal.rect.y0 <= at && at <= terminal.rect.y1),
                Axis::Vertical => (Point::new(at, centre.y), terminal.rect.x0 <= at && at <= terminal.rect.x1),
            };
            let landing = if crosses { foot } else { centre };
            if !crosses {
                shapes.push((layer, wire(foot, centre, width)));
            }
            shapes.extend(self.stack_shapes(landing, terminal.layer, layer)?);
            reach.push(match axis {
                Axis::Horizontal => foot.x,
                Axis::Vertical => foot.y,
            });
        }

        // draw the track over the reach of its terminals
        let (low, high) = (*reach.iter().min().unwrap(), *reach.iter().max().unwrap());
        let (from, to) = match axis {
            Axis::Horizontal => (Point::new(low, at), Point::new(high, at)),
            Axis::Vertical => (Point::new(at, low), Point::new(at, high)),
        };
        shapes.insert(0, (layer, wire(from, to, width)));
        self.commit(&net, shapes)
    }
}

/// Overlap, or contact along an edge of positive length.
fn joins(a: &Rect, b: &Rect) -> bool {
    let w = a.x1.min(b.x1) - a.x0.max(b.x0);
    let h = a.y1.min(b.y1) - a.y0.max(b.y0);
    w >= 0 && h >= 0 && (w > 0 || h > 0)
}

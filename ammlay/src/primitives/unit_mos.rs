//! Unit thick-oxide MOS cell

use crate::geometry::{floor_grid, um, Nm, Rect, GRID};
use crate::placement::{Cell, DeviceInstance, Value};
use crate::tech::*;
use std::fmt;

/// Sizes of one unit device: total width over its fingers, length and finger count.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct UnitMos {
    pub device: Device,
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum SizeError {
    NoFingers,
    TooMany { fingers: u32, rule: Rule },
    ShortGate { l: Nm, rule: Rule },
    TooLong { what: &'static str, value: Nm, rule: Rule },
    NarrowFinger { finger: Nm, min: Nm },
    FingerOffGrid { w: Nm, fingers: u32 },
    OffGrid { what: &'static str, value: Nm },
}

impl fmt::Display for SizeError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizeError::NoFingers => write!(f, "a device needs at least one finger"),
            SizeError::TooMany { fingers, rule } => {
                write!(f, "{fingers} fingers are above the {} of {}", rule.value, rule.name)
            }
            SizeError::ShortGate { l, rule } => write!(
                f,
                "L = {} um is below {} um, the shortest gate of this device ({})",
                um(*l),
                um(rule.value),
                rule.name
            ),
            SizeError::TooLong { what, value, rule } => {
                write!(f, "{what} = {} um is above the {} um of {}", um(*value), um(rule.value), rule.name)
            }
            SizeError::NarrowFinger { finger, min } => write!(
                f,
                "W per finger = {} um is below the kit's minimum of {} um",
                um(*finger),
                um(*min)
            ),
            SizeError::FingerOffGrid { w, fingers } => write!(
                f,
                "W = {} um over {fingers} fingers is not a whole number of {GRID} nm grid steps per finger",
                um(*w)
            ),
            SizeError::OffGrid { what, value } => {
                write!(f, "{what} = {value} nm is off the {GRID} nm grid")
            }
        }
    }
}

/// Nets of one unit.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MosNets {
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
}

/// Terminals of a MOS unit in the model's order.
pub const MOS_TERMINALS: [&str; 4] = ["d", "g", "s", "b"];

impl MosNets {
    /// The nets in the order of MOS_TERMINALS.
    pub fn list(&self) -> Vec<String> {
        vec![self.drain.clone(), self.gate.clone(), self.source.clone(), self.bulk.clone()]
    }

    /// Takes the nets in the order of MOS_TERMINALS.
    pub fn from_list(nets: &[String]) -> MosNets {
        MosNets { drain: nets[0].clone(), gate: nets[1].clone(), source: nets[2].clone(), bulk: nets[3].clone() }
    }
}

// vertical frame of a unit, relative to the bottom of its diffusion
pub const DRAIN_STRAP: (Nm, Nm) = (200, 400);
pub const SOURCE_STRAP: (Nm, Nm) = (-400, -200);
pub const GATE_STRAP: (Nm, Nm) = (-860, -600);
pub const GATE_BAR: (Nm, Nm) = (-880, -580);
pub const GATE_CONTACT: (Nm, Nm) = (-810, -650);

/// Outer source/drain: contact enclosure, contact and contact-to-gate space.
pub const SD_OUTER: Nm = CNT_C.value + CNT_A.value + CNT_F.value;
/// Inner source/drain between two gates.
pub const SD_INNER: Nm = 2 * CNT_F.value + CNT_A.value;

impl UnitMos {
    pub fn new(device: Device, w: Nm, l: Nm, fingers: u32) -> Result<UnitMos, SizeError> {
        let unit = UnitMos { device, w, l, fingers };
        unit.validate()?;
        Ok(unit)
    }

    pub fn validate(&self) -> Result<(), SizeError> {
        // count the fingers
        if self.fingers == 0 {
            return Err(SizeError::NoFingers);
        }
        if self.fingers as i64 > MAX_FINGERS.value {
            return Err(SizeError::TooMany { fingers: self.fingers, rule: MAX_FINGERS });
        }

        // bound W and L
        for (what, value) in [("W", self.w), ("L", self.l)] {
            if value % GRID != 0 {
                return Err(SizeError::OffGrid { what, value });
            }
        }
        let rule = self.device.min_length();
        if self.l < rule.value {
            return Err(SizeError::ShortGate { l: self.l, rule });
        }
        if self.l > MAX_L.value {
            return Err(SizeError::TooLong { what: "L", value: self.l, rule: MAX_L });
        }
        if self.w > MAX_WIDTH.value {
            return Err(SizeError::TooLong { what: "W", value: self.w, rule: MAX_WIDTH });
        }

        // bound each finger
        if self.w % (self.fingers as Nm * GRID) != 0 {
            return Err(SizeError::FingerOffGrid { w: self.w, fingers: self.fingers });
        }
        let min = self.device.min_finger_width();
        if self.finger_width() < min {
            return Err(SizeError::NarrowFinger { finger: self.finger_width(), min });
        }
        if self.finger_width() > MAX_FINGER_WIDTH.value {
            return Err(SizeError::TooLong {
                what: "W per finger",
                value: self.finger_width(),
                rule: MAX_FINGER_WIDTH,
            });
        }
        Ok(())
    }

    pub fn finger_width(&self) -> Nm {
        self.w / self.fingers as Nm
    }

    /// Width of the diffusion across all fingers.
    pub fn diffusion_length(&self) -> Nm {
        let n = self.fingers as Nm;
        2 * SD_OUTER + n * self.l + (n - 1) * SD_INNER
    }

    /// Left edge of gate i.
    pub fn gate_x(&self, i: u32) -> Nm {
        SD_OUTER + i as Nm * (self.l + SD_INNER)
    }

    /// Centre of source/drain column j; even columns are sources.
    pub fn column_x(&self, j: u32) -> Nm {
        if j == 0 {
            CNT_C.value + CNT_A.value / 2
        } else {
            self.gate_x(j - 1) + self.l + CNT_F.value + CNT_A.value / 2
        }
    }

    /// Bounding box of every shape of the unit, diffusion at the origin.
    pub fn frame(&self) -> Rect {
        Rect::new(0, GATE_BAR.0, self.diffusion_length(), self.finger_width() + DRAIN_STRAP.1)
    }

    pub fn diffusion(&self) -> Rect {
        Rect::new(0, 0, self.diffusion_length(), self.finger_width())
    }

    /// Contact rows along a column of height `span`, with enclosure `margin` at both ends.
    fn contact_rows(span: Nm, margin: Nm) -> Vec<Nm> {
        let room = span - 2 * margin;
        let pitch = CNT_A.value + CNT_B.value;
        let count = ((room + CNT_B.value) / pitch).max(1);
        let used = count * CNT_A.value + (count - 1) * CNT_B.value;
        let start = margin + floor_grid((room - used) / 2);
        (0..count).map(|k| start + k * pitch).collect()
    }

    /// Draws the unit with its diffusion's lower-left corner at the origin.
    pub fn draw(&self, name: &str, nets: &MosNets) -> Cell {
        let mut cell = Cell::new(name);
        let finger = self.finger_width();
        let half = CNT_A.value / 2;

        // diffusion and gates
        cell.rect(ACTIV, self.diffusion());
        for i in 0..self.fingers {
            let x0 = self.gate_x(i);
            cell.rect(GATPOLY, Rect::new(x0, GATE_BAR.0, x0 + self.l, finger + GAT_C.value));
        }
        let first = self.gate_x(0);
        let last = self.gate_x(self.fingers - 1) + self.l;
        cell.rect(GATPOLY, Rect::new(first, GATE_BAR.0, last, GATE_BAR.1));

        // contact the gates on the bar
        for i in 0..self.fingers {
            let x0 = self.gate_x(i);
            for x in Self::contact_rows(self.l, CNT_D.value) {
                cell.rect(CONT, Rect::new(x0 + x, GATE_CONTACT.0, x0 + x + CNT_A.value, GATE_CONTACT.1));
            }
        }

        // contact sources and drains
        let rows = Self::contact_rows(finger, CNT_C.value);
        let bottom = rows[0] - M1_C1.value;
        let top = rows[rows.len() - 1] + CNT_A.value + M1_C1.value;
        for j in 0..=self.fingers {
            let cx = self.column_x(j);
            for &y in &rows {
                cell.rect(CONT, Rect::new(cx - half, y, cx + half, y + CNT_A.value));
            }
            let metal = if j % 2 == 0 {
                Rect::new(cx - half, SOURCE_STRAP.1, cx + half, top)
            } else {
                Rect::new(cx - half, bottom, cx + half, finger + DRAIN_STRAP.0)
            };
            cell.rect(METAL1, metal);
        }

        // strap drains, sources and gates
        for strap in self.straps() {
            cell.rect(METAL1, strap);
        }

        cell.devices.push(self.device(name, nets));
        cell
    }

    /// The unit's device line with its nets.
    pub fn device(&self, name: &str, nets: &MosNets) -> DeviceInstance {
        let terminals = [
            (MOS_TERMINALS[0], nets.drain.as_str()),
            (MOS_TERMINALS[1], nets.gate.as_str()),
            (MOS_TERMINALS[2], nets.source.as_str()),
            (MOS_TERMINALS[3], nets.bulk.as_str()),
        ];
        let params = [("w", Value::Length(self.w)), ("l", Value::Length(self.l)), ("ng", Value::Count(self.fingers))];
        DeviceInstance::new(name, self.device.model(), &terminals, &params)
    }

    /// Strap rectangles of drain, source and gate, relative to the diffusion origin.
    pub fn straps(&self) -> [Rect; 3] {
        let finger = self.finger_width();
        let length = self.diffusion_length();
        [
            Rect::new(0, finger + DRAIN_STRAP.0, length, finger + DRAIN_STRAP.1),
            Rect::new(0, SOURCE_STRAP.0, length, SOURCE_STRAP.1),
            Rect::new(0, GATE_STRAP.0, length, GATE_STRAP.1),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nets() -> MosNets {
        MosNets { drain: "D".into(), gate: "G".into(), source: "S".into(), bulk: "B".into() }
    }

    #[test]
    fn refuses_sizes_below_the_kit_minimum() {
        assert!(matches!(UnitMos::new(Device::HvNmos, 2000, 445, 2), Err(SizeError::ShortGate { .. })));
        assert!(UnitMos::new(Device::HvNmos, 2000, 450, 2).is_ok());
        assert!(matches!(UnitMos::new(Device::HvPmos, 2000, 395, 2), Err(SizeError::ShortGate { .. })));
        assert!(UnitMos::new(Device::HvPmos, 2000, 400, 2).is_ok());
        assert!(matches!(UnitMos::new(Device::HvNmos, 605, 500, 2), Err(SizeError::FingerOffGrid { .. })));
        assert!(matches!(UnitMos::new(Device::HvNmos, 580, 500, 2), Err(SizeError::NarrowFinger { .. })));
        assert!(UnitMos::new(Device::HvNmos, 600, 500, 2).is_ok());
        assert!(matches!(UnitMos::new(Device::HvNmos, 2000, 500, 0), Err(SizeError::NoFingers)));
        assert!(matches!(UnitMos::new(Device::HvNmos, 2003, 500, 1), Err(SizeError::OffGrid { .. })));
    }

    #[test]
    fn refuses_sizes_above_the_bounds() {
        let too_long = |result: Result<UnitMos, SizeError>, what: &str| match result {
            Err(SizeError::TooLong { what: found, .. }) => found == what,
            _ => false,
        };
        for device in [Device::HvNmos, Device::HvPmos] {
            println!("bounds of {device:?}");
            assert!(UnitMos::new(device, 2000, 10_000, 2).is_ok());
            assert!(too_long(UnitMos::new(device, 2000, 10_005, 2), "L"));
            assert!(too_long(UnitMos::new(device, 2000, 1_100_000_000, 2), "L"));
            assert!(UnitMos::new(device, 30_000, 500, 100).is_ok());
            assert!(matches!(UnitMos::new(device, 30_300, 500, 101), Err(SizeError::TooMany { fingers: 101, .. })));
            assert!(matches!(UnitMos::new(device, 30_000, 500, u32::MAX), Err(SizeError::TooMany { .. })));
            assert!(UnitMos::new(device, 20_000, 500, 1).is_ok());
            assert!(too_long(UnitMos::new(device, 20_005, 500, 1), "W per finger"));
            assert!(too_long(UnitMos::new(device, 40_010, 500, 2), "W per finger"));
            assert!(UnitMos::new(device, 2_000_000, 500, 100).is_ok());
            assert!(too_long(UnitMos::new(device, 2_000_500, 500, 100), "W"));
            assert!(too_long(UnitMos::new(device, i64::MAX - 7, 500, 1), "W"));
        }
    }

    #[test]
    fn keeps_contact_spacing_to_gates() {
        let unit = UnitMos::new(Device::HvNmos, 3000, 500, 3).unwrap();
        let cell = unit.draw("M", &nets());
        let gates: Vec<Rect> = (0..3).map(|i| Rect::new(unit.gate_x(i), 0, unit.gate_x(i) + 500, 1000)).collect();
        for shape in cell.shapes.iter().filter(|s| s.layer == CONT && s.rect.y0 >= 0) {
            for gate in &gates {
                let gap = (gate.x0 - shape.rect.x1).max(shape.rect.x0 - gate.x1);
                assert!(gap >= CNT_F.value, "contact {:?} is {gap} nm from a gate", shape.rect);
            }
            assert!(shape.rect.x0 >= CNT_C.value && shape.rect.x1 <= unit.diffusion_length() - CNT_C.value);
        }
    }

    #[test]
    fn places_every_shape_on_grid() {
        for (w, l, nf) in [(2000, 500, 2), (300, 450, 1), (12000, 2000, 4), (3150, 455, 3)] {
            let unit = UnitMos::new(Device::HvNmos, w, l, nf).unwrap();
            let cell = unit.draw("M", &nets());
            for shape in &cell.shapes {
                assert!(shape.rect.on_grid(), "{:?}", shape);
                assert!(unit.frame().contains_point(shape.rect.corners()[0]));
                assert!(unit.frame().contains_point(shape.rect.corners()[2]));
            }
        }
    }

    #[test]
    fn keeps_metal1_straps_apart() {
        let unit = UnitMos::new(Device::HvNmos, 1000, 500, 2).unwrap();
        let [drain, source, gate] = unit.straps();
        assert!(source.y0 - gate.y1 >= M1_B.value);
        let rows = UnitMos::contact_rows(unit.finger_width(), CNT_C.value);
        assert!(drain.y0 - (rows[rows.len() - 1] + CNT_A.value + M1_C1.value) >= M1_B.value);
        assert!(rows[0] - M1_C1.value - source.y1 >= M1_B.value);
        assert!(GATE_CONTACT.0 - GATE_BAR.0 >= CNT_D.value && GATE_BAR.1 - GATE_CONTACT.1 >= CNT_D.value);
    }
}

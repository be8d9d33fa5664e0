//! MIM capacitor array

use crate::geometry::{floor_grid, um, Nm, Point, Rect, GRID};
use crate::netlist::CAPACITOR_MODEL;
use crate::placement::{Cell, DeviceInstance, Value};
use crate::tech::*;
use crate::tiler::{self, Letters, Pattern};
use std::fmt;

/// Unit side of the capacitor tiles.
pub const DEFAULT_SIDE: Nm = 10_000;

/// Depth of each plate's pin beyond the array: the narrowest TopMetal1.
pub const PIN_DEPTH: Nm = TM1_A.value;

/// Space from a unit's edge to its TopVia1: MIM.d inside the unit, TV1.d where the TopMetal1 ends at the edge.
pub const VIA_MARGIN: Nm = if MIM_D.value > TV1_D.value { MIM_D.value } else { TV1_D.value };

/// Terminals of a cap_cmim unit in the model's order.
pub const MIM_TERMINALS: [&str; 2] = ["plus", "minus"];

/// One cap_cmim unit of w by l.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimUnit {
    pub w: Nm,
    pub l: Nm,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum MimError {
    OffGrid { what: &'static str, value: Nm },
    TooNarrow { what: &'static str, value: Nm, rule: Rule },
    Area { area: i128, rule: Rule },
    Empty { rows: usize, columns: usize },
    TooLarge { rows: usize, columns: usize },
    TotalArea { area: i128, rule: Rule },
}

impl fmt::Display for MimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let um2 = |area: &i128| *area as f64 / 1e6;
        match self {
            MimError::OffGrid { what, value } => {
                write!(f, "the MIM unit's {what} of {} um is off the {GRID} nm grid", um(*value))
            }
            MimError::TooNarrow { what, value, rule } => write!(
                f,
                "the MIM unit's {what} of {} um is below the {} of {} ({})",
                um(*value),
                rule.quantity(),
                rule.name,
                rule.text
            ),
            MimError::Area { area, rule } => write!(
                f,
                "the MIM unit's area of {} um2 is outside the {} of {} ({})",
                um2(area),
                rule.quantity(),
                rule.name,
                rule.text
            ),
            MimError::Empty { rows, columns } => {
                write!(f, "an array needs at least one row and one column, not {rows}x{columns}")
            }
            MimError::TooLarge { rows, columns } => write!(
                f,
                "an array holds at most {} rows ({}) and {} columns ({}), not {rows}x{columns}",
                MAX_ROWS.value, MAX_ROWS.name, MAX_COLUMNS.value, MAX_COLUMNS.name
            ),
            MimError::TotalArea { area, rule } => write!(
                f,
                "the array's MIM area of {} um2 is above the {} of {} ({})",
                um2(area),
                rule.quantity(),
                rule.name,
                rule.text
            ),
        }
    }
}

impl MimUnit {
    pub fn new(w: Nm, l: Nm) -> Result<MimUnit, MimError> {
        let unit = MimUnit { w, l };
        unit.validate()?;
        Ok(unit)
    }

    /// Holds the unit to the MIM width and area rules and to the narrowest TopMetal1 that covers it.
    pub fn validate(&self) -> Result<(), MimError> {
        for (what, value) in [("w", self.w), ("l", self.l)] {
            if value % GRID != 0 {
                return Err(MimError::OffGrid { what, value });
            }
            for rule in [MIM_A, TM1_A] {
                if value < rule.value {
                    return Err(MimError::TooNarrow { what, value, rule });
                }
            }
        }
        let area = self.area();
        if area < MIM_F.value as i128 {
            return Err(MimError::Area { area, rule: MIM_F });
        }
        if area > MIM_G.value as i128 {
            return Err(MimError::Area { area, rule: MIM_G });
        }
        Ok(())
    }

    pub fn area(&self) -> i128 {
        self.w as i128 * self.l as i128
    }

    /// The unit's device line, top plate first.
    pub fn device(&self, name: &str, top: &str, bottom: &str) -> DeviceInstance {
        let params = [("w", Value::Length(self.w)), ("l", Value::Length(self.l))];
        DeviceInstance::new(name, CAPACITOR_MODEL, &[(MIM_TERMINALS[0], top), (MIM_TERMINALS[1], bottom)], &params)
    }

    /// Draws the unit and its vias with its lower-left corner at the origin.
    pub fn draw(&self, name: &str, top: &str, bottom: &str) -> Cell {
        let mut cell = Cell::new(name);
        cell.rect(MIM, self.body());
        for via in self.vias() {
            cell.rect(TOPVIA1, via);
        }
        cell.devices.push(self.device(name, top, bottom));
        cell
    }

    /// The MIM plate of the unit, which is also its frame.
    pub fn body(&self) -> Rect {
        Rect::new(0, 0, self.w, self.l)
    }

    /// TopVia1 squares over a unit whose lower-left corner is at the origin.
    pub fn vias(&self) -> Vec<Rect> {
        let pitch = TV1_A.value + TV1_B.value;
        let along = |side: Nm| {
            let room = side - 2 * VIA_MARGIN;
            let count = (room + TV1_B.value) / pitch;
            let used = count * TV1_A.value + (count - 1) * TV1_B.value;
            let start = VIA_MARGIN + floor_grid((room - used) / 2);
            (0..count).map(move |k| start + k * pitch)
        };
        let mut vias = Vec::new();
        for y in along(self.l) {
            for x in along(self.w) {
                vias.push(Rect::new(x, y, x + TV1_A.value, y + TV1_A.value));
            }
        }
        vias
    }
}

/// The device letter of every unit of a capacitor array.
const UNIT: &str = "C";

/// Rows by columns of one MIM unit, every top plate on one net and every bottom plate on another.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MimArray {
    pub unit: MimUnit,
    pub rows: usize,
    pub columns: usize,
}

impl MimArray {
    pub fn new(unit: MimUnit, rows: usize, columns: usize) -> Result<MimArray, MimError> {
        if rows == 0 || columns == 0 {
            return Err(MimError::Empty { rows, columns });
        }
        if rows > MAX_ROWS.value as usize || columns > MAX_COLUMNS.value as usize {
            return Err(MimError::TooLarge { rows, columns });
        }
        unit.validate()?;
        let area = unit.area() * (rows * columns) as i128;
        if area > MIM_GR.value as i128 {
            return Err(MimError::TotalArea { area, rule: MIM_GR });
        }
        Ok(MimArray { unit, rows, columns })
    }

    /// Space between neighbouring units.
    pub fn spacing(&self) -> Nm {
        MIM_B.value
    }

    /// Lays out the units over one Metal5 plate, joins their top plates under one TopMetal1 plate,
    /// and gives each plate a pin beyond the array: the top plate's above it, the bottom plate's below.
    pub fn build(&self, name: &str, top: &str, bottom: &str) -> Cell {
        let mut cell = Cell::new(name);
        let MimUnit { w, l } = self.unit;
        let space = self.spacing();
        let width = self.columns as Nm * (w + space) - space;
        let height = self.rows as Nm * (l + space) - space;

        // draw the units and their vias
        let letters = Letters::from([(UNIT.to_string(), vec![top.to_string(), bottom.to_string()])]);
        let pattern = Pattern::filled(self.rows, self.columns, |_, _| UNIT.to_string());
        let origin = |r: usize, c: usize| Point::new(c as Nm * (w + space), r as Nm * (l + space));
        tiler::place(&mut cell, &self.unit, &pattern, &letters, &[], origin, |r, c, _| format!("C{r}_{c}"), |_, _| {})
            .expect("every unit of a capacitor array is the one device");

        // join the top plates over the array, its edges on the outer unit edges
        cell.rect(TOPMETAL1, Rect::new(0, 0, width, height));
        let top_pin = Rect::new(0, height, width, height + PIN_DEPTH);
        cell.rect(TOPMETAL1, top_pin);
        cell.pin(top, TOPMETAL1, top_pin);
        cell.label(TOPMETAL1_TEXT, top, top_pin.center());

        // join the bottom plates under the array
        let plate = Rect::new(0, 0, width, height).grow(MIM_C.value);
        cell.rect(METAL5, plate);
        let bottom_pin = Rect::new(plate.x0, plate.y0 - PIN_DEPTH, plate.x1, plate.y0);
        cell.rect(METAL5, bottom_pin);
        cell.pin(bottom, METAL5, bottom_pin);
        cell.label(METAL5_TEXT, bottom, bottom_pin.center());

        // put the lower-left corner at the origin
        let frame = cell.bbox().expect("an array has shapes");
        cell.translate(-frame.x0, -frame.y0);
        cell.ports = vec![top.to_string(), bottom.to_string()];
        cell
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn built(rows: usize, columns: usize, w: Nm, l: Nm) -> Cell {
        MimArray::new(MimUnit::new(w, l).unwrap(), rows, columns).unwrap().build("probe", "TOP", "BOT")
    }

    #[test]
    fn places_every_unit_once() {
        for (rows, columns) in [(1, 1), (2, 3), (3, 2), (4, 4)] {
            let cell = built(rows, columns, 10_000, 10_000);
            println!("{rows}x{columns}: {} units", on(&cell, MIM).len());
            assert_eq!(on(&cell, MIM).len(), rows * columns);
            assert_eq!(cell.devices.len(), rows * columns);
            let side = Some(Value::Length(10_000));
            assert!(cell.devices.iter().all(|c| (c.model, c.param("w"), c.param("l")) == (CAPACITOR_MODEL, side, side)));
        }
    }

    #[test]
    fn spaces_the_units_by_the_mim_rule() {
        let cell = built(2, 2, 10_000, 12_000);
        let mut units = on(&cell, MIM);
        units.sort();
        println!("units {units:?}");
        let (a, b) = (units[0], units[1]);
        assert_eq!(b.y0 - a.y1, 600, "vertical space");
        let right = units.iter().find(|u| u.y0 == a.y0 && u.x0 > a.x0).unwrap();
        assert_eq!(right.x0 - a.x1, 600, "horizontal space");
    }

    #[test]
    fn encloses_the_units_and_vias_by_the_rules() {
        for (w, l) in [(10_000, 10_000), (1_640, 1_640), (20_360, 20_360), (3_005, 7_000)] {
            let cell = built(2, 3, w, l);
            let units = on(&cell, MIM);
            let plate = on(&cell, METAL5).into_iter().max_by_key(|r| r.area()).unwrap();
            let sheet = on(&cell, TOPMETAL1).into_iter().max_by_key(|r| r.area()).unwrap();
            let outer = units.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
            println!("{w}x{l}: plate {plate:?}, sheet {sheet:?}, units {outer:?}");
            assert_eq!(plate, outer.grow(600), "Metal5 enclosure of MIM");
            assert_eq!(sheet, outer, "TopMetal1 over the units");

            // hold every via inside its unit by 0.42 um at least, and 0.42 um from the next
            let vias = on(&cell, TOPVIA1);
            assert!(!vias.is_empty());
            for via in &vias {
                assert_eq!((via.width(), via.height()), (420, 420));
                let unit = units.iter().find(|u| u.x0 <= via.x0 && via.x1 <= u.x1 && u.y0 <= via.y0 && via.y1 <= u.y1);
                let unit = unit.unwrap_or_else(|| panic!("via {via:?} lies on no unit"));
                let margin = (via.x0 - unit.x0).min(unit.x1 - via.x1).min(via.y0 - unit.y0).min(unit.y1 - via.y1);
                assert!(margin >= 420, "via {via:?} is {margin} nm inside its unit");
            }
            let mut xs: Vec<Nm> = vias.iter().map(|v| v.x0).collect();
            xs.sort();
            xs.dedup();
            assert!(xs.windows(2).all(|p| p[1] - p[0] >= 840), "via pitch {xs:?}");
            assert!(cell.shapes.iter().all(|s| s.rect.on_grid()));
        }
    }

    #[test]
    fn puts_each_plate_and_its_pin_on_its_layer() {
        let cell = built(2, 2, 10_000, 10_000);
        assert_eq!(cell.ports, ["TOP", "BOT"]);
        assert!(cell.devices.iter().all(|c| c.net("plus") == Some("TOP") && c.net("minus") == Some("BOT")));
        let units = on(&cell, MIM).into_iter().reduce(|a, b| a.union(&b)).unwrap();
        for (net, layer, text) in [("TOP", TOPMETAL1, TOPMETAL1_TEXT), ("BOT", METAL5, METAL5_TEXT)] {
            let pins: Vec<_> = cell.pins.iter().filter(|p| p.net == net).collect();
            assert_eq!(pins.len(), 1, "{net}");
            assert_eq!(pins[0].layer, layer, "{net}");
            let labels: Vec<_> = cell.labels.iter().filter(|label| label.text == net).collect();
            assert_eq!(labels.len(), 1, "{net}");
            assert_eq!(labels[0].layer, text, "{net}");
            assert!(pins[0].rect.contains_point(labels[0].at), "{net}");

            // keep the label off the units, where a Metal5 label would name the top plate
            assert!(!units.contains_point(labels[0].at), "{net} label over the units");
        }
        let top = cell.pins.iter().find(|p| p.net == "TOP").unwrap().rect;
        let bottom = cell.pins.iter().find(|p| p.net == "BOT").unwrap().rect;
        assert!(top.y0 >= units.y1 && bottom.y1 <= units.y0);
        assert_eq!(top.height(), 1_640);
    }

    #[test]
    fn refuses_units_past_the_mim_rules() {
        for (w, l, says) in [
            (1_135, 10_000, "MIM.a"),
            (10_000, 1_135, "MIM.a"),
            (1_635, 10_000, "TM1.a"),
            (75_005, 75_000, "MIM.g"),
            (10_003, 10_000, "grid"),
        ] {
            let error = MimUnit::new(w, l).unwrap_err().to_string();
            println!("{w}x{l}: {error}");
            assert!(error.contains(says), "{w}x{l}: {error}");
        }
        assert!(MimUnit::new(1_640, 1_640).is_ok());
        assert!(MimUnit::new(75_000, 75_000).is_ok());
        assert!(MimUnit::new(1_640, 3_429_875).is_ok());
        assert!(MimUnit::new(1_640, 3_429_880).unwrap_err().to_string().contains("MIM.g"));
    }

    #[test]
    fn refuses_empty_and_oversized_arrays() {
        let unit = MimUnit::new(10_000, 10_000).unwrap();
        assert_eq!(MimArray::new(unit, 0, 3), Err(MimError::Empty { rows: 0, columns: 3 }));
        assert_eq!(MimArray::new(unit, 2, 0), Err(MimError::Empty { rows: 2, columns: 0 }));
        assert!(MimArray::new(unit, 257, 1).unwrap_err().to_string().contains("rows.max"));

        // hold the total area to MIM.gR: 1748 units of 100 um2 fit, 1750 do not
        assert!(MimArray::new(unit, 38, 46).is_ok());
        let error = MimArray::new(unit, 7, 250).unwrap_err().to_string();
        println!("{error}");
        assert!(error.contains("MIM.gR"), "{error}");
    }
}

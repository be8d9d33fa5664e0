//! Arrays of unit cells with edge dummies and ties

use crate::geometry::{Nm, Point, Rect};
use crate::latchup::{self, LatchupError};
use crate::placement::{Cell, Instance, Role};
use crate::primitives::ring::{GuardRing, RingError, RingKind, Side};
use crate::primitives::tie::{self, TIE_HEIGHT};
use crate::primitives::unit_mos::{MosNets, SizeError, UnitMos, GATE_BAR};
use crate::tech::*;
use std::fmt;

/// Rows by columns of one unit MOS, each row closed by a dummy at both ends.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosArray {
    pub unit: UnitMos,
    pub rows: usize,
    pub columns: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ArrayError {
    Empty { rows: usize, columns: usize },
    TooLarge { rows: usize, columns: usize },
    Unit(SizeError),
    TieOutOfReach { needed: Nm, rule: Rule },
    Latchup(LatchupError),
    Ring(RingError),
    Naming(String),
}

impl fmt::Display for ArrayError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ArrayError::Empty { rows, columns } => {
                write!(f, "an array needs at least one row and one column, not {rows}x{columns}")
            }
            ArrayError::TooLarge { rows, columns } => write!(
                f,
                "an array holds at most {} rows ({}) and {} columns ({}), not {rows}x{columns}",
                MAX_ROWS.value,
                MAX_ROWS.name,
                MAX_COLUMNS.value,
                MAX_COLUMNS.name
            ),
            ArrayError::TieOutOfReach { needed, rule } => write!(
                f,
                "a row needs a tie within {} um, above the {} um of {}",
                crate::geometry::um(*needed),
                crate::geometry::um(rule.value),
                rule.name
            ),
            ArrayError::Unit(error) => write!(f, "{error}"),
            ArrayError::Latchup(v) => write!(f, "{v}"),
            ArrayError::Ring(error) => write!(f, "{error}"),
            ArrayError::Naming(problem) => write!(f, "{problem}"),
        }
    }
}

// spacing of the array
pub const COLUMN_GAP: Nm = 400;
pub const ROW_GAP: Nm = 300;
pub const SPINE_WIDTH: Nm = 260;
pub const TIE_GAP: Nm = 300;
/// ThickGateOx beyond the outermost diffusion: TGO.c with a margin of 60 nm.
pub const OXIDE_MARGIN: Nm = TGO_C.value + 60;

/// Nets of the units and the port order, when they are not the array's own D_r_c, G_r_c and S_r_c.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub enum Naming {
    #[default]
    Indexed,
    /// one entry for each unit, row by row, and every net of them in port order
    Named { units: Vec<MosNets>, ports: Vec<String> },
}

/// What an array holds beyond its units and dummies.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Plan {
    /// a guard ring around the array: substrate for nmos, N-well for pmos
    pub ring: bool,
    pub naming: Naming,
}

impl MosArray {
    pub fn new(unit: UnitMos, rows: usize, columns: usize) -> Result<MosArray, ArrayError> {
        if rows == 0 || columns == 0 {
            return Err(ArrayError::Empty { rows, columns });
        }
        if rows > MAX_ROWS.value as usize || columns > MAX_COLUMNS.value as usize {
            return Err(ArrayError::TooLarge { rows, columns });
        }
        unit.validate().map_err(ArrayError::Unit)?;
        Ok(MosArray { unit, rows, columns })
    }

    pub fn bulk_net(&self) -> &'static str {
        match self.unit.device {
            Device::HvNmos => "VSS",
            Device::HvPmos => "VDD",
        }
    }

    fn latchup_rule(&self) -> Rule {
        match self.unit.device {
            Device::HvNmos => LU_B,
            Device::HvPmos => LU_A,
        }
    }

    /// Lays out the array, its dummies, ties and wells, and checks the latch-up distance.
    pub fn build(&self, name: &str) -> Result<Cell, ArrayError> {
        self.build_with(name, &Plan::default())
    }

    /// Nets of every unit, row by row, and the port order.
    fn nets(&self, naming: &Naming) -> Result<(Vec<MosNets>, Vec<String>), ArrayError> {
        let bulk = self.bulk_net();
        match naming {
            Naming::Indexed => {
                let mut units = Vec::with_capacity(self.rows * self.columns);
                let mut ports = Vec::with_capacity(3 * self.rows * self.columns + 1);
                for r in 0..self.rows {
                    for c in 0..self.columns {
                        units.push(MosNets {
                            drain: format!("D_{r}_{c}"),
                            gate: format!("G_{r}_{c}"),
                            source: format!("S_{r}_{c}"),
                            bulk: bulk.into(),
                        });
                        for prefix in ["D", "G", "S"] {
                            ports.push(format!("{prefix}_{r}_{c}"));
                        }
                    }
                }
                ports.push(bulk.to_string());
                Ok((units, ports))
            }
            Naming::Named { units, ports } => {
                let fail = |problem: String| Err(ArrayError::Naming(problem));
                if units.len() != self.rows * self.columns {
                    return fail(format!("{} units are named for a {}x{} array", units.len(), self.rows, self.columns));
                }

                // hold the ports to the nets of the units, each once
                let mut nets: Vec<&str> = vec![bulk];
                for unit in units {
                    if unit.bulk != bulk {
                        return fail(format!("a unit's bulk is {}, not the array's {bulk}", unit.bulk));
                    }
                    nets.extend([unit.drain.as_str(), unit.gate.as_str(), unit.source.as_str()]);
                }
                for (k, port) in ports.iter().enumerate() {
                    if ports[..k].contains(port) {
                        return fail(format!("port {port} is listed twice"));
                    }
                    if !nets.contains(&port.as_str()) {
                        return fail(format!("port {port} is no net of the array"));
                    }
                }
                if let Some(net) = nets.iter().find(|net| !ports.iter().any(|p| p == *net)) {
                    return fail(format!("net {net} is no port"));
                }
                Ok((units.clone(), ports.clone()))
            }
        }
    }

    /// Lays out the array as `plan` asks, and checks the latch-up distance.
    pub fn build_with(&self, name: &str, plan: &Plan) -> Result<Cell, ArrayError> {
        let (unit_nets, ports) = self.nets(&plan.naming)?;
        let mut cell = Cell::new(name);
        let unit = self.unit;
        let wf = unit.finger_width();
        let length = unit.diffusion_length();
        let bulk = self.bulk_net();
        let in_nwell = unit.device == Device::HvPmos;
        let rule = self.latchup_rule();

        // place columns between the two spines
        let pitch_x = length + COLUMN_GAP;
        let first_x = SPINE_WIDTH + COLUMN_GAP;
        let slots = self.columns + 2;
        let last_x1 = first_x + (slots as Nm - 1) * pitch_x + length;
        let spine_left = (0, SPINE_WIDTH);
        let spine_right = (last_x1 + COLUMN_GAP, last_x1 + COLUMN_GAP + SPINE_WIDTH);
        let (strip_x0, strip_x1) = (spine_left.0, spine_right.1);

        // stack rows over tie strips
        let reach = wf + (TIE_GAP - GATE_BAR.0);
        if reach > rule.value {
            return Err(ArrayError::TieOutOfReach { needed: reach, rule });
        }
        let mut strips = vec![0];
        let mut row_y = Vec::with_capacity(self.rows);
        let mut y = TIE_HEIGHT + TIE_GAP - GATE_BAR.0;
        for _ in 0..self.rows {
            let strip_top = strips[strips.len() - 1] + TIE_HEIGHT;
            if y + wf - strip_top > rule.value {
                let below_top = row_y[row_y.len() - 1] + unit.frame().y1;
                let strip = below_top + TIE_GAP;
                strips.push(strip);
                y = strip + TIE_HEIGHT + TIE_GAP - GATE_BAR.0;
            }
            row_y.push(y);
            y += unit.frame().height() + ROW_GAP;
        }
        let top = row_y[self.rows - 1] + unit.frame().y1;

        let mut strip_metal = Vec::with_capacity(strips.len());
        for &strip_y in &strips {
            strip_metal.push(tie::strip(&mut cell, strip_x0, strip_x1, strip_y, bulk, in_nwell));
        }
        for (x0, x1) in [spine_left, spine_right] {
            let spine = Rect::new(x0, 0, x1, top);
            cell.rect(METAL1, spine);
            cell.pin(bulk, METAL1, spine);
        }

        // draw units and dummies
        for (r, &y0) in row_y.iter().enumerate() {
            for slot in 0..slots {
                let x0 = first_x + slot as Nm * pitch_x;
                let dummy = slot == 0 || slot == slots - 1;
                let (name, nets) = if dummy {
                    let side = if slot == 0 { "L" } else { "R" };
                    let nets = MosNets {
                        drain: bulk.into(),
                        gate: bulk.into(),
                        source: bulk.into(),
                        bulk: bulk.into(),
                    };
                    (format!("D{side}{r}"), nets)
                } else {
                    let c = slot - 1;
                    (format!("U{r}_{c}"), unit_nets[r * self.columns + c].clone())
                };
                let drawn = unit.draw(&name, &nets);
                cell.absorb(&drawn, x0, y0);
                cell.instances.push(Instance {
                    name: name.clone(),
                    role: if dummy { Role::Dummy } else { Role::Unit },
                    row: r,
                    column: slot,
                    origin: Point::new(x0, y0),
                    diffusion: unit.diffusion().translate(x0, y0),
                });

                let straps = unit.straps();
                if dummy {
                    // tie the dummy's straps to its spine
                    let (from, to) = if slot == 0 { (spine_left.0, x0) } else { (x0 + length, spine_right.1) };
                    for strap in straps {
                        let s = strap.translate(x0, y0);
                        cell.rect(METAL1, Rect::new(from, s.y0, to, s.y1));
                    }
                } else {
                    for (strap, net) in straps.iter().zip([&nets.drain, &nets.source, &nets.gate]) {
                        let rect = strap.translate(x0, y0);
                        cell.label(METAL1_TEXT, net.clone(), rect.center());
                        cell.pin(net.clone(), METAL1, rect);
                    }
                }
            }

            if in_nwell {
                let x0 = first_x - PSD_C.value;
                let x1 = last_x1 + PSD_C.value;
                cell.rect(PSD, Rect::new(x0, y0 - PSD_I1.value, x1, y0 + wf + PSD_I1.value));
            }
        }

        // enclose in a ring joined in Metal1 to the strips and spines
        if plan.ring {
            let core = cell.bbox().expect("an array has shapes");
            let ring = GuardRing::around(RingKind::for_device(unit.device), core).map_err(ArrayError::Ring)?;
            ring.draw(&mut cell, bulk);
            let (left, right) = (ring.metal(Side::Left), ring.metal(Side::Right));
            let (bottom, top_side) = (ring.metal(Side::Bottom), ring.metal(Side::Top));
            for metal in &strip_metal {
                cell.rect(METAL1, Rect::new(left.x0, metal.y0, spine_left.1, metal.y1));
                cell.rect(METAL1, Rect::new(spine_right.0, metal.y0, right.x1, metal.y1));
            }
            for (x0, x1) in [spine_left, spine_right] {
                cell.rect(METAL1, Rect::new(x0, bottom.y0, x1, 0));
                cell.rect(METAL1, Rect::new(x0, top, x1, top_side.y1));
            }
        }

        // cover with thick oxide and well
        let active = cell.bbox_on(ACTIV).expect("an array has diffusion");
        cell.rect(THICKGATEOX, active.grow(OXIDE_MARGIN));
        if in_nwell {
            cell.rect(NWELL, active.grow(NW_C1.value.max(NW_E1.value)));
        }

        // put the lower-left corner at the origin
        let frame = cell.bbox().expect("an array has shapes");
        cell.translate(-frame.x0, -frame.y0);

        cell.ports = ports;

        latchup::check(&cell.shapes, unit.device).map_err(ArrayError::Latchup)?;
        Ok(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inserts_ties_in_tall_arrays() {
        let unit = UnitMos::new(Device::HvNmos, 30_000, 500, 2).unwrap();
        let array = MosArray::new(unit, 4, 2).unwrap();
        let cell = array.build("tall").unwrap();
        assert!(cell.ties.len() >= 4, "{} ties", cell.ties.len());
        let unit = UnitMos::new(Device::HvPmos, 36_000, 500, 2).unwrap();
        let cell = MosArray::new(unit, 3, 1).unwrap().build("tall").unwrap();
        assert!(cell.ties.len() >= 3);
    }

    #[test]
    fn refuses_a_finger_no_tie_can_reach() {
        let unit = UnitMos::new(Device::HvNmos, 19_000, 500, 1).unwrap();
        assert!(matches!(MosArray::new(unit, 1, 1).unwrap().build("x"), Err(ArrayError::TieOutOfReach { .. })));
    }

    #[test]
    fn refuses_an_empty_array() {
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        assert!(matches!(MosArray::new(unit, 0, 3), Err(ArrayError::Empty { .. })));
        assert!(matches!(MosArray::new(unit, 2, 0), Err(ArrayError::Empty { .. })));
    }

    #[test]
    fn closes_every_row_with_two_dummies() {
        let unit = UnitMos::new(Device::HvPmos, 2000, 500, 2).unwrap();
        let cell = MosArray::new(unit, 3, 4).unwrap().build("p").unwrap();
        for r in 0..3 {
            let row: Vec<_> = cell.instances.iter().filter(|i| i.row == r).collect();
            assert_eq!(row.len(), 6);
            assert_eq!(row.first().unwrap().role, Role::Dummy);
            assert_eq!(row.last().unwrap().role, Role::Dummy);
            assert!(row[1..5].iter().all(|i| i.role == Role::Unit));
        }
        assert_eq!(cell.ports.len(), 3 * 4 * 3 + 1);
    }
}

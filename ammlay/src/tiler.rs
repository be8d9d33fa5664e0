//! Arrays of unit cells with edge dummies and ties

use crate::geometry::{Nm, Point, Rect};
use crate::placement::{Cell, Instance, Role};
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
    Latchup(LatchupViolation),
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

        for &strip_y in &strips {
            tie::strip(&mut cell, strip_x0, strip_x1, strip_y, bulk, in_nwell);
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
                    let nets = MosNets {
                        drain: format!("D_{r}_{c}"),
                        gate: format!("G_{r}_{c}"),
                        source: format!("S_{r}_{c}"),
                        bulk: bulk.into(),
                    };
                    (format!("U{r}_{c}"), nets)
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

        // cover with thick oxide and well
        let active = cell.bbox_on(ACTIV).expect("an array has diffusion");
        cell.rect(THICKGATEOX, active.grow(OXIDE_MARGIN));
        if in_nwell {
            cell.rect(NWELL, active.grow(NW_C1.value.max(NW_E1.value)));
        }

        // put the lower-left corner at the origin
        let frame = cell.bbox().expect("an array has shapes");
        cell.translate(-frame.x0, -frame.y0);

        // order the ports
        for r in 0..self.rows {
            for c in 0..self.columns {
                for prefix in ["D", "G", "S"] {
                    cell.ports.push(format!("{prefix}_{r}_{c}"));
                }
            }
        }
        cell.ports.push(bulk.to_string());

        latchup_check(&cell, rule, in_nwell).map_err(ArrayError::Latchup)?;
        Ok(cell)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LatchupViolation {
    pub rule: &'static str,
    pub instance: String,
    /// nm, rounded up
    pub distance: Nm,
    pub limit: Nm,
}

impl fmt::Display for LatchupViolation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.distance == Nm::MAX {
            write!(f, "{}: {} has no tie at all", self.rule, self.instance)
        } else {
            write!(
                f,
                "{}: diffusion of {} lies up to {} um from its nearest tie, above {} um",
                self.rule,
                self.instance,
                crate::geometry::um(self.distance),
                crate::geometry::um(self.limit)
            )
        }
    }
}

/// Farthest distance from any point of a diffusion to one tie: the worst corner.
///
/// Taking one tie for the whole diffusion can only overstate the distance, never understate it.
pub fn tie_distance(diffusion: &Rect, ties: &[Rect]) -> f64 {
    ties.iter()
        .map(|t| diffusion.corners().iter().map(|&p| t.distance_to(p)).fold(0.0, f64::max))
        .fold(f64::INFINITY, f64::min)
}

/// Largest tie distance over the array's diffusions, by instance.
pub fn latchup_distances(cell: &Cell, in_nwell: bool) -> Vec<(String, f64)> {
    let ties: Vec<Rect> = cell.ties.iter().filter(|t| t.in_nwell == in_nwell).map(|t| t.diffusion).collect();
    cell.instances.iter().map(|i| (i.name.clone(), tie_distance(&i.diffusion, &ties))).collect()
}

/// Fails when any diffusion lies farther than the rule from a tie of its own well.
pub fn latchup_check(cell: &Cell, rule: Rule, in_nwell: bool) -> Result<Nm, LatchupViolation> {
    let mut worst: Nm = 0;
    for (instance, distance) in latchup_distances(cell, in_nwell) {
        let nm = if distance.is_finite() { distance.ceil() as Nm } else { Nm::MAX };
        if nm > rule.value {
            return Err(LatchupViolation { rule: rule.name, instance, distance: nm, limit: rule.value });
        }
        worst = worst.max(nm);
    }
    Ok(worst)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::placement::Tie;

    fn cell_with(diffusion: Rect, ties: &[Rect]) -> Cell {
        let mut cell = Cell::new("probe");
        cell.instances.push(Instance {
            name: "U".into(),
            role: Role::Unit,
            row: 0,
            column: 0,
            origin: Point::new(diffusion.x0, diffusion.y0),
            diffusion,
        });
        for t in ties {
            cell.ties.push(Tie { net: "VSS".into(), diffusion: *t, in_nwell: false });
        }
        cell
    }

    #[test]
    fn passes_at_exactly_twenty_um() {
        let tie = Rect::new(0, 0, 1000, 300);
        let cell = cell_with(Rect::new(0, 10_300, 1000, 20_300), &[tie]);
        assert_eq!(latchup_check(&cell, LU_B, false), Ok(20_000));
    }

    #[test]
    fn fails_at_twenty_point_zero_five_um() {
        let tie = Rect::new(0, 0, 1000, 300);
        let cell = cell_with(Rect::new(0, 10_300, 1000, 20_350), &[tie]);
        let err = latchup_check(&cell, LU_B, false).unwrap_err();
        assert_eq!(err.distance, 20_050);
        assert_eq!(err.rule, "LU.b");
    }

    #[test]
    fn measures_the_far_corner_diagonally() {
        // tie below and left: far corner at (12000, 16300) from the tie corner (0, 300)
        let tie = Rect::new(-1000, 0, 0, 300);
        let cell = cell_with(Rect::new(0, 300, 12_000, 16_300), &[tie]);
        assert_eq!(latchup_check(&cell, LU_B, false), Ok(20_000));
        let cell = cell_with(Rect::new(0, 300, 12_000, 16_340), &[tie]);
        assert!(latchup_check(&cell, LU_B, false).is_err());
    }

    #[test]
    fn takes_the_nearest_tie_in_either_order() {
        let near = Rect::new(0, 0, 1000, 300);
        let far = Rect::new(0, -30_000, 1000, -29_700);
        let diffusion = Rect::new(0, 1000, 1000, 2000);
        for ties in [[near, far], [far, near]] {
            let cell = cell_with(diffusion, &ties);
            assert_eq!(latchup_check(&cell, LU_B, false), Ok(1_700));
        }
    }

    #[test]
    fn reports_the_worst_diffusion_in_either_order() {
        let tie = Rect::new(0, 0, 1000, 300);
        let near = Rect::new(0, 1000, 1000, 2000);
        let far = Rect::new(0, 1000, 1000, 25_000);
        for order in [[near, far], [far, near]] {
            let mut cell = cell_with(order[0], &[tie]);
            cell.instances.push(Instance { name: "V".into(), diffusion: order[1], ..cell.instances[0].clone() });
            let err = latchup_check(&cell, LU_B, false).unwrap_err();
            assert_eq!(err.distance, 24_700);
        }
    }

    #[test]
    fn fails_without_a_tie_of_its_own_well() {
        let mut cell = cell_with(Rect::new(0, 1000, 1000, 2000), &[]);
        cell.ties.push(Tie { net: "VDD".into(), diffusion: Rect::new(0, 0, 1000, 300), in_nwell: true });
        assert!(latchup_check(&cell, LU_B, false).is_err());
    }

    #[test]
    fn agrees_with_a_hand_calculation_of_the_tie_distance() {
        // strip top to the first diffusion top: tie gap 0.30 + gate bar 0.88 + finger 1.00 = 2.18 um;
        // each further row adds finger 1.00 + frame 1.28 + row gap 0.30 = 2.58 um
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        for (rows, expected) in [(1, 2_180), (4, 2_180 + 3 * 2_580)] {
            let cell = MosArray::new(unit, rows, 4).unwrap().build("n").unwrap();
            assert_eq!(latchup_check(&cell, LU_B, false), Ok(expected));
        }
    }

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

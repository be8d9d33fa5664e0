//! Arrays of unit cells with edge dummies and ties

use crate::geometry::{Nm, Point, Rect};
use crate::latchup::{self, LatchupError};
use crate::placement::{Cell, DeviceInstance, Instance, Role};
use crate::primitives::mim::{MimUnit, MIM_TERMINALS};
use crate::primitives::ring::{GuardRing, RingError, RingKind, Side};
use crate::primitives::tie::{self, TIE_HEIGHT};
use crate::primitives::unit_mos::{MosNets, SizeError, UnitMos, GATE_BAR, MOS_TERMINALS};
use crate::tech::*;
use std::collections::BTreeMap;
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
    Pattern(PatternError),
    RowUnits(String),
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
            ArrayError::Pattern(error) => write!(f, "{error}"),
            ArrayError::RowUnits(problem) => write!(f, "{problem}"),
        }
    }
}

/// A unit that an array repeats: it draws itself on given nets and reports its frame and body.
pub trait TileUnit {
    /// terminal names in the model's order
    fn terminals(&self) -> &'static [&'static str];

    /// bounding box of the drawn unit, its body's lower-left corner at the origin
    fn frame(&self) -> Rect;

    /// the diffusion of a MOS or the plate of a capacitor, at the origin
    fn body(&self) -> Rect;

    /// the device line of a unit on `nets`, in the order of `terminals`
    fn device(&self, name: &str, nets: &[String]) -> DeviceInstance;

    /// the unit's shapes and its device line, body at the origin
    fn draw(&self, name: &str, nets: &[String]) -> Cell;
}

impl TileUnit for UnitMos {
    fn terminals(&self) -> &'static [&'static str] {
        &MOS_TERMINALS
    }

    fn frame(&self) -> Rect {
        UnitMos::frame(self)
    }

    fn body(&self) -> Rect {
        self.diffusion()
    }

    fn device(&self, name: &str, nets: &[String]) -> DeviceInstance {
        UnitMos::device(self, name, &MosNets::from_list(nets))
    }

    fn draw(&self, name: &str, nets: &[String]) -> Cell {
        UnitMos::draw(self, name, &MosNets::from_list(nets))
    }
}

impl TileUnit for MimUnit {
    fn terminals(&self) -> &'static [&'static str] {
        &MIM_TERMINALS
    }

    fn frame(&self) -> Rect {
        self.body()
    }

    fn body(&self) -> Rect {
        MimUnit::body(self)
    }

    fn device(&self, name: &str, nets: &[String]) -> DeviceInstance {
        MimUnit::device(self, name, &nets[0], &nets[1])
    }

    fn draw(&self, name: &str, nets: &[String]) -> Cell {
        MimUnit::draw(self, name, &nets[0], &nets[1])
    }
}

/// The letter of a dummy in a pattern.
pub const DUMMY: &str = "D";

/// One place of a pattern: a dummy or a unit of the device that a letter names.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    Dummy,
    Device(String),
}

/// Nets of each device letter, in the unit's terminal order.
pub type Letters = BTreeMap<String, Vec<String>>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum PatternError {
    Empty,
    UnequalRows { row: usize, slots: usize, first: usize },
    UnknownLetter { row: usize, letter: String },
    NoEdgeDummy { row: usize },
    TerminalCount { letter: String, nets: usize, terminals: usize },
}

impl fmt::Display for PatternError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            PatternError::Empty => write!(f, "the pattern has no row or an empty row"),
            PatternError::UnequalRows { row, slots, first } => {
                write!(f, "row {row} of the pattern has {slots} places, the first row {first}")
            }
            PatternError::UnknownLetter { row, letter } => {
                write!(f, "row {row} of the pattern names {letter}, which is neither {DUMMY} nor a device")
            }
            PatternError::NoEdgeDummy { row } => write!(f, "row {row} of the pattern does not end in {DUMMY} at both sides"),
            PatternError::TerminalCount { letter, nets, terminals } => {
                write!(f, "device {letter} has {nets} nets for a unit of {terminals} terminals")
            }
        }
    }
}

/// A grid of device letters, row by row from the bottom, read left to right.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pattern {
    rows: Vec<Vec<Slot>>,
}

impl Pattern {
    /// Reads rows of letters apart by spaces, such as "D A B A B D", against the known devices.
    pub fn parse(rows: &[&str], letters: &Letters, edge_dummies: bool) -> Result<Pattern, PatternError> {
        let mut parsed = Vec::with_capacity(rows.len());
        for (r, text) in rows.iter().enumerate() {
            let mut row = Vec::new();
            for letter in text.split_whitespace() {
                if letter == DUMMY {
                    row.push(Slot::Dummy);
                } else if letters.contains_key(letter) {
                    row.push(Slot::Device(letter.to_string()));
                } else {
                    return Err(PatternError::UnknownLetter { row: r, letter: letter.to_string() });
                }
            }
            parsed.push(row);
        }
        Pattern::from_slots(parsed, edge_dummies)
    }

    /// Holds rows of places to a rectangle that is not empty, with a dummy at both row ends if asked.
    pub fn from_slots(rows: Vec<Vec<Slot>>, edge_dummies: bool) -> Result<Pattern, PatternError> {
        if rows.is_empty() || rows.iter().any(|row| row.is_empty()) {
            return Err(PatternError::Empty);
        }
        let first = rows[0].len();
        for (r, row) in rows.iter().enumerate() {
            if row.len() != first {
                return Err(PatternError::UnequalRows { row: r, slots: row.len(), first });
            }
            let ends = [&row[0], &row[row.len() - 1]];
            if edge_dummies && (row.len() < 2 || ends.iter().any(|slot| **slot != Slot::Dummy)) {
                return Err(PatternError::NoEdgeDummy { row: r });
            }
        }
        Ok(Pattern { rows })
    }

    /// Rows by columns of devices named by `letter`, each row closed by a dummy at both ends.
    pub fn with_edge_dummies(rows: usize, columns: usize, letter: impl Fn(usize, usize) -> String) -> Pattern {
        let grid = (0..rows)
            .map(|r| {
                let mut row = vec![Slot::Dummy];
                row.extend((0..columns).map(|c| Slot::Device(letter(r, c))));
                row.push(Slot::Dummy);
                row
            })
            .collect();
        Pattern { rows: grid }
    }

    /// Rows by columns of devices named by `letter`, without dummies.
    pub fn filled(rows: usize, columns: usize, letter: impl Fn(usize, usize) -> String) -> Pattern {
        let grid = (0..rows).map(|r| (0..columns).map(|c| Slot::Device(letter(r, c))).collect()).collect();
        Pattern { rows: grid }
    }

    pub fn rows(&self) -> usize {
        self.rows.len()
    }

    /// Places in each row, dummies included.
    pub fn columns(&self) -> usize {
        self.rows[0].len()
    }

    pub fn slot(&self, row: usize, column: usize) -> &Slot {
        &self.rows[row][column]
    }

    /// Fails when a device letter has no nets or nets of another count than the unit's terminals.
    pub fn check(&self, letters: &Letters, terminals: usize) -> Result<(), PatternError> {
        for (r, row) in self.rows.iter().enumerate() {
            for slot in row {
                if let Slot::Device(letter) = slot {
                    let nets = letters.get(letter).ok_or_else(|| PatternError::UnknownLetter { row: r, letter: letter.clone() })?;
                    if nets.len() != terminals {
                        return Err(PatternError::TerminalCount { letter: letter.clone(), nets: nets.len(), terminals });
                    }
                }
            }
        }
        Ok(())
    }
}

/// One unit or dummy as the tiler placed it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub name: String,
    pub row: usize,
    pub column: usize,
    pub dummy: bool,
    pub nets: Vec<String>,
    pub origin: Point,
}

/// Draws `unit` at every place of `pattern`, each device letter on its own nets and every dummy on
/// `dummy_nets`, where `origin` puts it and under the name that `name` gives; `then` adds to each place.
pub fn place<U: TileUnit>(
    cell: &mut Cell,
    unit: &U,
    pattern: &Pattern,
    letters: &Letters,
    dummy_nets: &[String],
    origin: impl Fn(usize, usize) -> Point,
    name: impl Fn(usize, usize, bool) -> String,
    mut then: impl FnMut(&mut Cell, &Placed),
) -> Result<Vec<Placed>, PatternError> {
    pattern.check(letters, unit.terminals().len())?;
    let mut placed = Vec::with_capacity(pattern.rows() * pattern.columns());
    for r in 0..pattern.rows() {
        placed.extend(place_row(cell, unit, pattern, r, letters, dummy_nets, &origin, &name, &mut then));
    }
    Ok(placed)
}

/// Draws one row of `pattern` as `place` does, for a pattern already checked against `letters`.
#[allow(clippy::too_many_arguments)]
pub fn place_row<U: TileUnit>(
    cell: &mut Cell,
    unit: &U,
    pattern: &Pattern,
    r: usize,
    letters: &Letters,
    dummy_nets: &[String],
    origin: &impl Fn(usize, usize) -> Point,
    name: &impl Fn(usize, usize, bool) -> String,
    then: &mut impl FnMut(&mut Cell, &Placed),
) -> Vec<Placed> {
    let mut placed = Vec::with_capacity(pattern.columns());
    for c in 0..pattern.columns() {
        let (dummy, nets) = match pattern.slot(r, c) {
            Slot::Dummy => (true, dummy_nets.to_vec()),
            Slot::Device(letter) => (false, letters[letter].clone()),
        };
        let at = origin(r, c);
        let one = Placed { name: name(r, c, dummy), row: r, column: c, dummy, nets, origin: at };
        cell.absorb(&unit.draw(&one.name, &one.nets), at.x, at.y);
        then(cell, &one);
        placed.push(one);
    }
    placed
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
    /// a grid of device letters with a dummy at both row ends, the nets of each letter, and every net in port order
    Pattern { pattern: Pattern, letters: BTreeMap<String, MosNets>, ports: Vec<String> },
    /// as Pattern, but a row may also be a whole row of dummies, and the pattern holds every row of the array
    Framed { pattern: Pattern, letters: BTreeMap<String, MosNets>, ports: Vec<String> },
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

    /// The pattern of units and dummies, the nets of each device letter, and the port order.
    fn nets(&self, naming: &Naming) -> Result<(Pattern, Letters, Vec<String>), ArrayError> {
        let bulk = self.bulk_net();
        let indexed = |r: usize, c: usize| format!("U{r}_{c}");
        match naming {
            Naming::Indexed => {
                let mut letters = Letters::new();
                let mut ports = Vec::with_capacity(3 * self.rows * self.columns + 1);
                for r in 0..self.rows {
                    for c in 0..self.columns {
                        let nets = [format!("D_{r}_{c}"), format!("G_{r}_{c}"), format!("S_{r}_{c}")];
                        ports.extend(nets.iter().cloned());
                        let mut list = nets.to_vec();
                        list.push(bulk.to_string());
                        letters.insert(indexed(r, c), list);
                    }
                }
                ports.push(bulk.to_string());
                Ok((Pattern::with_edge_dummies(self.rows, self.columns, indexed), letters, ports))
            }
            Naming::Named { units, ports } => {
                if units.len() != self.rows * self.columns {
                    return Err(ArrayError::Naming(format!(
                        "{} units are named for a {}x{} array",
                        units.len(),
                        self.rows,
                        self.columns
                    )));
                }
                self.check_ports(units.iter(), ports)?;
                let letters = units
                    .iter()
                    .enumerate()
                    .map(|(k, unit)| (indexed(k / self.columns, k % self.columns), unit.list()))
                    .collect();
                Ok((Pattern::with_edge_dummies(self.rows, self.columns, indexed), letters, ports.clone()))
            }
            Naming::Pattern { pattern, letters, ports } => {
                if (pattern.rows(), pattern.columns()) != (self.rows, self.columns + 2) {
                    return Err(ArrayError::Naming(format!(
                        "a pattern of {} rows of {} places is given for a {}x{} array with its dummies",
                        pattern.rows(),
                        pattern.columns(),
                        self.rows,
                        self.columns
                    )));
                }
                let mut ends = Vec::with_capacity(pattern.rows());
                for r in 0..pattern.rows() {
                    let row: Vec<Slot> = (0..pattern.columns()).map(|c| pattern.slot(r, c).clone()).collect();
                    if row[1..row.len() - 1].contains(&Slot::Dummy) {
                        return Err(ArrayError::Naming(format!("row {r} of the pattern has a dummy away from its ends")));
                    }
                    ends.push(row);
                }
                Pattern::from_slots(ends, true).map_err(ArrayError::Pattern)?;
                self.check_ports(letters.values(), ports)?;
                let letters = letters.iter().map(|(letter, nets)| (letter.clone(), nets.list())).collect();
                Ok((pattern.clone(), letters, ports.clone()))
            }
            Naming::Framed { pattern, letters, ports } => self.framed_nets(pattern, letters, ports),
        }
    }

    /// Holds a pattern with whole rows of dummies to the array, every other row closed by dummies at its ends alone.
    fn framed_nets(
        &self,
        pattern: &Pattern,
        letters: &BTreeMap<String, MosNets>,
        ports: &[String],
    ) -> Result<(Pattern, Letters, Vec<String>), ArrayError> {
        if (pattern.rows(), pattern.columns()) != (self.rows, self.columns + 2) {
            return Err(ArrayError::Naming(format!(
                "a pattern of {} rows of {} places is given for a {}x{} array with its dummy columns",
                pattern.rows(),
                pattern.columns(),
                self.rows,
                self.columns
            )));
        }
        let mut rows = Vec::with_capacity(pattern.rows());
        for r in 0..pattern.rows() {
            let row: Vec<Slot> = (0..pattern.columns()).map(|c| pattern.slot(r, c).clone()).collect();
            let dummy_row = row.iter().all(|slot| *slot == Slot::Dummy);
            if !dummy_row && row[1..row.len() - 1].contains(&Slot::Dummy) {
                return Err(ArrayError::Naming(format!(
                    "row {r} of the pattern has a dummy away from its ends and is no whole row of dummies"
                )));
            }
            rows.push(row);
        }
        Pattern::from_slots(rows, true).map_err(ArrayError::Pattern)?;
        self.check_ports(letters.values(), ports)?;
        let letters = letters.iter().map(|(letter, nets)| (letter.clone(), nets.list())).collect();
        Ok((pattern.clone(), letters, ports.to_vec()))
    }

    /// Holds the ports to the nets of the units, each once, and every unit's bulk to the array's.
    fn check_ports<'a>(&self, units: impl Iterator<Item = &'a MosNets>, ports: &[String]) -> Result<(), ArrayError> {
        let fail = |problem: String| Err(ArrayError::Naming(problem));
        let bulk = self.bulk_net();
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
        Ok(())
    }

    /// Lays out the array as `plan` asks, and checks the latch-up distance.
    pub fn build_with(&self, name: &str, plan: &Plan) -> Result<Cell, ArrayError> {
        self.build_rows(name, plan, &vec![self.unit; self.rows])
    }

    /// Lays out the array as `build_with` does, row r in `units[r]`, a unit of the array's device. The columns take
    /// the pitch of the longest unit, and each unit lies at the left edge of its column.
    pub fn build_rows(&self, name: &str, plan: &Plan, units: &[UnitMos]) -> Result<Cell, ArrayError> {
        if units.len() != self.rows {
            return Err(ArrayError::RowUnits(format!("{} row units are given for {} rows", units.len(), self.rows)));
        }
        for unit in units {
            unit.validate().map_err(ArrayError::Unit)?;
            if unit.device != self.unit.device {
                return Err(ArrayError::RowUnits(format!(
                    "a row unit is {} in an array of {}",
                    unit.device.model(),
                    self.unit.device.model()
                )));
            }
        }
        let (pattern, letters, ports) = self.nets(&plan.naming)?;
        let mut cell = Cell::new(name);
        let unit = self.unit;
        let wf = units.iter().map(UnitMos::finger_width).max().expect("an array has rows");
        let length = units.iter().map(UnitMos::diffusion_length).max().expect("an array has rows");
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
        for r in 0..self.rows {
            let strip_top = strips[strips.len() - 1] + TIE_HEIGHT;
            if y + units[r].finger_width() - strip_top > rule.value {
                let below_top = row_y[row_y.len() - 1] + units[r - 1].frame().y1;
                let strip = below_top + TIE_GAP;
                strips.push(strip);
                y = strip + TIE_HEIGHT + TIE_GAP - GATE_BAR.0;
            }
            row_y.push(y);
            y += units[r].frame().height() + ROW_GAP;
        }
        let top = row_y[self.rows - 1] + units[self.rows - 1].frame().y1;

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
        pattern.check(&letters, MOS_TERMINALS.len()).map_err(ArrayError::Pattern)?;
        let dummy_nets = vec![bulk.to_string(); MOS_TERMINALS.len()];
        let origin = |r: usize, slot: usize| Point::new(first_x + slot as Nm * pitch_x, row_y[r]);
        let last_slot = slots - 1;
        let name = |r: usize, slot: usize, dummy: bool| match (dummy, slot) {
            (true, 0) => format!("DL{r}"),
            (true, _) if slot == last_slot => format!("DR{r}"),
            (true, _) => format!("DM{r}_{}", slot - 1),
            (false, _) => format!("U{r}_{}", slot - 1),
        };
        let mut record_and_strap = |cell: &mut Cell, one: &Placed| {
            let (x0, y0) = (one.origin.x, one.origin.y);
            let unit = units[one.row];
            let length = unit.diffusion_length();
            cell.instances.push(Instance {
                name: one.name.clone(),
                role: if one.dummy { Role::Dummy } else { Role::Unit },
                row: one.row,
                column: one.column,
                origin: one.origin,
                diffusion: unit.diffusion().translate(x0, y0),
            });

            let straps = unit.straps();
            if one.dummy {
                // tie the dummy's straps to its spine, or inside a row of dummies to the next dummy
                let (from, to) = if one.column == 0 {
                    (spine_left.0, x0)
                } else if one.column == last_slot {
                    (x0 + length, spine_right.1)
                } else {
                    (x0 + length, x0 + pitch_x)
                };
                for strap in straps {
                    let s = strap.translate(x0, y0);
                    cell.rect(METAL1, Rect::new(from, s.y0, to, s.y1));
                }
            } else {
                let nets = MosNets::from_list(&one.nets);
                for (strap, net) in straps.iter().zip([&nets.drain, &nets.source, &nets.gate]) {
                    let rect = strap.translate(x0, y0);
                    cell.label(METAL1_TEXT, net.clone(), rect.center());
                    cell.pin(net.clone(), METAL1, rect);
                }
            }
        };
        for r in 0..self.rows {
            place_row(&mut cell, &units[r], &pattern, r, &letters, &dummy_nets, &origin, &name, &mut record_and_strap);
            let y0 = row_y[r];

            if in_nwell {
                let x0 = first_x - PSD_C.value;
                let x1 = last_x1 + PSD_C.value;
                cell.rect(PSD, Rect::new(x0, y0 - PSD_I1.value, x1, y0 + units[r].finger_width() + PSD_I1.value));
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

    fn two_letters() -> Letters {
        let nets = |drain: &str| vec![drain.to_string(), "G".into(), "S".into(), "VSS".into()];
        Letters::from([("A".to_string(), nets("DA")), ("B".to_string(), nets("DB"))])
    }

    #[test]
    fn refuses_a_garbled_pattern() {
        let letters = two_letters();
        let cases: [(&[&str], PatternError); 6] = [
            (&["D A X D"], PatternError::UnknownLetter { row: 0, letter: "X".into() }),
            (&["D A B D", "D A B A D"], PatternError::UnequalRows { row: 1, slots: 5, first: 4 }),
            (&["A B A D"], PatternError::NoEdgeDummy { row: 0 }),
            (&["D A B D", "D A B A"], PatternError::NoEdgeDummy { row: 1 }),
            (&[], PatternError::Empty),
            (&["D A D", "  "], PatternError::Empty),
        ];
        for (rows, expected) in cases {
            let result = Pattern::parse(rows, &letters, true);
            println!("{rows:?}: {result:?}");
            assert_eq!(result, Err(expected));
        }
        assert!(Pattern::parse(&["A B A D"], &letters, false).is_ok());
        assert!(Pattern::parse(&["D"], &letters, true).is_err());
    }

    #[test]
    fn refuses_a_letter_with_the_wrong_count_of_nets() {
        let mut letters = two_letters();
        let pattern = Pattern::parse(&["D A B D"], &letters, true).unwrap();
        letters.get_mut("B").unwrap().pop();
        assert_eq!(
            pattern.check(&letters, 4),
            Err(PatternError::TerminalCount { letter: "B".into(), nets: 3, terminals: 4 })
        );
    }

    #[test]
    fn builds_an_interdigitated_row_on_each_letters_nets() {
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        let letters = two_letters();
        let pattern = Pattern::parse(&["D A B B A D"], &letters, true).unwrap();
        let mos = letters.iter().map(|(letter, nets)| (letter.clone(), MosNets::from_list(nets))).collect();
        let ports = ["DA", "DB", "G", "S", "VSS"].map(String::from).to_vec();
        let naming = Naming::Pattern { pattern, letters: mos, ports: ports.clone() };
        let cell = MosArray::new(unit, 1, 4).unwrap().build_with("pair", &Plan { ring: false, naming }).unwrap();
        assert_eq!(cell.ports, ports);

        // read each unit's drain from its device line and from its drain strap's pin
        let expected = [("U0_0", "DA"), ("U0_1", "DB"), ("U0_2", "DB"), ("U0_3", "DA")];
        for (name, drain) in expected {
            let device = cell.devices.iter().find(|d| d.name == name).unwrap();
            println!("{name}: {:?}", device.nets());
            assert_eq!(device.nets(), [drain, "G", "S", "VSS"]);
            let instance = cell.instances.iter().find(|i| i.name == name).unwrap();
            let strap = unit.straps()[0].translate(instance.origin.x, instance.origin.y);
            let pin = cell.pins.iter().find(|p| p.rect == strap).unwrap();
            assert_eq!(pin.net, drain, "{name}");
        }
        let dummies: Vec<_> = cell.devices.iter().filter(|d| d.name.starts_with('D')).collect();
        assert_eq!(dummies.len(), 2);
        assert!(dummies.iter().all(|d| d.nets() == ["VSS"; 4]));
    }

    #[test]
    fn builds_whole_rows_of_dummies_around_a_framed_pattern() {
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        let letters = two_letters();
        let mos: BTreeMap<String, MosNets> = letters.iter().map(|(l, n)| (l.clone(), MosNets::from_list(n))).collect();
        let ports = ["DA", "DB", "G", "S", "VSS"].map(String::from).to_vec();
        let pattern = Pattern::parse(&["D D D D", "D A B D", "D D D D"], &letters, true).unwrap();
        let naming = Naming::Framed { pattern, letters: mos.clone(), ports: ports.clone() };
        let cell = MosArray::new(unit, 3, 2).unwrap().build_with("framed", &Plan { ring: false, naming }).unwrap();

        // read the names and nets of every place
        let names: Vec<&str> = cell.devices.iter().map(|d| d.name.as_str()).collect();
        println!("{names:?}");
        assert_eq!(names, ["DL0", "DM0_0", "DM0_1", "DR0", "DL1", "U1_0", "U1_1", "DR1", "DL2", "DM2_0", "DM2_1", "DR2"]);
        let dummies = cell.devices.iter().filter(|d| d.name.starts_with('D'));
        assert!(dummies.clone().all(|d| d.nets() == ["VSS"; 4]));
        assert_eq!(dummies.count(), 10);

        // join every strap of the middle dummies of a dummy row through its neighbours to the right spine
        let spines: Vec<Rect> = cell.pins.iter().filter(|p| p.net == "VSS" && p.rect.height() > p.rect.width()).map(|p| p.rect).collect();
        assert_eq!(spines.len(), 2);
        let right_spine = *spines.iter().max_by_key(|r| r.x1).unwrap();
        for row in [0, 2] {
            let first = cell.instances.iter().find(|i| i.row == row && i.column == 1).unwrap();
            for strap in unit.straps() {
                let y = first.origin.y + (strap.y0 + strap.y1) / 2;
                let mut covered: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == METAL1 && s.rect.y0 <= y && y <= s.rect.y1).map(|s| s.rect).collect();
                covered.sort_by_key(|r| std::cmp::Reverse(r.x1));
                let mut reach = right_spine.x0;
                for rect in &covered {
                    if rect.x1 >= reach {
                        reach = reach.min(rect.x0);
                    }
                }
                assert!(reach <= first.origin.x, "row {row}: the strap at {y} reaches only to {reach}, short of {}", first.origin.x);
            }
        }

        // refuse a dummy inside a row of devices, a row of devices without its end dummies, and a pattern of other size
        for (rows, says) in [
            (&["D D D D", "D A D D", "D D D D"][..], "away from its ends"),
            (&["D D D D", "A B A D", "D D D D"][..], "does not end in D"),
            (&["D D D D", "D A B D"][..], "3x2 array"),
        ] {
            let pattern = Pattern::parse(rows, &letters, false).unwrap();
            let naming = Naming::Framed { pattern, letters: mos.clone(), ports: ports.clone() };
            let error = MosArray::new(unit, 3, 2).unwrap().build_with("framed", &Plan { ring: false, naming }).unwrap_err().to_string();
            println!("{rows:?}: {error}");
            assert!(error.contains(says), "{rows:?}: {error}");
        }
    }

    #[test]
    fn refuses_a_pattern_that_does_not_fit_the_array() {
        let unit = UnitMos::new(Device::HvNmos, 2000, 500, 2).unwrap();
        let letters = two_letters();
        let mos: BTreeMap<String, MosNets> = letters.iter().map(|(l, n)| (l.clone(), MosNets::from_list(n))).collect();
        let ports = ["DA", "DB", "G", "S", "VSS"].map(String::from).to_vec();
        for rows in [&["D A B D"][..], &["D A D B D"][..], &["A B A B D"][..]] {
            let pattern = Pattern::parse(rows, &letters, false).unwrap();
            let naming = Naming::Pattern { pattern, letters: mos.clone(), ports: ports.clone() };
            let result = MosArray::new(unit, 1, 3).unwrap().build_with("pair", &Plan { ring: false, naming });
            println!("{rows:?}: {:?}", result.as_ref().err());
            assert!(result.is_err(), "{rows:?}");
        }
    }
}

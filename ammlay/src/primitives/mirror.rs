//! Cascoded current-mirror array

use crate::geometry::{floor_grid, Nm, Point};
use crate::placement::{Cell, Role};
use crate::geometry::Rect;
use crate::placement::Pin;
use crate::primitives::unit_mos::{MosNets, UnitMos, DRAIN_STRAP};
use crate::route::{RouteError, Router, Terminal};
use crate::tech::*;
use crate::tiler::{MosArray, Naming, Plan, Pattern, Slot};
use std::collections::BTreeMap;

/// The largest number of units of one device in a group.
pub const MAX_RATIO: u32 = 16;

/// Name of the cascode gate net.
pub const CASCODE_GATE: &str = "VCASC";

/// Name of the reference's input, which is also the mirror gate net.
pub const REFERENCE: &str = "IREF";

/// Reads a ratio list such as "1:2" or "1:1:1": the reference's units first, then those of each copy.
pub fn parse_ratios(text: &str) -> Result<Vec<u32>, String> {
    let form = "a ratio list is two or more whole numbers from 1 to 16 apart by ':', such as 1:2 or 1:1:1";
    let fields: Vec<&str> = text.split(':').collect();
    if fields.len() < 2 {
        return Err(format!("'{text}' is not {form}"));
    }
    let mut ratios = Vec::with_capacity(fields.len());
    for field in fields {
        if field.is_empty() || !field.chars().all(|c| c.is_ascii_digit()) {
            return Err(format!("'{text}': '{field}' is not a whole number; {form}"));
        }
        let value: u32 = field.parse().map_err(|_| format!("'{text}': {field} is too large; {form}"))?;
        if value == 0 || value > MAX_RATIO {
            return Err(format!("'{text}': {value} is outside 1 to {MAX_RATIO}; {form}"));
        }
        ratios.push(value);
    }
    Ok(ratios)
}

/// Rail of the mirror devices, which is also the array's bulk.
pub fn rail(device: Device) -> &'static str {
    match device {
        Device::HvNmos => "VSS",
        Device::HvPmos => "VDD",
    }
}

/// Port of output `output`: IREF for the reference (0), OUT1 to OUTn for the copies.
pub fn output_port(output: usize) -> String {
    if output == 0 {
        REFERENCE.to_string()
    } else {
        format!("OUT{output}")
    }
}

/// Ports in subcircuit order: IREF, OUT1 to OUTn, VCASC and the rail.
pub fn ports(device: Device, outputs: usize) -> Vec<String> {
    let mut ports: Vec<String> = (0..outputs).map(output_port).collect();
    ports.push(CASCODE_GATE.to_string());
    ports.push(rail(device).to_string());
    ports
}

/// Net between the mirror device and the cascode of one stack: unit `unit` of output `output` in group `group`.
pub fn stack_net(output: usize, group: usize, unit: u32) -> String {
    if output == 0 {
        format!("NR_{group}_{unit}")
    } else {
        format!("N{output}_{group}_{unit}")
    }
}

/// Order of one group along a row: the reference's units in the middle, each copy's units dealt to both sides in turn.
pub fn group_order(ratios: &[u32]) -> Vec<(usize, u32)> {
    let most = ratios.iter().copied().max().unwrap_or(0);
    let (mut left, mut right) = (Vec::new(), Vec::new());
    for unit in 0..most {
        for (output, &count) in ratios.iter().enumerate().skip(1) {
            if unit < count {
                let side = if (unit as usize + output) % 2 == 0 { &mut left } else { &mut right };
                side.push((output, unit));
            }
        }
    }
    let mut order: Vec<(usize, u32)> = left.into_iter().rev().collect();
    order.extend((0..ratios[0]).map(|unit| (0, unit)));
    order.extend(right);
    order
}

/// A cascoded mirror of rows by columns of groups, each group holding the units of every output once.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub unit: UnitMos,
    pub cascode: UnitMos,
    pub ratios: Vec<u32>,
    pub rows: usize,
    pub columns: usize,
}

/// What a unit of the mirror is: the mirror device or the cascode of output `output`.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Place {
    cascode: bool,
    output: usize,
}

impl Mirror {
    /// Units in one group.
    pub fn group_size(&self) -> usize {
        self.ratios.iter().map(|&r| r as usize).sum()
    }

    /// The nets of the mirror device and of the cascode of one stack.
    pub fn stack_nets(&self, output: usize, group: usize, unit: u32) -> (MosNets, MosNets) {
        let bulk = rail(self.unit.device).to_string();
        let middle = stack_net(output, group, unit);
        let mirror = MosNets { drain: middle.clone(), gate: REFERENCE.into(), source: bulk.clone(), bulk: bulk.clone() };
        let cascode = MosNets { drain: output_port(output), gate: CASCODE_GATE.into(), source: middle, bulk };
        (mirror, cascode)
    }

    fn check(&self) -> Result<(), String> {
        if self.ratios.len() < 2 || self.ratios.iter().any(|&r| r == 0 || r > MAX_RATIO) {
            return Err(format!("the ratio list {:?} needs two or more entries from 1 to {MAX_RATIO}", self.ratios));
        }
        if self.cascode.device != self.unit.device {
            return Err(format!(
                "the cascode unit is {} and the mirror unit {}; a stack holds one device type",
                self.cascode.device.model(),
                self.unit.device.model()
            ));
        }
        for (what, unit) in [("mirror", self.unit), ("cascode", self.cascode)] {
            if unit.fingers % 2 != 0 {
                return Err(format!(
                    "a {what} unit has an even finger count, not {}, so that its source lies at both ends",
                    unit.fingers
                ));
            }
        }

        // keep room for three tracks over the narrower unit
        let (reach, inner, _) = self.track_offsets();
        let needed = via_landing() + 2 * M2_B.value + M2_A.value;
        if inner - reach < needed {
            let (what, unit) = if inner == inner_track(&self.unit) { ("mirror", self.unit) } else { ("cascode", self.cascode) };
            return Err(format!(
                "a {what} unit of L = {} um in {} fingers leaves {} um between its route tracks, below the {} um that they need",
                crate::geometry::um(unit.l),
                unit.fingers,
                crate::geometry::um(inner - reach),
                crate::geometry::um(needed)
            ));
        }

        // keep the stack via clear of the mirror's sources
        let mut sources = (0..=self.unit.fingers).step_by(2).map(|j| self.unit.column_x(j));
        if let Some(column) = sources.find(|&x| (x - inner).abs() < track_clearance()) {
            return Err(format!(
                "the stack track at {} um over a mirror unit of L = {} um in {} fingers comes within {} um of the source \
                 at {} um, below the {} um that its via needs",
                crate::geometry::um(inner),
                crate::geometry::um(self.unit.l),
                self.unit.fingers,
                crate::geometry::um((column - inner).abs()),
                crate::geometry::um(column),
                crate::geometry::um(track_clearance())
            ));
        }
        Ok(())
    }

    /// Offsets from a unit's origin of the output track, the stack track and the cascode gate track.
    fn track_offsets(&self) -> (Nm, Nm, Nm) {
        let reach = self.unit.column_x(0) + track_clearance();
        let inner = inner_track(&self.unit).min(inner_track(&self.cascode));
        (reach, inner, floor_grid((reach + inner) / 2))
    }

    /// Lays out the mirror: interdigitated mirror rows, each with its cascode row above, gates and outputs routed.
    pub fn build(&self, name: &str) -> Result<Cell, String> {
        self.check()?;
        let order = group_order(&self.ratios);
        let device = self.unit.device;
        let bulk = rail(device);
        let ports = ports(device, self.ratios.len());
        let array = MosArray::new(self.unit, 2 * self.rows, self.columns * order.len()).map_err(|e| e.to_string())?;
        let row_units: Vec<UnitMos> = (0..2 * self.rows).map(|row| self.row_unit(row)).collect();

        // name every unit and its stack
        let mut letters = BTreeMap::new();
        let mut grid = Vec::with_capacity(2 * self.rows);
        let mut places = BTreeMap::new();
        let mut nets = ports.clone();
        for r in 0..self.rows {
            let mut mirror_row = vec![Slot::Dummy];
            let mut cascode_row = vec![Slot::Dummy];
            for c in 0..self.columns {
                let group = r * self.columns + c;
                for (k, &(output, unit)) in order.iter().enumerate() {
                    let (mirror, cascode) = self.stack_nets(output, group, unit);
                    nets.push(mirror.drain.clone());
                    let column = 1 + c * order.len() + k;
                    for (row, letter, unit_nets, is_cascode) in
                        [(2 * r, format!("M{output}_{group}_{unit}"), mirror, false), (2 * r + 1, format!("K{output}_{group}_{unit}"), cascode, true)]
                    {
                        letters.insert(letter.clone(), unit_nets);
                        places.insert((row, column), Place { cascode: is_cascode, output });
                        if is_cascode {
                            cascode_row.push(Slot::Device(letter));
                        } else {
                            mirror_row.push(Slot::Device(letter));
                        }
                    }
                }
            }
            mirror_row.push(Slot::Dummy);
            cascode_row.push(Slot::Dummy);
            grid.push(mirror_row);
            grid.push(cascode_row);
        }
        let pattern = Pattern::from_slots(grid, true).map_err(|e| e.to_string())?;
        let naming = Naming::Pattern { pattern, letters, ports: nets };
        let mut cell = array.build_rows(name, &Plan { ring: false, naming }, &row_units).map_err(|e| e.to_string())?;

        self.route(&mut cell, &places, bulk).map_err(|e| format!("routing the mirror: {e}"))?;

        // keep the stack nets inside the cell
        cell.pins.retain(|pin| ports.contains(&pin.net));
        cell.labels.retain(|label| ports.contains(&label.text));
        cell.ports = ports;
        Ok(cell)
    }

    /// The unit of array row `row`: mirror devices in even rows, cascodes in odd ones.
    fn row_unit(&self, row: usize) -> UnitMos {
        if row % 2 == 1 {
            self.cascode
        } else {
            self.unit
        }
    }

    /// Joins the rail, the gates, the stacks and the outputs with the route module.
    fn route(&self, cell: &mut Cell, places: &BTreeMap<(usize, usize), Place>, bulk: &str) -> Result<(), RouteError> {
        let unit = self.unit;
        let [drain_strap, source_strap, gate_strap] = unit.straps();
        let cascode_drain_strap = self.cascode.straps()[0];
        let (reach, inner, gate_track) = self.track_offsets();
        let source_column = self.cascode.column_x(self.cascode.fingers);
        let finger = self.cascode.finger_width();
        let stack_y = floor_grid((finger / 2).min(finger + DRAIN_STRAP.0 - M1_B.value - via_landing() / 2));
        let instances = cell.instances.clone();
        let pins = cell.pins.clone();
        let top = cell.bbox().expect("an array has shapes").y1;

        // row heights and the ends of each row
        let mut row_y = BTreeMap::new();
        let mut ends: BTreeMap<usize, (Nm, Nm, Nm, Nm)> = BTreeMap::new();
        for instance in &instances {
            row_y.insert(instance.row, instance.origin.y);
            let x = instance.origin.x;
            let end = ends.entry(instance.row).or_insert((Nm::MAX, Nm::MIN, Nm::MAX, Nm::MIN));
            let length = self.row_unit(instance.row).diffusion_length();
            if instance.role == Role::Unit {
                end.0 = end.0.min(x);
                end.1 = end.1.max(x + length);
            } else {
                end.2 = end.2.min(x);
                end.3 = end.3.max(x + length);
            }
        }

        let mut router = Router::new(cell);

        // name the drawn straps, spines and ties, and the dummies' straps as the rail
        for pin in pins.iter().filter(|p| p.layer == METAL1) {
            router.claim(&Terminal::new(pin.net.clone(), METAL1, pin.rect))?;
        }
        for instance in instances.iter().filter(|i| i.role == Role::Dummy) {
            for strap in self.row_unit(instance.row).straps() {
                router.claim(&Terminal::new(bulk, METAL1, strap.translate(instance.origin.x, instance.origin.y)))?;
            }
        }

        // bridge the sources and the gates along each row
        for (&row, &(first, last, dummy_left, dummy_right)) in &ends {
            let y = row_y[&row];
            let cascode_row = row % 2 == 1;
            if !cascode_row {
                let middle = y + (source_strap.y0 + source_strap.y1) / 2;
                let half = source_strap.height() / 2;
                router.strap(bulk, METAL1, Point::new(dummy_left + half, middle), Point::new(dummy_right - half, middle), source_strap.height())?;
            }
            let net = if cascode_row { CASCODE_GATE } else { REFERENCE };
            let middle = y + (gate_strap.y0 + gate_strap.y1) / 2;
            let half = gate_strap.height() / 2;
            router.strap(net, METAL1, Point::new(first + half, middle), Point::new(last - half, middle), gate_strap.height())?;
        }

        // join each mirror device's drain to its cascode's source
        for (&(row, column), _) in places.iter().filter(|(_, p)| !p.cascode) {
            let lower = instances.iter().find(|i| i.row == row && i.column == column).expect("a placed mirror unit");
            let upper = instances.iter().find(|i| i.row == row + 1 && i.column == column).expect("a placed cascode");
            let (x0, y0) = (lower.origin.x, lower.origin.y);
            let drain = Point::new(x0 + inner, y0 + (drain_strap.y0 + drain_strap.y1) / 2);
            let source = Point::new(upper.origin.x + source_column, upper.origin.y + stack_y);
            let stack = self.stack_net_at(&pins, drain, &drain_strap, x0, y0);
            let corner = Point::new(drain.x, source.y);
            router.via_stack(&stack, drain, METAL1, METAL2)?;
            router.strap(&stack, METAL2, drain, corner, M2_A.value)?;
            router.strap(&stack, METAL2, corner, source, via_landing())?;
            router.via_stack(&stack, source, METAL1, METAL2)?;
        }

        // run one track up each column to its output, landing on every cascode drain and, for IREF, every mirror gate
        let columns: BTreeMap<usize, usize> =
            places.iter().filter(|(_, p)| p.cascode).map(|(&(_, column), p)| (column, p.output)).collect();
        let channel = |output: usize| top + CHANNEL_GAP + output as Nm * CHANNEL_PITCH;
        let mut tracks: BTreeMap<usize, Vec<Nm>> = BTreeMap::new();
        for (&column, &output) in &columns {
            let net = output_port(output);
            let mut lowest = Nm::MAX;
            let mut x = 0;
            for instance in instances.iter().filter(|i| i.column == column && i.role == Role::Unit) {
                let (x0, y0) = (instance.origin.x, instance.origin.y);
                x = x0 + reach;
                let y = if instance.row % 2 == 1 {
                    y0 + (cascode_drain_strap.y0 + cascode_drain_strap.y1) / 2
                } else if output == 0 {
                    y0 + (gate_strap.y0 + gate_strap.y1) / 2
                } else {
                    continue;
                };
                router.via_stack(&net, Point::new(x, y), METAL1, METAL2)?;
                lowest = lowest.min(y);
            }
            let y = channel(output);
            router.strap(&net, METAL2, Point::new(x, lowest), Point::new(x, y), M2_A.value)?;
            router.via_stack(&net, Point::new(x, y), METAL2, METAL3)?;
            tracks.entry(output).or_default().push(x);
        }

        // join the tracks of each output along the channel above the array
        let left = tracks.values().flatten().copied().min().expect("a mirror has tracks");
        let right = tracks.values().flatten().copied().max().expect("a mirror has tracks");
        for &output in tracks.keys() {
            let y = channel(output);
            router.strap(&output_port(output), METAL3, Point::new(left, y), Point::new(right, y), M3_A.value)?;
        }

        // join the cascode gates of every row by one track over the first column
        if self.rows > 1 {
            let first = instances.iter().filter(|i| i.role == Role::Unit).map(|i| i.origin.x).min().expect("a unit");
            let x = first + gate_track;
            let mut ys = Vec::new();
            for r in 0..self.rows {
                let y = row_y[&(2 * r + 1)] + (gate_strap.y0 + gate_strap.y1) / 2;
                router.via_stack(CASCODE_GATE, Point::new(x, y), METAL1, METAL2)?;
                ys.push(y);
            }
            let (low, high) = (ys[0], ys[ys.len() - 1]);
            router.strap(CASCODE_GATE, METAL2, Point::new(x, low), Point::new(x, high), M2_A.value)?;
        }
        Ok(())
    }

    /// The stack net of the mirror drain strap that holds `at`.
    fn stack_net_at(&self, pins: &[Pin], at: Point, strap: &Rect, x0: Nm, y0: Nm) -> String {
        let rect = strap.translate(x0, y0);
        pins.iter()
            .find(|p| p.layer == METAL1 && p.rect == rect && p.rect.contains_point(at))
            .map(|p| p.net.clone())
            .expect("every mirror drain strap has its pin")
    }
}

/// Space from the top of the array's metal to the first channel line.
const CHANNEL_GAP: Nm = 600;
/// Pitch of the channel lines above the array.
const CHANNEL_PITCH: Nm = 600;

/// Side of the Metal1 landing under a Via1.
fn via_landing() -> Nm {
    V1_A.value + 2 * V1_C.value.max(V1_C1.value)
}

/// Least distance from a source column's centre to a track whose via lands beside it.
fn track_clearance() -> Nm {
    CNT_A.value / 2 + M1_B.value + via_landing() / 2
}

/// Offset of the stack track over `unit`, clear of its last source column.
fn inner_track(unit: &UnitMos) -> Nm {
    unit.column_x(unit.fingers) - track_clearance()
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_ratio_lists_and_refuses_garbled_ones() {
        assert_eq!(parse_ratios("1:2"), Ok(vec![1, 2]));
        assert_eq!(parse_ratios("1:1:1"), Ok(vec![1, 1, 1]));
        assert_eq!(parse_ratios("16:1"), Ok(vec![16, 1]));
        for garbled in ["", "1", "1:", ":2", "1::2", "1:0", "0:1", "1:17", "1:2:x", "1;2", "1: 2", "-1:2", "1:99999999999"] {
            let error = parse_ratios(garbled).unwrap_err();
            println!("'{garbled}': {error}");
            assert!(error.contains(garbled), "{error}");
        }
    }

    #[test]
    fn puts_the_reference_between_its_copies() {
        assert_eq!(group_order(&[1, 2]), [(1, 1), (0, 0), (1, 0)]);
        assert_eq!(group_order(&[1, 1, 1]), [(2, 0), (0, 0), (1, 0)]);
        assert_eq!(group_order(&[2, 1]), [(0, 0), (0, 1), (1, 0)]);
        assert_eq!(group_order(&[1, 2, 2]), [(1, 1), (2, 0), (0, 0), (1, 0), (2, 1)]);
    }

    #[test]
    fn refuses_a_cascode_of_the_other_device_type() {
        for (mirror_device, cascode_device) in [(Device::HvNmos, Device::HvPmos), (Device::HvPmos, Device::HvNmos)] {
            let unit = UnitMos::new(mirror_device, 2_000, 500, 2).unwrap();
            let cascode = UnitMos::new(cascode_device, 2_000, 500, 2).unwrap();
            let mirror = Mirror { unit, cascode, ratios: vec![1, 2], rows: 1, columns: 1 };
            let error = mirror.build("x").unwrap_err();
            println!("{mirror_device:?} under {cascode_device:?}: {error}");
            assert!(error.contains("a stack holds one device type"), "{error}");
        }
        let unit = UnitMos::new(Device::HvNmos, 2_000, 500, 2).unwrap();
        let empty = Mirror { unit, cascode: unit, ratios: vec![1], rows: 1, columns: 1 };
        assert!(empty.build("x").unwrap_err().contains("ratio list"));
    }

    #[test]
    fn lays_rows_of_two_units_in_columns_of_the_longer() {
        let short = UnitMos::new(Device::HvNmos, 2_000, 500, 2).unwrap();
        let long = UnitMos::new(Device::HvNmos, 4_000, 2_000, 2).unwrap();
        let array = MosArray::new(short, 2, 3).unwrap();
        let cell = array.build_rows("rows", &Plan::default(), &[short, long]).unwrap();

        // start both rows' columns together at the long unit's pitch
        for row in 0..2 {
            let lengths: Vec<Nm> = cell.instances.iter().filter(|i| i.row == row).map(|i| i.diffusion.width()).collect();
            let expected = if row == 0 { 2_060 } else { 5_060 };
            assert_eq!(lengths, vec![expected; 5], "row {row}");
        }
        let starts = |row: usize| -> Vec<Nm> { cell.instances.iter().filter(|i| i.row == row).map(|i| i.origin.x).collect() };
        assert_eq!(starts(0), starts(1));
        let pitch: Vec<Nm> = starts(0).windows(2).map(|pair| pair[1] - pair[0]).collect();
        assert_eq!(pitch, vec![5_060 + 400; 4]);

        // refuse a row unit of the other device or a count unlike the rows
        let pmos = UnitMos::new(Device::HvPmos, 2_000, 500, 2).unwrap();
        let error = array.build_rows("rows", &Plan::default(), &[short, pmos]).unwrap_err().to_string();
        assert!(error.contains("sg13_hv_pmos in an array of sg13_hv_nmos"), "{error}");
        let error = array.build_rows("rows", &Plan::default(), &[short]).unwrap_err().to_string();
        assert!(error.contains("1 row units are given for 2 rows"), "{error}");
    }
}

//! Three-input differential-difference pair

use crate::geometry::{floor_grid, um, Nm, Point, Rect};
use crate::placement::{Cell, Role};
use crate::primitives::unit_mos::{MosNets, UnitMos};
use crate::route::{RouteError, Router, Terminal};
use crate::tech::*;
use crate::tiler::{MosArray, Naming, Pattern, Plan, Slot};
use std::collections::{BTreeMap, BTreeSet};

/// The six devices: pairs 1 to 3, a positive and a negative device each.
pub const DEVICES: [&str; 6] = ["1P", "1N", "2P", "2N", "3P", "3N"];

/// Ports in subcircuit order.
pub const PORTS: [&str; 12] = ["G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "DP", "DN", "S1", "S2", "S3", "VSS"];

/// Bulk of every device and dummy.
pub const BULK: &str = "VSS";

/// Places of one group along a row, from the left.
pub const GROUP_COLUMNS: usize = 6;

/// Rows of one group: the lower row, and above it the same devices in reverse.
pub const GROUP_ROWS: usize = 2;

/// Drain, gate, source and bulk nets of a device such as "2N".
pub fn device_nets(device: &str) -> Option<MosNets> {
    if !DEVICES.contains(&device) {
        return None;
    }
    let (pair, side) = device.split_at(1);
    Some(MosNets {
        drain: format!("D{side}"),
        gate: format!("G{device}"),
        source: format!("S{pair}"),
        bulk: BULK.to_string(),
    })
}

/// The device at row `row` and column `column` of the tile, dummies left out.
///
/// A group's upper row reverses its lower row, so each device's two halves lie point-symmetrically about the group's
/// centre. Neighbouring groups are mirrors of each other, which for a point-symmetric group is the same in x and y.
pub fn device_at(row: usize, column: usize) -> &'static str {
    let (group_row, upper) = (row / GROUP_ROWS, row % GROUP_ROWS == 1);
    let (group_column, k) = (column / GROUP_COLUMNS, column % GROUP_COLUMNS);
    let mirrored = (group_row + group_column) % 2 == 1;
    if upper != mirrored {
        DEVICES[GROUP_COLUMNS - 1 - k]
    } else {
        DEVICES[k]
    }
}

/// Rows by columns of groups, each group holding both halves of the six devices.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DdPair {
    pub unit: UnitMos,
    pub rows: usize,
    pub columns: usize,
}

/// Space between the centres of two route tracks over a unit.
const TRACK_PITCH: Nm = 520;
/// Space from the top of the array to the first channel line above it, and between channel lines.
const CHANNEL_PITCH: Nm = 600;
/// Drop from a drain strap's middle to its row's DP line, and from there to its DN line.
const LINE_DROP: Nm = 700;
const LINE_PITCH: Nm = 600;

/// Side of the Metal1 landing under a Via1.
fn via_landing() -> Nm {
    V1_A.value + 2 * V1_C.value.max(V1_C1.value)
}

impl DdPair {
    /// The pattern of the tile as letters: a whole row of dummies along the top and bottom and a dummy at both ends
    /// of every other row.
    pub fn pattern(&self) -> Result<Pattern, String> {
        let places = GROUP_COLUMNS * self.columns + 2;
        let mut grid = vec![vec![Slot::Dummy; places]];
        for r in 0..GROUP_ROWS * self.rows {
            let mut row = vec![Slot::Dummy];
            row.extend((0..GROUP_COLUMNS * self.columns).map(|c| Slot::Device(device_at(r, c).to_string())));
            row.push(Slot::Dummy);
            grid.push(row);
        }
        grid.push(vec![Slot::Dummy; places]);
        Pattern::from_slots(grid, true).map_err(|e| e.to_string())
    }

    /// Offsets from a unit's origin of its four route tracks: source, first gate, drain, second gate.
    ///
    /// The source track lands on the left source column rather than on the source strap, because a Via1 landing on
    /// the strap would come within M1.b of the gate strap below it.
    fn tracks(&self) -> [Nm; 4] {
        let start = self.unit.column_x(0);
        [start, start + TRACK_PITCH, start + 2 * TRACK_PITCH, start + 3 * TRACK_PITCH]
    }

    fn check(&self) -> Result<(), String> {
        if self.rows == 0 || self.columns == 0 {
            return Err(format!(
                "a DD pair needs at least one row and one column of groups, not {}x{}",
                self.rows, self.columns
            ));
        }
        if self.unit.device != Device::HvNmos {
            return Err("the DD pair is drawn in sg13_hv_nmos alone".into());
        }
        let needed = self.tracks()[3] + via_landing() / 2;
        if self.unit.diffusion_length() < needed {
            return Err(format!(
                "a DD pair unit {} um long is shorter than the {} um that its four route tracks need",
                um(self.unit.diffusion_length()),
                um(needed)
            ));
        }
        Ok(())
    }

    /// Lays out the tile: the groups with their dummy frame from the tiler, then every net joined by the route module.
    pub fn build(&self, name: &str) -> Result<Cell, String> {
        self.check()?;
        let pattern = self.pattern()?;
        let array = MosArray::new(self.unit, GROUP_ROWS * self.rows + 2, GROUP_COLUMNS * self.columns)
            .map_err(|e| e.to_string())?;
        let letters: BTreeMap<String, MosNets> =
            DEVICES.iter().map(|d| (d.to_string(), device_nets(d).expect("a known device"))).collect();
        let ports: Vec<String> = PORTS.iter().map(|p| p.to_string()).collect();
        let naming = Naming::Framed { pattern, letters, ports: ports.clone() };
        let mut cell = array.build_with(name, &Plan { ring: false, naming }).map_err(|e| e.to_string())?;

        let units = placed_units(&cell);
        let (gates, tails) = assign_tracks(&units)?;
        self.route(&mut cell, &units, &gates, &tails).map_err(|e| format!("routing the DD pair: {e}"))?;

        // put the lower-left corner at the origin
        let frame = cell.bbox().expect("a tile has shapes");
        cell.translate(-frame.x0, -frame.y0);
        cell.ports = ports;
        Ok(cell)
    }

    /// Joins sources, gates and drains with the route module, each gate and tail on the tracks assigned to it.
    fn route(
        &self,
        cell: &mut Cell,
        units: &Units,
        gates: &BTreeMap<usize, Vec<String>>,
        tails: &BTreeMap<usize, String>,
    ) -> Result<(), RouteError> {
        let unit = self.unit;
        let length = unit.diffusion_length();
        let [drain_strap, source_strap, gate_strap] = unit.straps();
        let middle = |strap: &Rect| (strap.y0 + strap.y1) / 2;
        let [source_track, first_gate, drain_track, second_gate] = self.tracks();
        let frame = cell.bbox().expect("an array has shapes");
        let pins = cell.pins.clone();
        let dummies: Vec<Point> = cell.instances.iter().filter(|i| i.role == Role::Dummy).map(|i| i.origin).collect();
        let rows: BTreeSet<usize> = units.keys().map(|&(r, _)| r).collect();

        let mut router = Router::new(cell);

        // name the drawn straps, spines and ties, and the dummies' straps as the bulk
        for pin in pins.iter().filter(|p| p.layer == METAL1) {
            router.claim(&Terminal::new(pin.net.clone(), METAL1, pin.rect))?;
        }
        for origin in &dummies {
            for strap in unit.straps() {
                router.claim(&Terminal::new(BULK, METAL1, strap.translate(origin.x, origin.y)))?;
            }
        }

        // bridge the sources of neighbours on one tail
        let half = source_strap.height() / 2;
        for (&(r, c), (origin, own)) in units {
            if let Some((next, other)) = units.get(&(r, c + 1)) {
                if other.source == own.source {
                    let y = origin.y + middle(&source_strap);
                    router.strap(
                        &own.source,
                        METAL1,
                        Point::new(origin.x + length - half, y),
                        Point::new(next.x + half, y),
                        source_strap.height(),
                    )?;
                }
            }
        }

        // give each gate a channel line above the array and each tail one below it
        let (top, bottom) = (frame.y1, frame.y0);
        let channel = |net: &str| {
            let gates = &PORTS[..6];
            let tails = &PORTS[8..11];
            match (gates.iter().position(|p| *p == net), tails.iter().position(|p| *p == net)) {
                (Some(k), _) => top + CHANNEL_PITCH * (k as Nm + 1),
                (_, Some(k)) => bottom - CHANNEL_PITCH * (k as Nm + 1),
                _ => unreachable!("{net} has no channel line"),
            }
        };

        // run each gate net up its column's track, one track for each of the two gates of a column
        let mut gate_tracks: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
        for (&c, column_gates) in gates {
            for (gate, offset) in column_gates.iter().zip([first_gate, second_gate]) {
                let mut lowest = Nm::MAX;
                let mut x = 0;
                for &r in &rows {
                    let Some((origin, own)) = units.get(&(r, c)) else { continue };
                    if own.gate != *gate {
                        continue;
                    }
                    x = origin.x + offset;
                    let y = origin.y + middle(&gate_strap);
                    router.via_stack(gate, Point::new(x, y), METAL1, METAL2)?;
                    lowest = lowest.min(y);
                }
                let y = channel(gate);
                router.strap(gate, METAL2, Point::new(x, lowest), Point::new(x, y), M2_A.value)?;
                gate_tracks.entry(gate.clone()).or_default().push(x);
            }
        }

        // run each tail down its column's track, landing on the left source column of each unit on that tail
        let mut source_tracks: BTreeMap<String, Vec<Nm>> = BTreeMap::new();
        for (&c, tail) in tails {
            let mut highest = Nm::MIN;
            let mut x = 0;
            for &r in &rows {
                let Some((origin, own)) = units.get(&(r, c)) else { continue };
                if own.source != *tail {
                    continue;
                }
                x = origin.x + source_track;
                let y = origin.y + floor_grid(unit.finger_width() / 2);
                router.via_stack(tail, Point::new(x, y), METAL1, METAL2)?;
                highest = highest.max(y);
            }
            let y = channel(tail);
            router.strap(tail, METAL2, Point::new(x, highest), Point::new(x, y), M2_A.value)?;
            source_tracks.entry(tail.clone()).or_default().push(x);
        }

        // drop each drain to its row's DP or DN line
        let line = |row_y: Nm, net: &str| {
            let dp = row_y + middle(&drain_strap) - LINE_DROP;
            if net == "DP" {
                dp
            } else {
                dp - LINE_PITCH
            }
        };
        let mut row_y = BTreeMap::new();
        for (&(r, _), (origin, own)) in units {
            row_y.insert(r, origin.y);
            let x = origin.x + drain_track;
            let from = Point::new(x, origin.y + middle(&drain_strap));
            let to = Point::new(x, line(origin.y, &own.drain));
            router.via_stack(&own.drain, from, METAL1, METAL2)?;
            router.strap(&own.drain, METAL2, from, to, M2_A.value)?;
            router.via_stack(&own.drain, to, METAL2, METAL3)?;
        }

        // join the lines of every row through a track over each dummy column
        let first = units.keys().next().copied().expect("a tile has units");
        let pitch = units[&(first.0, first.1 + 1)].0.x - units[&first].0.x;
        let left_dummy = units.values().map(|(p, _)| p.x).min().expect("a tile has units") - pitch;
        let right_dummy = units.values().map(|(p, _)| p.x).max().expect("a tile has units") + pitch;
        for (net, offset) in [("DP", source_track), ("DN", drain_track)] {
            let ys: Vec<Nm> = row_y.values().map(|&y| line(y, net)).collect();
            let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
            let (left, right) = (left_dummy + offset, right_dummy + offset);
            for x in [left, right] {
                for &y in &ys {
                    router.via_stack(net, Point::new(x, y), METAL2, METAL3)?;
                }
                router.strap(net, METAL2, Point::new(x, low), Point::new(x, high), M2_A.value)?;
            }
            for &y in &ys {
                router.strap(net, METAL3, Point::new(left, y), Point::new(right, y), M3_A.value)?;
            }
        }

        // join the tracks of each gate above the array and of each tail below it
        for tracks in [&gate_tracks, &source_tracks] {
            for (net, xs) in tracks {
                let y = channel(net);
                if xs.len() < 2 {
                    continue;
                }
                let (left, right) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
                for &x in xs {
                    router.via_stack(net, Point::new(x, y), METAL2, METAL3)?;
                }
                router.strap(net, METAL3, Point::new(left, y), Point::new(right, y), M3_A.value)?;
            }
        }
        Ok(())
    }
}

/// The units of a tile by row and column of the tiler's pattern, each with its origin and nets.
type Units = BTreeMap<(usize, usize), (Point, MosNets)>;

fn placed_units(cell: &Cell) -> Units {
    let mut units = Units::new();
    for instance in cell.instances.iter().filter(|i| i.role == Role::Unit) {
        let device =
            cell.devices.iter().find(|d| d.name == instance.name).expect("a device line for every placed unit");
        let nets: Vec<String> = device.nets().iter().map(|n| n.to_string()).collect();
        units.insert((instance.row, instance.column), (instance.origin, MosNets::from_list(&nets)));
    }
    units
}

/// The gates that each column's two gate tracks carry, and the tail that each column's source track carries.
///
/// The units of one column may hold two gates at most. Columns pair up from the left, and the two units of a pair in
/// one row must share their tail, which the Metal1 bridge joins, so one track over either column serves both. A tail
/// comes with its own gates, so a pair whose columns hold two gates each holds two tails at most, one for each column.
fn assign_tracks(units: &Units) -> Result<(BTreeMap<usize, Vec<String>>, BTreeMap<usize, String>), String> {
    let rows: BTreeSet<usize> = units.keys().map(|&(r, _)| r).collect();
    let columns: BTreeSet<usize> = units.keys().map(|&(_, c)| c).collect();

    // sort the gates of each column
    let mut gates = BTreeMap::new();
    for &c in &columns {
        let column: BTreeSet<&str> =
            rows.iter().filter_map(|&r| units.get(&(r, c))).map(|(_, n)| n.gate.as_str()).collect();
        if column.len() > 2 {
            return Err(format!("column {c} holds {} gates, more than its two gate tracks", column.len()));
        }
        gates.insert(c, column.iter().map(|g| g.to_string()).collect());
    }

    // deal the tails of each column pair to its two columns
    let mut tails = BTreeMap::new();
    let first = *columns.iter().next().ok_or("a tile has units")?;
    for &c in columns.iter().filter(|&&c| (c - first) % 2 == 0) {
        let mut pair = BTreeSet::new();
        for &r in &rows {
            let left = units.get(&(r, c)).map(|(_, n)| n.source.as_str());
            let right = units.get(&(r, c + 1)).map(|(_, n)| n.source.as_str());
            if left != right {
                return Err(format!(
                    "row {r}: the units of columns {c} and {} have the tails {} and {}, so no bridge joins them",
                    c + 1,
                    left.unwrap_or("(none)"),
                    right.unwrap_or("(none)")
                ));
            }
            pair.extend(left);
        }
        for (tail, column) in pair.iter().zip([c, c + 1]) {
            tails.insert(column, tail.to_string());
        }
    }
    Ok((gates, tails))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_the_nets_of_each_device() {
        let nets = device_nets("2N").unwrap();
        assert_eq!(nets.list(), ["DN", "G2N", "S2", "VSS"]);
        assert_eq!(device_nets("3P").unwrap().list(), ["DP", "G3P", "S3", "VSS"]);
        for unknown in ["", "D", "4P", "1X", "1p", "1PP"] {
            assert_eq!(device_nets(unknown), None, "{unknown}");
        }
    }

    #[test]
    fn reverses_each_upper_row_and_mirrors_each_neighbouring_group() {
        let row = |r: usize, columns: usize| (0..6 * columns).map(|c| device_at(r, c)).collect::<Vec<_>>().join(" ");
        assert_eq!(row(0, 1), "1P 1N 2P 2N 3P 3N");
        assert_eq!(row(1, 1), "3N 3P 2N 2P 1N 1P");
        assert_eq!(row(0, 2), "1P 1N 2P 2N 3P 3N 3N 3P 2N 2P 1N 1P");
        assert_eq!(row(2, 2), "3N 3P 2N 2P 1N 1P 1P 1N 2P 2N 3P 3N");
        assert_eq!(row(3, 2), "1P 1N 2P 2N 3P 3N 3N 3P 2N 2P 1N 1P");
    }

    #[test]
    fn frames_the_pattern_with_dummies() {
        let unit = UnitMos::new(Device::HvNmos, 2_000, 500, 2).unwrap();
        let pattern = DdPair { unit, rows: 2, columns: 1 }.pattern().unwrap();
        assert_eq!((pattern.rows(), pattern.columns()), (6, 8));
        for r in 0..6 {
            let dummies = (0..8).filter(|&c| *pattern.slot(r, c) == Slot::Dummy).count();
            assert_eq!(dummies, if r == 0 || r == 5 { 8 } else { 2 }, "row {r}");
        }
    }

    fn units_of(rows: &[&[&str]]) -> Units {
        let mut units = Units::new();
        for (r, row) in rows.iter().enumerate() {
            for (c, device) in row.iter().enumerate() {
                units.insert((r + 1, c + 1), (Point::new(0, 0), device_nets(device).unwrap()));
            }
        }
        units
    }

    #[test]
    fn assigns_two_gates_and_one_tail_to_each_column() {
        let (gates, tails) = assign_tracks(&units_of(&[&["1P", "1N", "2P", "2N"], &["3N", "3P", "2N", "2P"]])).unwrap();
        println!("{gates:?} {tails:?}");
        assert_eq!(gates[&1], ["G1P", "G3N"]);
        assert_eq!(gates[&4], ["G2N", "G2P"]);
        assert_eq!(tails, BTreeMap::from([(1, "S1".to_string()), (2, "S3".to_string()), (3, "S2".to_string())]));

        // refuse a third gate in a column and neighbours on two tails
        for (rows, says) in [
            (&[&["1P", "1N"][..], &["3N", "3P"], &["2P", "2N"]][..], "3 gates"),
            (&[&["1P", "2N"][..]][..], "no bridge joins them"),
        ] {
            let error = assign_tracks(&units_of(rows)).unwrap_err();
            println!("{rows:?}: {error}");
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn refuses_what_it_cannot_draw() {
        let unit = UnitMos::new(Device::HvNmos, 2_000, 500, 2).unwrap();
        assert!(DdPair { unit, rows: 0, columns: 1 }.build("x").unwrap_err().contains("at least one row"));
        assert!(DdPair { unit, rows: 1, columns: 0 }.build("x").unwrap_err().contains("at least one row"));
        let pmos = UnitMos::new(Device::HvPmos, 2_000, 500, 2).unwrap();
        assert!(DdPair { unit: pmos, rows: 1, columns: 1 }.build("x").unwrap_err().contains("sg13_hv_nmos"));
        let short = UnitMos::new(Device::HvNmos, 1_000, 500, 1).unwrap();
        let error = DdPair { unit: short, rows: 1, columns: 1 }.build("x").unwrap_err();
        println!("{error}");
        assert!(error.contains("route tracks need"), "{error}");
    }
}

//! Read-back of the DD pair tiles

mod common;

use ammlay::cells::{build, Options};
use ammlay::placement::{Cell, Role};
use common::*;
use std::collections::{BTreeMap, BTreeSet};

// kit layers as GDS layer and datatype
const ACTIV: LayerId = (1, 0);
const METAL1_TEXT: LayerId = (8, 25);

// the default unit, 2/0.5 um in two fingers, as drawn in nm
const FINGER: i64 = 1_000;
const LENGTH: i64 = 2_060;
const GATE_STRAP_MIDDLE: i64 = -730;
const SOURCE_STRAP_MIDDLE: i64 = -300;
const DRAIN_STRAP_MIDDLE: i64 = FINGER + 300;

const PORTS: [&str; 12] = ["G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "DP", "DN", "S1", "S2", "S3", "VSS"];

/// Gates of a 1x2 tile, row by row from the bottom, written out in full: each group's upper row reverses its lower
/// row, and the second group mirrors the first.
const GATES_1X2: [[&str; 12]; 2] = [
    ["G1P", "G1N", "G2P", "G2N", "G3P", "G3N", "G3N", "G3P", "G2N", "G2P", "G1N", "G1P"],
    ["G3N", "G3P", "G2N", "G2P", "G1N", "G1P", "G1P", "G1N", "G2P", "G2N", "G3P", "G3N"],
];

fn sizes() -> Vec<(usize, usize)> {
    (1..=4).flat_map(|rows| (1..=4).map(move |columns| (rows, columns))).collect()
}

/// The unit diffusions row by row from the bottom, each row from the left.
fn rows_of_units(layout: &Layout) -> Vec<Vec<Rect>> {
    let mut rows: BTreeMap<i64, Vec<Rect>> = BTreeMap::new();
    for r in layout.on(ACTIV).iter().filter(|r| r.x1 - r.x0 == LENGTH && r.y1 - r.y0 == FINGER) {
        rows.entry(r.y0).or_default().push(*r);
    }
    rows.into_values()
        .map(|mut row| {
            row.sort_by_key(|r| r.x0);
            row
        })
        .collect()
}

/// The port of each labelled piece of metal, failing where labels of one port lie on unjoined metal.
fn port_pieces(name: &str, layout: &Layout, pieces: &Pieces) -> BTreeMap<String, usize> {
    let mut port_piece = BTreeMap::new();
    for label in layout.labels.iter().filter(|l| l.layer == METAL1_TEXT) {
        let piece = pieces.at(label.x, label.y).unwrap_or_else(|| panic!("{name}: {} lies off Metal1", label.text));
        let first = *port_piece.entry(label.text.clone()).or_insert(piece);
        assert_eq!(first, piece, "{name}: the labels of {} lie on unjoined metal", label.text);
    }
    port_piece
}

#[test]
fn joins_every_half_to_its_devices_nets() {
    let dir = scratch("ddpair_readback", "joins");
    for (rows, columns) in sizes() {
        let name = format!("ddpair_{rows}x{columns}");
        println!("{name}: reading back");
        let layout = written(&name, &dir);
        let pieces = Pieces::of(&layout);

        // find one piece for each of the twelve ports
        let port_piece = port_pieces(&name, &layout, &pieces);
        let names: BTreeSet<&str> = port_piece.keys().map(String::as_str).collect();
        assert_eq!(names, BTreeSet::from(PORTS), "{name}");
        let distinct: BTreeSet<usize> = port_piece.values().copied().collect();
        assert_eq!(distinct.len(), 12, "{name}: two ports share one piece of metal");
        let net_of = |piece: Option<usize>| port_piece.iter().find(|(_, &p)| Some(p) == piece).map(|(n, _)| n.as_str());

        // count a frame of dummies around two rows of six units for each group
        let grid = rows_of_units(&layout);
        assert_eq!(grid.len(), 2 * rows + 2, "{name}");
        assert!(grid.iter().all(|row| row.len() == 6 * columns + 2), "{name}");

        let mut halves: BTreeMap<&str, usize> = BTreeMap::new();
        for (r, row) in grid.iter().enumerate() {
            for (k, unit) in row.iter().enumerate() {
                let x = (unit.x0 + unit.x1) / 2;
                let gate = net_of(pieces.at(x, unit.y0 + GATE_STRAP_MIDDLE));
                let source = net_of(pieces.at(x, unit.y0 + SOURCE_STRAP_MIDDLE));
                let drain = net_of(pieces.at(x, unit.y0 + DRAIN_STRAP_MIDDLE));
                let place = format!("{name} row {r} place {k}");

                // hold the frame to the bulk
                if r == 0 || r == grid.len() - 1 || k == 0 || k == row.len() - 1 {
                    assert_eq!([gate, source, drain], [Some("VSS"); 3], "{place}: dummy");
                    continue;
                }

                // read the device from its gate, and hold its drain and tail to it
                let gate = gate.unwrap_or_else(|| panic!("{place}: gate on no port"));
                let device = gate.strip_prefix('G').unwrap_or_else(|| panic!("{place}: gate on {gate}"));
                let (pair, side) = device.split_at(1);
                assert!(["1", "2", "3"].contains(&pair) && ["P", "N"].contains(&side), "{place}: gate on {gate}");
                assert_eq!(drain, Some(format!("D{side}").as_str()), "{place}: drain of {device}");
                assert_eq!(source, Some(format!("S{pair}").as_str()), "{place}: source of {device}");
                *halves.entry(gate).or_default() += 1;
            }
        }
        for gate in &PORTS[..6] {
            assert_eq!(halves.get(gate), Some(&(2 * rows * columns)), "{name}: halves on {gate}");
        }
    }
}

#[test]
fn draws_the_hand_written_order_of_two_groups() {
    let dir = scratch("ddpair_readback", "order");
    let layout = written("ddpair_1x2", &dir);
    let pieces = Pieces::of(&layout);
    let port_piece = port_pieces("ddpair_1x2", &layout, &pieces);
    let grid = rows_of_units(&layout);
    for (r, expected) in GATES_1X2.iter().enumerate() {
        let row = &grid[r + 1];
        let gates: Vec<&str> = row[1..row.len() - 1]
            .iter()
            .map(|unit| {
                let piece = pieces.at((unit.x0 + unit.x1) / 2, unit.y0 + GATE_STRAP_MIDDLE);
                port_piece.iter().find(|(_, &p)| Some(p) == piece).map(|(n, _)| n.as_str()).unwrap_or("none")
            })
            .collect();
        println!("row {r}: {gates:?}");
        assert_eq!(gates, expected, "row {r}");
    }
}

/// Centres of each device's halves in each group, doubled to stay in whole nanometres, from the placement data.
fn halves_by_group(
    cell: &Cell,
    rows: usize,
    columns: usize,
) -> BTreeMap<(usize, usize), BTreeMap<String, Vec<(i64, i64)>>> {
    let mut groups: BTreeMap<(usize, usize), BTreeMap<String, Vec<(i64, i64)>>> = BTreeMap::new();
    for instance in cell.instances.iter().filter(|i| i.role == Role::Unit) {
        let device = cell.devices.iter().find(|d| d.name == instance.name).expect("a device line for every unit");
        let gate = device.net("g").expect("a gate").to_string();
        let group = ((instance.row - 1) / 2, (instance.column - 1) / 6);
        assert!(group.0 < rows && group.1 < columns, "{} lies outside the groups", instance.name);
        let d = instance.diffusion;
        groups.entry(group).or_default().entry(gate).or_default().push((d.x0 + d.x1, d.y0 + d.y1));
    }
    groups
}

/// Fails unless both halves of every device lie point-symmetrically about the centre of their group, and every
/// pair's two devices share the tile's centre.
fn check_symmetry(name: &str, cell: &Cell, rows: usize, columns: usize) -> Result<(), String> {
    let groups = halves_by_group(cell, rows, columns);
    if groups.len() != rows * columns {
        return Err(format!("{name}: {} groups, not {}", groups.len(), rows * columns));
    }

    // the centre of a group is the middle of its twelve halves' bounding box
    let mut tile_sum: BTreeMap<&str, (i64, i64, usize)> = BTreeMap::new();
    for (group, devices) in &groups {
        let all: Vec<(i64, i64)> = devices.values().flatten().copied().collect();
        let (x0, x1) = (all.iter().map(|c| c.0).min().unwrap(), all.iter().map(|c| c.0).max().unwrap());
        let (y0, y1) = (all.iter().map(|c| c.1).min().unwrap(), all.iter().map(|c| c.1).max().unwrap());
        for gate in &PORTS[..6] {
            let halves = devices.get(*gate).map(Vec::as_slice).unwrap_or(&[]);
            if halves.len() != 2 {
                return Err(format!("{name}: group {group:?} holds {} halves of {gate}", halves.len()));
            }
            let (a, b) = (halves[0], halves[1]);
            if a.0 + b.0 != x0 + x1 || a.1 + b.1 != y0 + y1 {
                return Err(format!(
                    "{name}: the halves of {gate} in group {group:?} at {a:?} and {b:?} (doubled nm) are not symmetric about ({}, {})",
                    x0 + x1,
                    y0 + y1
                ));
            }
            let sum = tile_sum.entry(gate).or_default();
            *sum = (sum.0 + a.0 + b.0, sum.1 + a.1 + b.1, sum.2 + 2);
        }
    }

    // every device's centroid is the tile's
    let first = tile_sum["G1P"];
    for (gate, sum) in &tile_sum {
        if sum.0 * first.2 as i64 != first.0 * sum.2 as i64 || sum.1 * first.2 as i64 != first.1 * sum.2 as i64 {
            return Err(format!("{name}: the centroid of {gate} differs from that of G1P"));
        }
    }
    Ok(())
}

#[test]
fn places_the_halves_point_symmetrically_in_every_group() {
    for (rows, columns) in sizes() {
        let name = format!("ddpair_{rows}x{columns}");
        let cell = build(&name, &Options::default()).unwrap_or_else(|e| panic!("{e}")).cell;
        println!("{name}: symmetry of {} halves", 12 * rows * columns);
        check_symmetry(&name, &cell, rows, columns).unwrap_or_else(|e| panic!("{e}"));
    }

    // exchange two halves of one group, which keeps the netlist, and see the symmetry fail
    let mut cell = build("ddpair_2x2", &Options::default()).unwrap().cell;
    let first = cell.instances.iter().position(|i| i.name == "U1_0").unwrap();
    let second = cell.instances.iter().position(|i| i.name == "U1_1").unwrap();
    let (a, b) = (cell.instances[first].diffusion, cell.instances[second].diffusion);
    cell.instances[first].diffusion = b;
    cell.instances[second].diffusion = a;
    let error = check_symmetry("exchanged", &cell, 2, 2).unwrap_err();
    println!("{error}");
    assert!(error.contains("not symmetric"), "{error}");
}

#[test]
fn writes_the_ddpair_netlist_with_its_ports() {
    for (rows, columns) in sizes() {
        let name = format!("ddpair_{rows}x{columns}");
        let built = build(&name, &Options::default()).unwrap_or_else(|e| panic!("{e}"));
        let groups = rows * columns;
        println!("{name}: {groups} groups");
        assert_eq!(built.cell.ports, PORTS);
        assert!(built.spice.contains(&format!(".subckt {name} {}\n", PORTS.join(" "))));
        assert!(!built.spice.contains("m="), "{name}: a multiplier");

        // count the device lines by their drain, gate and source
        let lines: Vec<Vec<&str>> =
            built.spice.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
        let count = |test: &dyn Fn(&[&str]) -> bool| lines.iter().filter(|w| test(w)).count();
        let dummies = 2 * (6 * columns + 2) + 4 * rows;
        assert_eq!(lines.len(), 12 * groups + dummies, "{name}");
        for pair in 1..=3 {
            for side in ["P", "N"] {
                let (drain, gate, source) = (format!("D{side}"), format!("G{pair}{side}"), format!("S{pair}"));
                assert_eq!(
                    count(&|w| w[1] == drain && w[2] == gate && w[3] == source && w[4] == "VSS"),
                    2 * groups,
                    "{name} {gate}"
                );
            }
        }
        assert_eq!(count(&|w| w[1..5].iter().all(|n| *n == "VSS")), dummies);
    }
}

#[test]
fn refuses_garbled_ddpair_names() {
    let options = Options::default();
    for (name, says) in [
        ("ddpair_1x", "'' is not a whole number"),
        ("ddpair_1x1x1", "not a whole number"),
        ("ddpair_1x1_r1-2", "field 'r1-2'"),
        ("ddpair_0x1", "at least one row"),
        ("ddpair_2x0", "at least one row"),
        ("ddpair_", "not ROWSxCOLUMNS"),
        ("ddpair_2x2_", "field ''"),
    ] {
        let error = build(name, &options).err().unwrap_or_else(|| panic!("{name} was built"));
        println!("{name}: {error}");
        assert!(error.contains(says), "{name}: {error}");
    }
}

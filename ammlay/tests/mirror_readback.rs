//! Read-back of the cascoded mirror tiles

mod common;

use ammlay::cells::{build, Options};
use common::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// kit layers as GDS layer and datatype
const ACTIV: LayerId = (1, 0);
const METAL1: LayerId = (8, 0);
const METAL1_TEXT: LayerId = (8, 25);
const VIA1: LayerId = (19, 0);
const METAL2: LayerId = (10, 0);
const VIA2: LayerId = (29, 0);
const METAL3: LayerId = (30, 0);

// the default unit, 2/0.5 um in two fingers, as drawn in nm
const FINGER: i64 = 1_000;
const LENGTH: i64 = 2_060;
const GATE_STRAP_MIDDLE: i64 = -730;
const SOURCE_STRAP_MIDDLE: i64 = -300;
const DRAIN_STRAP_MIDDLE: i64 = FINGER + 300;

/// A 1:2 tile, written out apart from its cell name: the rail and the rows and columns of groups.
struct Case {
    name: &'static str,
    rail: &'static str,
    rows: usize,
    columns: usize,
}

fn cases() -> Vec<Case> {
    vec![
        Case { name: "nmirror_1x1", rail: "VSS", rows: 1, columns: 1 },
        Case { name: "pmirror_1x1", rail: "VDD", rows: 1, columns: 1 },
        Case { name: "nmirror_2x3", rail: "VSS", rows: 2, columns: 3 },
        Case { name: "pmirror_3x2", rail: "VDD", rows: 3, columns: 2 },
        Case { name: "nmirror_4x4", rail: "VSS", rows: 4, columns: 4 },
        Case { name: "pmirror_4x4", rail: "VDD", rows: 4, columns: 4 },
    ]
}

/// Builds the tile, writes its GDS and reads it back.
fn written(name: &str, dir: &Path) -> Layout {
    let cell = build(name, &Options::default()).unwrap_or_else(|e| panic!("{e}")).cell;
    let gds = dir.join(format!("{name}.gds"));
    ammlay::gds::save(&cell, &gds).unwrap();
    read_gds(&gds).unwrap_or_else(|e| panic!("{e}"))
}

/// Pieces of joined metal over Metal1 to Metal3 and their cuts, each shape tagged with its piece.
struct Pieces {
    shapes: Vec<(LayerId, Rect)>,
    piece: Vec<usize>,
}

impl Pieces {
    fn of(layout: &Layout) -> Pieces {
        let layers = [METAL1, VIA1, METAL2, VIA2, METAL3];
        let shapes: Vec<(LayerId, Rect)> =
            layers.iter().flat_map(|&layer| layout.on(layer).iter().map(move |&r| (layer, r))).collect();
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        fn root(parent: &mut [usize], mut k: usize) -> usize {
            while parent[k] != k {
                parent[k] = parent[parent[k]];
                k = parent[k];
            }
            k
        }

        // join shapes of one layer that touch, and each cut to the metal below and above it
        let stacked = |a: LayerId, b: LayerId| {
            let order = |l: LayerId| layers.iter().position(|&x| x == l).unwrap() as i64;
            (order(a) - order(b)).abs() == 1
        };
        for i in 0..shapes.len() {
            for j in i + 1..shapes.len() {
                let ((la, a), (lb, b)) = (shapes[i], shapes[j]);
                let joined = if la == lb { a.joins(&b) } else { stacked(la, lb) && a.overlaps(&b) };
                if joined {
                    let (ra, rb) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ra] = rb;
                }
            }
        }
        let piece = (0..shapes.len()).map(|k| root(&mut parent, k)).collect();
        Pieces { shapes, piece }
    }

    /// The piece of the Metal1 that holds a point.
    fn at(&self, x: i64, y: i64) -> Option<usize> {
        self.shapes.iter().zip(&self.piece).find(|((layer, r), _)| *layer == METAL1 && r.holds(x, y)).map(|(_, &p)| p)
    }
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

#[test]
fn holds_every_unit_and_joins_each_terminal_to_its_net() {
    let dir = scratch("mirror_readback", "joins");
    for case in cases() {
        println!("{}: reading back", case.name);
        let layout = written(case.name, &dir);
        let pieces = Pieces::of(&layout);

        // find the piece of every port from its labels, one piece for each
        let mut port_piece = BTreeMap::new();
        for label in layout.labels.iter().filter(|l| l.layer == METAL1_TEXT) {
            let piece = pieces.at(label.x, label.y).unwrap_or_else(|| panic!("{}: {} lies off Metal1", case.name, label.text));
            let first = *port_piece.entry(label.text.clone()).or_insert(piece);
            assert_eq!(first, piece, "{}: the labels of {} lie on unjoined metal", case.name, label.text);
        }
        let names: BTreeSet<&str> = port_piece.keys().map(String::as_str).collect();
        assert_eq!(names, BTreeSet::from(["IREF", "OUT1", "VCASC", case.rail]), "{}", case.name);
        let distinct: BTreeSet<usize> = port_piece.values().copied().collect();
        assert_eq!(distinct.len(), 4, "{}: two ports share one piece of metal", case.name);
        let net_of = |piece: Option<usize>| port_piece.iter().find(|(_, &p)| Some(p) == piece).map(|(n, _)| n.as_str());

        // count the rows and the units in each, with a dummy at both ends
        let rows = rows_of_units(&layout);
        assert_eq!(rows.len(), 2 * case.rows, "{}", case.name);
        for row in &rows {
            assert_eq!(row.len(), 3 * case.columns + 2, "{}", case.name);
        }

        for (r, row) in rows.iter().enumerate() {
            let cascode = r % 2 == 1;
            for (k, unit) in row.iter().enumerate() {
                let x = (unit.x0 + unit.x1) / 2;
                let gate = pieces.at(x, unit.y0 + GATE_STRAP_MIDDLE);
                let source = pieces.at(x, unit.y0 + SOURCE_STRAP_MIDDLE);
                let drain = pieces.at(x, unit.y0 + DRAIN_STRAP_MIDDLE);
                let place = format!("{} row {r} place {k}", case.name);

                // hold a dummy to the rail
                if k == 0 || k == row.len() - 1 {
                    for terminal in [gate, source, drain] {
                        assert_eq!(net_of(terminal), Some(case.rail), "{place}: dummy");
                    }
                    continue;
                }

                // the middle unit of each group of three is the reference's
                let output = if (k - 1) % 3 == 1 { "IREF" } else { "OUT1" };
                if cascode {
                    assert_eq!(net_of(gate), Some("VCASC"), "{place}: cascode gate");
                    assert_eq!(net_of(drain), Some(output), "{place}: cascode drain");
                    let below = rows[r - 1][k];
                    let mirror_drain = pieces.at(x, below.y0 + DRAIN_STRAP_MIDDLE);
                    assert_eq!(source, mirror_drain, "{place}: cascode source off its mirror drain");
                    assert_eq!(net_of(source), None, "{place}: a stack node on a port");
                } else {
                    assert_eq!(net_of(gate), Some("IREF"), "{place}: mirror gate");
                    assert_eq!(net_of(source), Some(case.rail), "{place}: mirror source");
                    assert_eq!(net_of(drain), None, "{place}: a stack node on a port");
                }
            }
        }

        // hold each stack node apart from every other
        let mut stacks = BTreeSet::new();
        for row in rows.iter().step_by(2) {
            for unit in &row[1..row.len() - 1] {
                stacks.insert(pieces.at((unit.x0 + unit.x1) / 2, unit.y0 + DRAIN_STRAP_MIDDLE));
            }
        }
        assert_eq!(stacks.len(), 3 * case.rows * case.columns, "{}: stacks joined", case.name);
    }
}

#[test]
fn writes_the_mirror_netlist_with_its_ports() {
    for case in cases() {
        let built = build(case.name, &Options::default()).unwrap_or_else(|e| panic!("{e}"));
        let groups = case.rows * case.columns;
        println!("{}: {groups} groups", case.name);
        assert_eq!(built.cell.ports, ["IREF", "OUT1", "VCASC", case.rail]);
        assert!(built.spice.contains(&format!(".subckt {} IREF OUT1 VCASC {}", case.name, case.rail)));

        // count the device lines by their drain, gate and source
        let lines: Vec<Vec<&str>> = built.spice.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
        let count = |test: &dyn Fn(&[&str]) -> bool| lines.iter().filter(|w| test(w)).count();
        assert_eq!(lines.len(), 6 * groups + 4 * case.rows, "{}", case.name);
        assert_eq!(count(&|w| w[1] == "OUT1" && w[2] == "VCASC"), 2 * groups);
        assert_eq!(count(&|w| w[1] == "IREF" && w[2] == "VCASC"), groups);
        assert_eq!(count(&|w| w[2] == "IREF" && w[3] == case.rail), 3 * groups);
        assert_eq!(count(&|w| w[1..5].iter().all(|n| *n == case.rail)), 4 * case.rows);
    }
}

#[test]
fn refuses_garbled_mirror_names() {
    let options = Options::default();
    for (name, says) in [
        ("nmirror_1x1_r1-", "'' is not a whole number"),
        ("nmirror_1x1_r-2", "'' is not a whole number"),
        ("nmirror_1x1_r1-0", "outside 1 to 16"),
        ("nmirror_1x1_r1-17", "outside 1 to 16"),
        ("nmirror_1x1_r1", "is not a ratio list"),
        ("nmirror_1x1_r1-x", "'x' is not a whole number"),
        ("nmirror_1x1_q1-2", "field 'q1-2'"),
        ("nmirror_1x1_r1-2_r1-2", "comes last"),
        ("nmirror_0x1", "at least one row"),
        ("nmirror_1x0", "at least one row"),
        ("xmirror_1x1", "unknown device"),
    ] {
        let error = build(name, &options).err().unwrap_or_else(|| panic!("{name} was built"));
        println!("{name}: {error}");
        assert!(error.contains(says), "{name}: {error}");
    }
    assert!(build("nmirror_1x1_r1-1-1", &options).is_ok());
    assert!(build("nmirror_1x1", &Options { fingers: 4, w: 4_000, ..options.clone() }).err().unwrap().contains("two fingers"));
}

//! Read-back of the cascoded mirror tiles

mod common;

use ammlay::cells::{build, Options};
use common::*;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

// kit layers as GDS layer and datatype
const ACTIV: LayerId = (1, 0);
const METAL1_TEXT: LayerId = (8, 25);

// straps of a unit against the bottom of its diffusion, in nm
const GATE_STRAP_MIDDLE: i64 = -730;
const SOURCE_STRAP_MIDDLE: i64 = -300;
const DRAIN_STRAP_ABOVE: i64 = 300;

/// A unit's diffusion as drawn, in nm: finger width and length over its fingers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Drawn {
    finger: i64,
    length: i64,
}

/// 2/0.5 um in two fingers, the default unit
const DEFAULT: Drawn = Drawn { finger: 1_000, length: 2_060 };
/// 4/2 um in two fingers
const LONG: Drawn = Drawn { finger: 2_000, length: 5_060 };
/// 8/1 um in four fingers
const FOUR_FINGERS: Drawn = Drawn { finger: 2_000, length: 5_820 };

/// A tile, written out apart from its cell name: the rail, the rows and columns of groups, the drawn mirror and
/// cascode units and the output of each place of a group from the left.
struct Case {
    name: &'static str,
    rail: &'static str,
    rows: usize,
    columns: usize,
    mirror: Drawn,
    cascode: Drawn,
    group: &'static [&'static str],
}

const ONE_TO_TWO: &[&str] = &["OUT1", "IREF", "OUT1"];
const ONE_ONE_ONE: &[&str] = &["OUT2", "IREF", "OUT1"];

fn cases() -> Vec<Case> {
    let tile = |name, rail, rows, columns| Case { name, rail, rows, columns, mirror: DEFAULT, cascode: DEFAULT, group: ONE_TO_TWO };
    vec![
        tile("nmirror_1x1", "VSS", 1, 1),
        tile("pmirror_1x1", "VDD", 1, 1),
        tile("nmirror_2x3", "VSS", 2, 3),
        tile("pmirror_3x2", "VDD", 3, 2),
        tile("nmirror_4x4", "VSS", 4, 4),
        tile("pmirror_4x4", "VDD", 4, 4),
    ]
}

/// Mirrors whose cascode unit differs from the mirror unit.
fn unlike_cases() -> Vec<Case> {
    let tile = |name, rail, rows, columns, mirror, cascode, group| Case { name, rail, rows, columns, mirror, cascode, group };
    vec![
        tile("nmirror_1x1_w4_l2_nf2_cw2_cl0p5_cnf2", "VSS", 1, 1, LONG, DEFAULT, ONE_TO_TWO),
        tile("pmirror_1x1_w4_l2_nf2_cw2_cl0p5_cnf2", "VDD", 1, 1, LONG, DEFAULT, ONE_TO_TWO),
        tile("nmirror_2x2_w4_l2_cw2_cl0p5", "VSS", 2, 2, LONG, DEFAULT, ONE_TO_TWO),
        tile("pmirror_1x1_w4_l2_cw2_cl0p5_r1-1-1", "VDD", 1, 1, LONG, DEFAULT, ONE_ONE_ONE),
        tile("nmirror_2x1_w4_l2_cw2_cl0p5_r1-1-1", "VSS", 2, 1, LONG, DEFAULT, ONE_ONE_ONE),
        tile("pmirror_2x3_cw4_cl2", "VDD", 2, 3, DEFAULT, LONG, ONE_TO_TWO),
        tile("nmirror_2x1_w8_l1_nf4_cw2_cl0p5_cnf2", "VSS", 2, 1, FOUR_FINGERS, DEFAULT, ONE_TO_TWO),
    ]
}

/// The unit diffusions of either drawn size, row by row from the bottom, each row from the left.
fn rows_of_units(layout: &Layout, sizes: [Drawn; 2]) -> Vec<Vec<Rect>> {
    let mut rows: BTreeMap<i64, Vec<Rect>> = BTreeMap::new();
    let drawn = |r: &Rect| Drawn { finger: r.y1 - r.y0, length: r.x1 - r.x0 };
    for r in layout.on(ACTIV).iter().filter(|r| sizes.contains(&drawn(r))) {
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
        read_back(&case, &dir);
    }
}

#[test]
fn holds_a_cascode_unit_unlike_its_mirror_unit() {
    let dir = scratch("mirror_readback", "unlike");
    for case in unlike_cases() {
        read_back(&case, &dir);
    }
}

/// Reads a tile back: every unit at its own size, every terminal on its net, every stack joined and apart.
fn read_back(case: &Case, dir: &Path) {
    println!("{}: reading back", case.name);
    let layout = written(case.name, dir);
    let pieces = Pieces::of(&layout);
    let outputs: BTreeSet<&str> = case.group.iter().copied().collect();

    // find the piece of every port from its labels, one piece for each
    let mut port_piece = BTreeMap::new();
    for label in layout.labels.iter().filter(|l| l.layer == METAL1_TEXT) {
        let piece = pieces.at(label.x, label.y).unwrap_or_else(|| panic!("{}: {} lies off Metal1", case.name, label.text));
        let first = *port_piece.entry(label.text.clone()).or_insert(piece);
        assert_eq!(first, piece, "{}: the labels of {} lie on unjoined metal", case.name, label.text);
    }
    let names: BTreeSet<&str> = port_piece.keys().map(String::as_str).collect();
    let mut expected = outputs.clone();
    expected.extend(["VCASC", case.rail]);
    assert_eq!(names, expected, "{}", case.name);
    let distinct: BTreeSet<usize> = port_piece.values().copied().collect();
    assert_eq!(distinct.len(), expected.len(), "{}: two ports share one piece of metal", case.name);
    let net_of = |piece: Option<usize>| port_piece.iter().find(|(_, &p)| Some(p) == piece).map(|(n, _)| n.as_str());

    // count the rows and the units in each, each row of its own unit with a dummy at both ends
    let rows = rows_of_units(&layout, [case.mirror, case.cascode]);
    assert_eq!(rows.len(), 2 * case.rows, "{}", case.name);
    for (r, row) in rows.iter().enumerate() {
        assert_eq!(row.len(), case.group.len() * case.columns + 2, "{} row {r}", case.name);
        let size = if r % 2 == 1 { case.cascode } else { case.mirror };
        for unit in row {
            assert_eq!((unit.y1 - unit.y0, unit.x1 - unit.x0), (size.finger, size.length), "{} row {r}", case.name);
        }
    }

    for (r, row) in rows.iter().enumerate() {
        let cascode = r % 2 == 1;
        for (k, unit) in row.iter().enumerate() {
            let x = (unit.x0 + unit.x1) / 2;
            let gate = pieces.at(x, unit.y0 + GATE_STRAP_MIDDLE);
            let source = pieces.at(x, unit.y0 + SOURCE_STRAP_MIDDLE);
            let drain = pieces.at(x, unit.y1 + DRAIN_STRAP_ABOVE);
            let place = format!("{} row {r} place {k}", case.name);

            // hold a dummy to the rail
            if k == 0 || k == row.len() - 1 {
                for terminal in [gate, source, drain] {
                    assert_eq!(net_of(terminal), Some(case.rail), "{place}: dummy");
                }
                continue;
            }

            // read each place's output from the case
            let output = case.group[(k - 1) % case.group.len()];
            if cascode {
                assert_eq!(net_of(gate), Some("VCASC"), "{place}: cascode gate");
                assert_eq!(net_of(drain), Some(output), "{place}: cascode drain");
                let below = rows[r - 1][k];
                let mirror_drain = pieces.at((below.x0 + below.x1) / 2, below.y1 + DRAIN_STRAP_ABOVE);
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
            stacks.insert(pieces.at((unit.x0 + unit.x1) / 2, unit.y1 + DRAIN_STRAP_ABOVE));
        }
    }
    assert_eq!(stacks.len(), case.group.len() * case.rows * case.columns, "{}: stacks joined", case.name);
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
    assert!(build("nmirror_1x1", &Options { fingers: 3, w: 3_000, ..options.clone() }).err().unwrap().contains("even finger count"));
}

#[test]
fn writes_each_unit_at_its_own_size() {
    for (case, mirror, cascode) in [
        ("nmirror_1x1_w4_l2_nf2_cw2_cl0p5_cnf2", "sg13_hv_nmos w=4u l=2u ng=2", "sg13_hv_nmos w=2u l=0.5u ng=2"),
        ("pmirror_2x1_w4_l2_cw2_cl0p5_r1-1-1", "sg13_hv_pmos w=4u l=2u ng=2", "sg13_hv_pmos w=2u l=0.5u ng=2"),
        ("pmirror_1x2_cw4_cl2", "sg13_hv_pmos w=2u l=0.5u ng=2", "sg13_hv_pmos w=4u l=2u ng=2"),
        ("nmirror_1x1_w8_l1_nf4_cw2_cl0p5_cnf2", "sg13_hv_nmos w=8u l=1u ng=4", "sg13_hv_nmos w=2u l=0.5u ng=2"),
    ] {
        let built = build(case, &Options::default()).unwrap_or_else(|e| panic!("{e}"));
        println!("{case}: mirror {mirror}, cascode {cascode}");
        let lines: Vec<Vec<&str>> = built.spice.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
        let rows = built.spice.lines().filter(|l| l.starts_with("XDL")).count() / 2;
        for words in &lines {
            let size = words[5..].join(" ");
            if words[2] == "VCASC" {
                assert_eq!(size, cascode, "{case}: {}", words.join(" "));
            } else if words[2] == "IREF" {
                assert_eq!(size, mirror, "{case}: {}", words.join(" "));
            }
        }

        // count each row's dummies at its unit size
        let dummies = |size: &str| lines.iter().filter(|w| w[0].starts_with("XD") && w[5..].join(" ") == size).count();
        assert_eq!(dummies(mirror), 2 * rows, "{case}: mirror row dummies");
        assert_eq!(dummies(cascode), 2 * rows, "{case}: cascode row dummies");
    }
}

#[test]
fn reads_the_sizes_of_both_units_from_the_name() {
    let options = Options::default();
    for (name, says) in [
        ("nmirror_1x1_cw2_w4", "out of order"),
        ("nmirror_1x1_w4_w4", "repeated"),
        ("nmirror_1x1_cnf2_cl0p5", "out of order"),
        ("nmirror_1x1_cq2", "field 'cq2'"),
        ("nmirror_1x1_cr1-2", "field 'cr1-2'"),
        ("nmirror_1x1_c", "field 'c'"),
        ("nmirror_1x1_r1-2_cw2", "comes last"),
        ("nmirror_1x1_cl0p5x", "cell 'nmirror_1x1_cl0p5x'"),
        ("nmirror_1x1_cnfx", "'x' is not a whole number"),
        ("nmirror_1x1_cw0p5_cnf2", "cascode unit: W per finger"),
        ("nmirror_1x1_l0p4", "mirror unit: L = 0.400 um"),
    ] {
        let error = build(name, &options).err().unwrap_or_else(|| panic!("{name} was built"));
        println!("{name}: {error}");
        assert!(error.contains(says), "{name}: {error}");
    }

    // take a missing cascode field from the mirror unit
    let built = build("nmirror_1x1_w4_l2_cl0p5", &options).unwrap_or_else(|e| panic!("{e}"));
    assert!(built.spice.contains("XU1_1 IREF VCASC NR_0_0 VSS sg13_hv_nmos w=4u l=0.5u ng=2"), "{}", built.spice);
    assert!(built.spice.contains("XU0_1 NR_0_0 IREF VSS VSS sg13_hv_nmos w=4u l=2u ng=2"), "{}", built.spice);
}

#[test]
fn refuses_units_that_cannot_route() {
    let options = Options::default();
    for (name, says) in [
        ("nmirror_1x1_cl0p475", "a cascode unit of L = 0.475 um in 2 fingers leaves 0.900 um between its route tracks, below the 0.910 um that they need"),
        ("pmirror_1x1_w4_l2_cl0p475", "a cascode unit of L = 0.475 um in 2 fingers leaves 0.900 um"),
        ("nmirror_1x1_l0p475_cl0p5", "a mirror unit of L = 0.475 um in 2 fingers leaves 0.900 um"),
        ("nmirror_1x1_w4_l0p495_nf4_cw2_cl0p5_cnf2", "comes within 0.395 um of the source at 1.900 um, below the 0.405 um"),
        ("nmirror_1x1_w3_nf3", "a mirror unit has an even finger count, not 3"),
        ("pmirror_1x1_cw1_cnf1", "a cascode unit has an even finger count, not 1"),
    ] {
        let error = build(name, &options).err().unwrap_or_else(|| panic!("{name} was built"));
        println!("{name}: {error}");
        assert!(error.contains(says), "{name}: {error}");
    }

    // build just inside each limit
    for name in ["nmirror_1x1_cl0p48", "pmirror_1x1_l0p48_cl0p5", "nmirror_1x1_w4_l0p5_nf4_cw2_cl0p5_cnf2", "nmirror_1x1_w4_nf4"] {
        println!("{name}: inside the limits");
        build(name, &options).unwrap_or_else(|e| panic!("{e}"));
    }
}

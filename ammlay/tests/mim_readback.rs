//! Read-back of the capacitor arrays

mod common;

use ammlay::cells::{build, Options};
use common::*;
use lef21::{LefGeometry, LefLibrary, LefShape};
use std::path::Path;

// kit layers as GDS layer and datatype
const MIM: LayerId = (36, 0);
const METAL5: LayerId = (67, 0);
const METAL5_TEXT: LayerId = (67, 25);
const TOPVIA1: LayerId = (125, 0);
const TOPMETAL1: LayerId = (126, 0);
const TOPMETAL1_TEXT: LayerId = (126, 25);

// rule values in nm, from the SG13G2 layout rules
const MIM_B: i64 = 600;
const MIM_C: i64 = 600;
const MIM_D: i64 = 360;
const TV1_A: i64 = 420;
const TV1_B: i64 = 420;
const TV1_D: i64 = 420;
const TM1_A: i64 = 1640;

/// A requested array, written out apart from its cell name.
#[derive(Clone, Copy, Debug)]
struct Case {
    name: &'static str,
    rows: usize,
    columns: usize,
    w: i64,
    l: i64,
    top: &'static str,
    bottom: &'static str,
}

fn tile(name: &'static str, rows: usize, columns: usize) -> Case {
    Case { name, rows, columns, w: 10_000, l: 10_000, top: "TOP", bottom: "BOT" }
}

fn cases() -> Vec<Case> {
    vec![
        tile("mim_1x1", 1, 1),
        tile("mim_1x4", 1, 4),
        tile("mim_2x3", 2, 3),
        tile("mim_3x2", 3, 2),
        tile("mim_4x4", 4, 4),
        Case { name: "mim_2x2_w1p64_l1p64", rows: 2, columns: 2, w: 1_640, l: 1_640, top: "TOP", bottom: "BOT" },
        Case { name: "mim_1x2_w75_l20p36", rows: 1, columns: 2, w: 75_000, l: 20_360, top: "TOP", bottom: "BOT" },
        pole_core(),
    ]
}

/// The pole core's capacitor as the sizes file asks for it, read here apart from the crate's reader.
fn pole_core() -> Case {
    let path = sizes_file();
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let table: toml::Table = text.parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let capacitor = table["capacitor"].as_table().expect("a [capacitor] table");
    let unit = (capacitor["unit_um"].as_float().expect("unit_um") * 1000.0).round() as i64;
    let count = |key: &str| capacitor[key].as_integer().unwrap_or_else(|| panic!("{key} is no integer")) as usize;
    Case { name: "pole_core", rows: count("rows"), columns: count("columns"), w: unit, l: unit, top: "ZN", bottom: "IN" }
}

/// Builds the cell, writes its GDS and LEF, and reads both back.
fn written(case: &Case, dir: &Path) -> (Layout, LefLibrary) {
    let options = Options { sizes: sizes_file(), ..Options::default() };
    let cell = build(case.name, &options).unwrap_or_else(|e| panic!("{e}")).cell;
    let gds = dir.join(format!("{}.gds", case.name));
    ammlay::gds::save(&cell, &gds).unwrap();
    let lef = dir.join(format!("{}.lef", case.name));
    ammlay::lef::save(&cell, &lef).unwrap();
    let layout = read_gds(&gds).unwrap_or_else(|e| panic!("{e}"));
    let abstract_view = LefLibrary::open(&lef).unwrap_or_else(|e| panic!("{e:?}"));
    (layout, abstract_view)
}

/// Groups rectangles that join into pieces of metal, each as the indices of its rectangles.
fn pieces(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut seen = vec![false; rects.len()];
    let mut found = Vec::new();
    for start in 0..rects.len() {
        if seen[start] {
            continue;
        }
        seen[start] = true;
        let (mut piece, mut open) = (Vec::new(), vec![start]);
        while let Some(k) = open.pop() {
            piece.push(k);
            for j in 0..rects.len() {
                if !seen[j] && rects[k].joins(&rects[j]) {
                    seen[j] = true;
                    open.push(j);
                }
            }
        }
        found.push(piece);
    }
    found
}

/// Units: count, size, rows and columns, and the MIM space between neighbours.
fn check_units(layout: &Layout, case: &Case) -> Vec<String> {
    let mut problems = Vec::new();
    let units = layout.on(MIM);
    if units.len() != case.rows * case.columns {
        problems.push(format!("{} MIM units, not {}", units.len(), case.rows * case.columns));
    }
    for unit in units {
        if (unit.x1 - unit.x0, unit.y1 - unit.y0) != (case.w, case.l) {
            problems.push(format!("unit {unit:?} is not {} by {} nm", case.w, case.l));
        }
    }
    let mut xs: Vec<i64> = units.iter().map(|u| u.x0).collect();
    let mut ys: Vec<i64> = units.iter().map(|u| u.y0).collect();
    for axis in [&mut xs, &mut ys] {
        axis.sort();
        axis.dedup();
    }
    if (ys.len(), xs.len()) != (case.rows, case.columns) {
        problems.push(format!("units in {} rows and {} columns", ys.len(), xs.len()));
    }
    for (axis, side) in [(&xs, case.w), (&ys, case.l)] {
        for pair in axis.windows(2) {
            if pair[1] - pair[0] - side != MIM_B {
                problems.push(format!("units {} nm apart, not {MIM_B}", pair[1] - pair[0] - side));
            }
        }
    }
    problems
}

/// Plates: one Metal5 piece under every unit by MIM.c, one TopMetal1 piece over every via, vias inside their units.
fn check_plates(layout: &Layout) -> Vec<String> {
    let mut problems = Vec::new();
    let units = layout.on(MIM);
    let (metal5, top_metal) = (layout.on(METAL5), layout.on(TOPMETAL1));
    for (name, metal) in [("Metal5", metal5), ("TopMetal1", top_metal)] {
        let count = pieces(metal).len();
        if count != 1 {
            problems.push(format!("{name} is in {count} pieces, not one plate"));
        }
    }
    for unit in units {
        let grown = Rect { x0: unit.x0 - MIM_C, y0: unit.y0 - MIM_C, x1: unit.x1 + MIM_C, y1: unit.y1 + MIM_C };
        if !metal5.iter().any(|m| m.contains(&grown)) {
            problems.push(format!("unit {unit:?} lies on no Metal5 by {MIM_C} nm"));
        }
        let vias: Vec<&Rect> = layout.on(TOPVIA1).iter().filter(|v| unit.contains(v)).collect();
        if vias.is_empty() {
            problems.push(format!("unit {unit:?} has no TopVia1"));
        }
    }
    for via in layout.on(TOPVIA1) {
        if (via.x1 - via.x0, via.y1 - via.y0) != (TV1_A, TV1_A) {
            problems.push(format!("via {via:?} is not {TV1_A} nm square"));
        }
        match units.iter().find(|u| u.contains(via)) {
            Some(unit) if unit.inset(via) >= MIM_D.max(TV1_D) => {}
            Some(unit) => problems.push(format!("via {via:?} is {} nm inside its unit", unit.inset(via))),
            None => problems.push(format!("via {via:?} lies on no unit")),
        }
        if !top_metal.iter().any(|m| m.joins(via) && m.inset(via) >= TV1_D) {
            problems.push(format!("via {via:?} lies under no TopMetal1 by {TV1_D} nm"));
        }
    }

    // hold the vias of one unit apart by TV1.b
    let mut vias = layout.on(TOPVIA1).to_vec();
    vias.sort();
    for pair in vias.windows(2) {
        if pair[0].x0 == pair[1].x0 && pair[1].y0 - pair[0].y1 < TV1_B {
            problems.push(format!("vias {:?} and {:?} closer than {TV1_B} nm", pair[0], pair[1]));
        }
    }
    problems
}

/// Pins: one label of each plate's net on its own layer, over its plate's metal and off the units.
fn check_pins(layout: &Layout, lef: &LefLibrary, case: &Case) -> Vec<String> {
    let mut problems = Vec::new();
    for (net, text_layer, metal, lef_layer) in
        [(case.top, TOPMETAL1_TEXT, TOPMETAL1, "TopMetal1"), (case.bottom, METAL5_TEXT, METAL5, "Metal5")]
    {
        let labels: Vec<&Label> = layout.labels.iter().filter(|l| l.text == net).collect();
        if labels.len() != 1 {
            problems.push(format!("{} labels of {net}, not one", labels.len()));
            continue;
        }
        let label = labels[0];
        if label.layer != text_layer {
            problems.push(format!("{net} is labelled on {:?}, not {text_layer:?}", label.layer));
        }
        if !layout.on(metal).iter().any(|m| m.holds(label.x, label.y)) {
            problems.push(format!("the {net} label lies off its metal"));
        }
        if layout.on(MIM).iter().any(|u| u.holds(label.x, label.y)) {
            problems.push(format!("the {net} label lies over a unit"));
        }

        // find the pin on the same layer in the abstract
        let pin = lef.macros[0].pins.iter().find(|p| p.name == net);
        let layers: Vec<String> = pin
            .map(|p| p.ports.iter().flat_map(|port| port.layers.iter().map(|l| l.layer_name.clone())).collect())
            .unwrap_or_default();
        if layers != [lef_layer] {
            problems.push(format!("the LEF pin {net} lies on {layers:?}, not {lef_layer}"));
        }
        let holds = pin.is_some_and(|p| {
            p.ports[0].layers[0].geometries.iter().any(|g| match g {
                LefGeometry::Shape(LefShape::Rect(a, b)) => {
                    let nm = |v: &lef21::LefDecimal| (v.to_string().parse::<f64>().unwrap() * 1000.0).round() as i64;
                    Rect { x0: nm(&a.x), y0: nm(&a.y), x1: nm(&b.x), y1: nm(&b.y) }.holds(label.x, label.y)
                }
                _ => false,
            })
        });
        if !holds {
            problems.push(format!("the LEF pin {net} does not hold the GDS label"));
        }
    }

    // keep the top plate's pin wide enough for TopMetal1
    for metal in layout.on(TOPMETAL1) {
        if (metal.x1 - metal.x0).min(metal.y1 - metal.y0) < TM1_A {
            problems.push(format!("TopMetal1 {metal:?} is narrower than {TM1_A} nm"));
        }
    }
    problems
}

fn report(case: &Case, what: &str, problems: &[String]) {
    println!("{}: {what}: {} problems", case.name, problems.len());
    assert!(problems.is_empty(), "{}: {what}:\n  {}", case.name, problems.join("\n  "));
}

#[test]
fn reads_back_every_unit() {
    let dir = scratch("mim_readback", "units");
    for case in cases() {
        let (layout, _) = written(&case, &dir);
        report(&case, "units", &check_units(&layout, &case));
    }
}

#[test]
fn joins_each_plate_on_its_layer() {
    let dir = scratch("mim_readback", "plates");
    for case in cases() {
        let (layout, _) = written(&case, &dir);
        report(&case, "plates", &check_plates(&layout));
    }
}

#[test]
fn pins_each_plate_on_its_layer() {
    let dir = scratch("mim_readback", "pins");
    for case in cases() {
        let (layout, lef) = written(&case, &dir);
        report(&case, "pins", &check_pins(&layout, &lef, &case));
    }
}

#[test]
fn checks_see_each_kind_of_fault() {
    let dir = scratch("mim_readback", "faults");
    let case = tile("mim_2x3", 2, 3);
    let (layout, lef) = written(&case, &dir);

    // move one unit 5 nm closer to its neighbour
    let mut close = layout.clone();
    let units = close.shapes.get_mut(&MIM).unwrap();
    let last = units.iter_mut().max_by_key(|u| (u.y0, u.x0)).unwrap();
    last.x0 -= 5;
    last.x1 -= 5;
    println!("unit moved by 5 nm");
    assert!(!check_units(&close, &case).is_empty());

    // cut the Metal5 plate in two
    let mut cut = layout.clone();
    let metal5 = cut.shapes.get_mut(&METAL5).unwrap();
    let middle = metal5.iter().map(|r| (r.x0 + r.x1) / 2).max().unwrap();
    let mut halves = Vec::new();
    for r in metal5.iter() {
        halves.push(Rect { x1: middle, ..*r });
        halves.push(Rect { x0: middle + 5, ..*r });
    }
    *metal5 = halves;
    println!("Metal5 plate cut");
    assert!(check_plates(&cut).iter().any(|p| p.contains("Metal5 is in 2 pieces")));

    // draw the top plate on Metal5 instead of TopMetal1
    let mut moved = layout.clone();
    let sheet = moved.shapes.remove(&TOPMETAL1).unwrap();
    moved.shapes.get_mut(&METAL5).unwrap().extend(sheet);
    println!("top plate on Metal5");
    assert!(!check_plates(&moved).is_empty());

    // put the bottom plate's label over a unit, and then on the top plate's layer
    let mut stray = layout.clone();
    let unit = layout.on(MIM)[0];
    let label = stray.labels.iter_mut().find(|l| l.text == "BOT").unwrap();
    (label.x, label.y) = ((unit.x0 + unit.x1) / 2, (unit.y0 + unit.y1) / 2);
    println!("BOT label over a unit");
    assert!(check_pins(&stray, &lef, &case).iter().any(|p| p.contains("BOT label lies over a unit")));
    let mut swapped = layout.clone();
    swapped.labels.iter_mut().find(|l| l.text == "BOT").unwrap().layer = TOPMETAL1_TEXT;
    println!("BOT label on TopMetal1");
    assert!(check_pins(&swapped, &lef, &case).iter().any(|p| p.contains("BOT is labelled on")));
}
